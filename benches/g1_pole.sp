g1_pole bench: NTF-enhancement pole Sp and local loop gain of integrator2
* ==============================================================================
* g1_pole.sp        G1 pole and local loop gain of integrator2
* ==============================================================================
* The pole belongs to node g with its neighbours still: v and VG2 are held at
* their operating point, as ota2's output and virtual ground would hold them
* in the loop equations, and the references carry the AC drive to every DAC
* switch node. ota2's own gain and bandwidth are read by ota2_loop.

.param vcm=0.6 vrefp=0.85 vrefn=0.35

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
Vdd        vdd      0        {vdd}
Vss        vss      0        0
Vrefp      refps    0        {vrefp} AC 0
Rrefp      refps    vrefp    10
Vrefn      refns    0        {vrefn} AC 0
Rrefn      refns    vrefn    10
Vcm        vcms     0        {vcm}
Rsourcep   vcms     x1p      50
Rsourcen   vcms     x1n      50

* ------------------------------------------------------------------------------
* Code 4 on every DAC
* ------------------------------------------------------------------------------
Vhigh      high     0        {vdd}
Vlow       low      0        0

* ------------------------------------------------------------------------------
* Loop network with v and VG2 held
* ------------------------------------------------------------------------------
Xnetwork   x1p x1n vg2p vg2n vp vn high high high high low low low
+          low low low low high high high high high high high low low low
+          low low low low high high high vrefp vrefn vdd vss loop_network
Vholdp     vg2p     0        {vcm}
Vholdn     vg2n     0        {vcm}
Vdrivep    vp       0        {vcm} AC 0
Vdriven    vn       0        {vcm} AC 0

.control
set num_threads=1
op

* pole seen from the DAC3 switch nodes; both references carry the drive
alter @vrefp[acmag] = 1
alter @vrefn[acmag] = 1
ac dec 40 100k 1g
let h = v(xnetwork.gp)/v(xnetwork.dac3p0)
let hinv = 1/h
let pole = 2*pi*frequency*real(hinv)/imag(hinv)
let hphase = 180/pi*cph(h)
let hmag = mag(h)
let fit_pole = 0
let f45 = 0
meas ac fit_pole find pole at=10e6
meas ac f45 when hphase=-45
let sp_magnitude = fit_pole/64e6
let sp45_magnitude = 2*pi*f45/64e6
let dac3_dc_gain = hmag[0]
set sp_magnitude = "$&sp_magnitude"
set sp45_magnitude = "$&sp45_magnitude"
set dac3_dc_gain = "$&dac3_dc_gain"
set fit_pole = "$&fit_pole"

* pole of node g alone, seen from v; the difference is DAC3's RC delay
alter @vrefp[acmag] = 0
alter @vrefn[acmag] = 0
alter @vdrivep[acmag] = 1
ac dec 40 1k 100meg
let hv = v(xnetwork.gp)/v(vp)
let hvinv = 1/hv
let nodepole = 2*pi*frequency*real(hvinv)/imag(hvinv)
let fit_node = 0
meas ac fit_node find nodepole at=10e6
let sp_node_magnitude = fit_node/64e6
let dac3_delay_ns = 1e9*(1/$fit_pole - 1/fit_node)
set sp_node_magnitude = "$&sp_node_magnitude"
set dac3_delay_ns = "$&dac3_delay_ns"

* local loop opened at v
* VG2p takes G1's charge from vp and C2's charge from vn; their ratio is the
* gain of v -> Ra -> g -> Cg -> VG2 against the integrator's own feedback.
let gpath = i(vholdp)
set gplot = $curplot
alter @vdrivep[acmag] = 0
alter @vdriven[acmag] = 1
ac dec 40 1k 100meg
let local = {$gplot}.gpath/i(vholdp)
let localdb = db(local)
let localphase = 180/pi*cph(local)
* a failed measure keeps these values, which read as a broken loop
let local_loop_gain_db = -100
let local_loop_phase_deg = 180
let local_dc = -100
meas ac local_loop_gain_db find localdb at=1e6
meas ac local_loop_phase_deg find localphase at=1e6
meas ac local_dc find localdb at=1e3
let local_loop_dc_error_pct = 100*(10^(local_dc/20) - 1)

echo "sp_magnitude = $sp_magnitude"
echo "sp45_magnitude = $sp45_magnitude"
echo "sp_node_magnitude = $sp_node_magnitude"
echo "dac3_delay_ns = $dac3_delay_ns"
echo "dac3_dc_gain = $dac3_dc_gain"
echo "local_loop_gain_db = $&local_loop_gain_db"
echo "local_loop_phase_deg = $&local_loop_phase_deg"
echo "local_loop_dc_error_pct = $&local_loop_dc_error_pct"

* cpu time, last because source loads a new deck
rusage time > cpu_time.txt
echo "* cpu time" > cpu_time.inc
echo ".control" >> cpu_time.inc
echo "sed -n 's/.*= */let cpu_s = /p' cpu_time.txt >> cpu_time.inc" > cpu_time.sh
shell sh cpu_time.sh
echo ".endc" >> cpu_time.inc
source cpu_time.inc
echo "cpu_s = $&cpu_s"
.endc
.end
