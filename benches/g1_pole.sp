g1_pole bench: NTF-enhancement pole Sp and local loop gain of integrator2
* ==============================================================================
* g1_pole.sp        G1 pole and local loop gain of integrator2
* ==============================================================================
* The pole belongs to node g with its neighbours still: v and VG2 are held at
* their operating point, as ota2's output and virtual ground would hold them
* in the loop equations, and the references carry the AC drive to every DAC
* switch node. A second network with ota2 and the quantizer in place gives
* the pole that the loop sees, G1 in series with ota2's closed-loop response.
.include circuits/quantizer.sp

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
Rcm        vcms     vcm      10
Rsourcep   vcms     x1p      50
Rsourcen   vcms     x1n      50
Rpinp      vcms     inp      50
Rpinn      vcms     inn      50

* ------------------------------------------------------------------------------
* Code 4 on every DAC
* ------------------------------------------------------------------------------
Vhigh      high     0        {vdd}
Vlow       low      0        0

* ------------------------------------------------------------------------------
* Loop network with v and VG2 held
* ------------------------------------------------------------------------------
Xnetwork   x1p x1n inp inn vg2p vg2n vp vn vp vn high high high high low low low
+          low low low low high high high high high high high low low low
+          low low low low high high high vrefp vrefn 0 vdd vss loop_network
Vholdp     vg2p     0        {vcm}
Vholdn     vg2n     0        {vcm}
Vdrivep    vp       0        {vcm} AC 0
Vdriven    vn       0        {vcm} AC 0

* ------------------------------------------------------------------------------
* Loop network with ota2 and the quantizer in place
* ------------------------------------------------------------------------------
* Ra's end is held by its own source, which opens the G1 loop there, while
* ota2 drives C2 and the quantizer as in integrator2. A slow servo on x1
* keeps v balanced at DC and stays out of the AC run.
Berror     error    0        V = -100*(v(loopvp) - v(loopvn))
Rservo     error    drive    1meg
Cservo     drive    0        1m
Bsourcep   loopsp   0        V = {vcm} + 0.5*v(drive)
Bsourcen   loopsn   0        V = {vcm} - 0.5*v(drive)
Rloopxp    loopsp   loopx1p  50
Rloopxn    loopsn   loopx1n  50
Rloopinp   vcms     loopinp  50
Rloopinn   vcms     loopinn  50
Vddota     vddota   0        {vdd}
Ibias      vddota   ib       20u
Rbias      vddota   ib       10meg
.nodeset   v(loopvp)={vcm} v(loopvn)={vcm}
Xota       loopvgp loopvgn loopvp loopvn vcm ib vddota vss ota2
Xloopnet   loopx1p loopx1n loopinp loopinn loopvgp loopvgn loopvp loopvn g1p g1n
+          high high high high low low low low low low low high high high
+          high high high high low low low low low low low high high high
+          vrefp vrefn 0 vdd vss loop_network
XCWloopgp  loopvgp  vss      cparasitic c=5f
XCWloopgn  loopvgn  vss      cparasitic c=5f
XCWloopvp  loopvp   vss      cparasitic c=10f
XCWloopvn  loopvn   vss      cparasitic c=10f
Vg1p       g1p      0        {vcm} AC 0
Vg1n       g1n      0        {vcm} AC 0
Vclk       clk      0        0
Xquant     loopvp loopvn clk vrefp vrefn qq0 qq1 qq2 qq3 qq4 qq5 qq6 qqb0 qqb1 qqb2 qqb3
+          qqb4 qqb5 qqb6 qd0 qd1 qd2 qd3 qd4 qd5 qd6 qdb0 qdb1 qdb2 qdb3 qdb4
+          qdb5 qdb6 vdd vss quantizer
.nodeset   v(xquant.xcomp0.state)={vdd} v(xquant.xcomp0.stateb)=0 v(xquant.xcomp0.hold)={vdd}
.nodeset   v(xquant.xcomp1.state)={vdd} v(xquant.xcomp1.stateb)=0 v(xquant.xcomp1.hold)={vdd}
.nodeset   v(xquant.xcomp2.state)={vdd} v(xquant.xcomp2.stateb)=0 v(xquant.xcomp2.hold)={vdd}
.nodeset   v(xquant.xcomp3.state)={vdd} v(xquant.xcomp3.stateb)=0 v(xquant.xcomp3.hold)={vdd}
.nodeset   v(xquant.xcomp4.state)={vdd} v(xquant.xcomp4.stateb)=0 v(xquant.xcomp4.hold)={vdd}
.nodeset   v(xquant.xcomp5.state)={vdd} v(xquant.xcomp5.stateb)=0 v(xquant.xcomp5.hold)={vdd}
.nodeset   v(xquant.xcomp6.state)={vdd} v(xquant.xcomp6.stateb)=0 v(xquant.xcomp6.hold)={vdd}

.control
set num_threads=1

* pole seen from the DAC3 switch nodes; both references carry the drive
* Every ac solves its own operating point, so no op is run before them.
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
set local_loop_gain_db = "$&local_loop_gain_db"
set local_loop_phase_deg = "$&local_loop_phase_deg"
set local_loop_dc_error_pct = "$&local_loop_dc_error_pct"

* pole of the G1 path with ota2 in place: Ra's end to v
* Fitted at 10 MHz as the first figure, so with a node pole p and ota2's
* closed-loop corner wc it reads about 1/(1/p + 1/wc).
alter @vdriven[acmag] = 0
alter @vg1p[acmag] = 0.5
alter @vg1n[acmag] = -0.5
ac dec 40 100k 1g
let tl = (v(loopvp) - v(loopvn))/(v(g1p) - v(g1n))
let tlinv = 1/tl
let looppole = 2*pi*frequency*real(tlinv)/imag(tlinv)
let tldb = db(tl)
let fit_loop = 0
let inloop_gain_db = -100
meas ac fit_loop find looppole at=10e6
meas ac inloop_gain_db find tldb at=1e6
let inloop_pole = fit_loop/64e6

echo "sp_magnitude = $sp_magnitude"
echo "sp45_magnitude = $sp45_magnitude"
echo "sp_node_magnitude = $sp_node_magnitude"
echo "dac3_delay_ns = $dac3_delay_ns"
echo "dac3_dc_gain = $dac3_dc_gain"
echo "local_loop_gain_db = $local_loop_gain_db"
echo "local_loop_phase_deg = $local_loop_phase_deg"
echo "local_loop_dc_error_pct = $local_loop_dc_error_pct"
echo "inloop_pole = $&inloop_pole"
echo "inloop_gain_db = $&inloop_gain_db"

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
