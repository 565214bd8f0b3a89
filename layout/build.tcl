# ==============================================================================
# build.tcl        Draws the first integrator and writes its GDS
# ==============================================================================
# Run from the output folder, with the cells to draw after the script's name.
# Only the last is written and checked: Magic leaves pSD out of resistor cells
# that an earlier GDS of the same session already held.
set here [file dirname [file normalize [info script]]]
foreach file {lib opamp1 input_network integrator1} {
    source [file join $here $file.tcl]
}

set cells [lrange $argv [expr {[lsearch $argv *build.tcl] + 1}] end]

if {[catch {
    foreach cell $cells {
        load $cell -silent
        draw_$cell
        if {$cell ne [lindex $cells end]} continue
        select top cell
        lassign [box values] x1 y1 x2 y2
        puts [format "%s: %.1f x %.1f um" $cell [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
        writeall force
        gds write $cell.gds

        # Magic's own rules, default and full style
        select top cell
        foreach style {fast full} {
            drc style drc($style)
            drc check
            drc catchup
            set errors($style) 0
            set report [open $cell.drc_$style.txt w]
            foreach {why places} [drc listall why] {
                puts $report "$why: [llength $places]"
                incr errors($style) [llength $places]
            }
            close $report
            puts "$cell: $errors($style) Magic DRC errors ($style)"
        }
        foreach style {fast full} {
            if {$errors($style)} {
                error "$cell has $errors($style) Magic DRC errors, listed in $cell.drc_$style.txt"
            }
        }
    }
} message]} {
    puts stderr "layout: $::errorInfo"
    exit 1
}
quit -noprompt
