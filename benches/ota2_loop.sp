ota2_loop bench: loaded gain and loop margins of ota2 in integrator2
* ==============================================================================
* ota2_loop.sp        Loaded gain and loop margins of ota2
* ==============================================================================
* The deck repeats integrator2's wiring with the loop probe placed between
* ota2's outputs and v, where the parent has no net of its own to cut. An
* open-loop copy gives the loaded gain and the unity-gain frequency
* (gbw_mhz), and a held copy gives ota2's own small-signal figures.

.include circuits/quantizer.sp

.param vcm=0.6 vrefp=0.85 vrefn=0.35 servo=100

* ------------------------------------------------------------------------------
* Supplies, references and bias
* ------------------------------------------------------------------------------
Vdd        vdd      0        {vdd}
Vss        vss      0        0
Vrefp      refps    0        {vrefp}
Rrefp      refps    vrefp    10
Vrefn      refns    0        {vrefn}
Rrefn      refns    vrefn    10
Vcm        vcms     0        {vcm} AC 0
Rcm        vcms     vcm      10
Ibias      vdd      ib       20u
Rbias      vdd      ib       10meg

* ------------------------------------------------------------------------------
* Code 4 on every DAC
* ------------------------------------------------------------------------------
Vhigh      high     0        {vdd}
Vlow       low      0        0

* ------------------------------------------------------------------------------
* Input servo
* ------------------------------------------------------------------------------
* The servo holds v balanced at DC, and its 1000 s time constant keeps it out
* of every AC run. The 50 ohm sources stand for opamp1's output, and the
* input pins that feed the feedforward sit at VCM through 50 ohm.
Berror     error    0        V = -{servo}*(v(vp) - v(vn))
Rservo     error    drive    1meg
Cservo     drive    0        1m
Bsourcep   sourcep  0        V = {vcm} + 0.5*v(drive)
Bsourcen   sourcen  0        V = {vcm} - 0.5*v(drive)
Rsourcep   sourcep  x1p      50
Rsourcen   sourcen  x1n      50
Vpins      pins     0        {vcm}
Rpinp      pins     inp      50
Rpinn      pins     inn      50

* ------------------------------------------------------------------------------
* Second integrator
* ------------------------------------------------------------------------------
Vddota     vddota   0        {vdd}
* wiring and wire loads as in integrator2, with ota2 on a supply of its own
Xota       vg2p vg2n outp outn vcm ib vddota vss ota2
Xnetwork   x1p x1n inp inn vg2p vg2n vp vn vp vn high high high high low low low
+          low low low low high high high high high high high low low low
+          low low low low high high high vrefp vrefn 0 vdd vss loop_network
XCWinp     inp      vss      cparasitic c=20f
XCWinn     inn      vss      cparasitic c=20f
XCWvg2p    vg2p     vss      cparasitic c=5f
XCWvg2n    vg2n     vss      cparasitic c=5f
XCWvp      vp       vss      cparasitic c=10f
XCWvn      vn       vss      cparasitic c=10f

* loop probe
.nodeset   v(vp)={vcm} v(vn)={vcm}
Vprobep    vp       outp     DC 0 AC 0
Vproben    vn       outn     DC 0 AC 0
Iprobep    0        vp       DC 0 AC 0
Iproben    0        vn       DC 0 AC 0

* ------------------------------------------------------------------------------
* Load: quantizer
* ------------------------------------------------------------------------------
* CLK is held low, so the comparators rest in their reset phase; their
* outputs run to open nodes while fixed codes drive the DACs.
Vclk       clk      0        0
Xquant     vp vn clk vrefp vrefn qq0 qq1 qq2 qq3 qq4 qq5 qq6 qqb0 qqb1 qqb2 qqb3
+          qqb4 qqb5 qqb6 qd0 qd1 qd2 qd3 qd4 qd5 qd6 qdb0 qdb1 qdb2 qdb3 qdb4
+          qdb5 qdb6 vdd vss quantizer
* The comparators' latches are bistable; these starting values keep the
* operating point away from their metastable balance.
.nodeset   v(xquant.xcomp0.state)={vdd} v(xquant.xcomp0.stateb)=0 v(xquant.xcomp0.hold)={vdd}
.nodeset   v(xquant.xcomp1.state)={vdd} v(xquant.xcomp1.stateb)=0 v(xquant.xcomp1.hold)={vdd}
.nodeset   v(xquant.xcomp2.state)={vdd} v(xquant.xcomp2.stateb)=0 v(xquant.xcomp2.hold)={vdd}
.nodeset   v(xquant.xcomp3.state)={vdd} v(xquant.xcomp3.stateb)=0 v(xquant.xcomp3.hold)={vdd}
.nodeset   v(xquant.xcomp4.state)={vdd} v(xquant.xcomp4.stateb)=0 v(xquant.xcomp4.hold)={vdd}
.nodeset   v(xquant.xcomp5.state)={vdd} v(xquant.xcomp5.stateb)=0 v(xquant.xcomp5.hold)={vdd}
.nodeset   v(xquant.xcomp6.state)={vdd} v(xquant.xcomp6.stateb)=0 v(xquant.xcomp6.hold)={vdd}

* ------------------------------------------------------------------------------
* Open-loop copy
* ------------------------------------------------------------------------------
* A second ota2 drives a second network whose virtual grounds and inputs are
* held, so its gain and unity-gain frequency are read with the real load and
* without feedback. A servo of its own keeps its outputs balanced at DC.
Vopen      open     0        DC 0 AC 0
Beropen    erropen  0        V = -10*(v(openp) - v(openn))
Rsopen     erropen  dropen   1meg
Csopen     dropen   0        1m
Bopenp     openinp  0        V = {vcm} + 0.5*v(dropen) + 0.5*v(open)
Bopenn     openinn  0        V = {vcm} - 0.5*v(dropen) - 0.5*v(open)
Vddopen    vddopen  0        {vdd}
.nodeset   v(openp)={vcm} v(openn)={vcm}
Xotaopen   openinp openinn openp openn vcm ib2 vddopen vss ota2
Ibias2     vddopen  ib2      20u
Vground    ground   0        {vcm}
Xnetopen   ground ground ground ground ground ground openp openn openp openn
+          high high high high low low low
+          low low low low high high high high high high high low low low
+          low low low low high high high vrefp vrefn 0 vdd vss loop_network
XCWop      openp    vss      cparasitic c=10f
XCWon      openn    vss      cparasitic c=10f
Xquantopen openp openn clk vrefp vrefn oq0 oq1 oq2 oq3 oq4 oq5 oq6 oqb0 oqb1 oqb2
+          oqb3 oqb4 oqb5 oqb6 od0 od1 od2 od3 od4 od5 od6 odb0 odb1 odb2 odb3
+          odb4 odb5 odb6 vddopen vss quantizer
.nodeset   v(xquantopen.xcomp0.state)={vdd} v(xquantopen.xcomp0.stateb)=0 v(xquantopen.xcomp0.hold)={vdd}
.nodeset   v(xquantopen.xcomp1.state)={vdd} v(xquantopen.xcomp1.stateb)=0 v(xquantopen.xcomp1.hold)={vdd}
.nodeset   v(xquantopen.xcomp2.state)={vdd} v(xquantopen.xcomp2.stateb)=0 v(xquantopen.xcomp2.hold)={vdd}
.nodeset   v(xquantopen.xcomp3.state)={vdd} v(xquantopen.xcomp3.stateb)=0 v(xquantopen.xcomp3.hold)={vdd}
.nodeset   v(xquantopen.xcomp4.state)={vdd} v(xquantopen.xcomp4.stateb)=0 v(xquantopen.xcomp4.hold)={vdd}
.nodeset   v(xquantopen.xcomp5.state)={vdd} v(xquantopen.xcomp5.stateb)=0 v(xquantopen.xcomp5.hold)={vdd}
.nodeset   v(xquantopen.xcomp6.state)={vdd} v(xquantopen.xcomp6.stateb)=0 v(xquantopen.xcomp6.hold)={vdd}

* ------------------------------------------------------------------------------
* Held copy
* ------------------------------------------------------------------------------
* A third ota2 sits in a third network with v and VG2 held by sources and
* ammeters at its own pins, for its small-signal figures, the capacitance
* at VG2 and C2.
Vddheld    vddheld  0        {vdd}
Ibias3     vddheld  ib3      20u
Xotaheld   hinp hinn houtp houtn vcm ib3 vddheld vss ota2
Vhinp      hvg2p    hinp     0
Vhinn      hvg2n    hinn     0
Vhoutp     houtp    hvp      0
Vhoutn     houtn    hvn      0
Vhvg2p     hvg2p    0        {vcm} AC 0
Vhvg2n     hvg2n    0        {vcm} AC 0
Vhvp       hvp      0        {vcm} AC 0
Vhvn       hvn      0        {vcm} AC 0
Xnetheld   ground ground ground ground hvg2p hvg2n hvp hvn hvp hvn
+          high high high high low low low
+          low low low low high high high high high high high low low low
+          low low low low high high high vrefp vrefn 0 vdd vss loop_network
XCWhvg2p   hvg2p    vss      cparasitic c=5f
XCWhvg2n   hvg2n    vss      cparasitic c=5f

.control
set num_threads=1

* operating point
op
let idd_ma      = -1000*i(vddota)
let output_cm_v = 0.5*(v(vp) + v(vn))
let input_cm_v  = 0.5*(v(vg2p) + v(vg2n))
let tail_v      = v(xota.tail)
let x1_diff_mv  = 1000*(v(x1p) - v(x1n))
set idd_ma      = "$&idd_ma"
set output_cm_v = "$&output_cm_v"
set input_cm_v  = "$&input_cm_v"
set tail_v      = "$&tail_v"
set x1_diff_mv  = "$&x1_diff_mv"

* differential loop, voltage injection, with the open-loop copy driven too
* The loop runs use 100 points a decade, so that the phase can be unwrapped
* from 1 kHz: the loop gain has a notch near 0.2 MHz where the phase turns
* by 180 degrees within a few points.
alter @vprobep[acmag] = 0.5
alter @vproben[acmag] = -0.5
alter @vopen[acmag] = 1
ac dec 100 1k 10g
let tv = -(v(outp) - v(outn))/(v(vp) - v(vn))
set voltageplot = $curplot
let opengain = db((v(openp) - v(openn))/(v(openinp) - v(openinn)))
let loaded_gain_db = opengain[0]
let gbw = 0
meas ac gbw when opengain=0 fall=last
let gbw_mhz = gbw/1e6
set loaded_gain_db = "$&loaded_gain_db"
set gbw_mhz = "$&gbw_mhz"

* differential loop, current injection
alter @vprobep[acmag] = 0
alter @vproben[acmag] = 0
alter @vopen[acmag] = 0
alter @iprobep[acmag] = 0.5
alter @iproben[acmag] = -0.5
ac dec 100 1k 10g
let ia = i(vprobep) - i(vproben)
let ti = ia/(1 - ia)
let loop = ({$voltageplot}.tv*ti - 1)/({$voltageplot}.tv + ti + 2)
let loopdb = db(loop)
let lg2mhz = 0
meas ac lg2mhz find loopdb at=2e6
set loop_gain_2mhz_db = "$&lg2mhz"
let margin_db        = loopdb
let margin_phase     = 180/pi*cph(loop)
let margin_frequency = real(frequency)
.include benches/loop_margin.inc
let ugf_mhz       = margin_crossover_hz/1e6
let band_start_mhz = margin_start_hz/1e6
set phase_margin_deg    = "$&margin_deg"
set crossover_phase_deg = "$&margin_crossover_deg"
set critical_phase_deg  = "$&margin_critical_deg"
set band_start_deg      = "$&margin_start_deg"
set phase_step_deg      = "$&margin_step_deg"
set ugf_mhz             = "$&ugf_mhz"
set band_start_mhz      = "$&band_start_mhz"

* common-mode loop
* The CMFB loop closes inside ota2, so no probe at its pins cuts it. It runs
* from the outputs through the sense pairs to pctl and back through the trim
* sources, and vcm reaches the outputs only through pctl. A run driven from
* vcm gives the transfer from pctl to the outputs, and a run with a common
* current into v gives the transfer from the outputs to pctl; the return
* ratio is minus their product. The ratio out/(vcm - out) of the vcm run
* alone is not a return ratio here: the pairs' tail moves with vcm, the
* outputs follow vcm with a gain of 1.08 at DC, and that ratio reads -180
* degrees at DC.
alter @iprobep[acmag] = 0
alter @iproben[acmag] = 0
alter @vcm[acmag] = 1
ac dec 100 1k 10g
let outcm = 0.5*(v(outp) + v(outn))
let steering = outcm/v(xota.pctl)
set vcmplot = $curplot

alter @vcm[acmag] = 0
alter @iprobep[acmag] = 0.5
alter @iproben[acmag] = 0.5
ac dec 100 1k 10g
let sensing = v(xota.pctl)/(0.5*(v(outp) + v(outn)))
let cmloop = -sensing*{$vcmplot}.steering
let margin_db        = db(cmloop)
let margin_phase     = 180/pi*cph(cmloop)
let margin_frequency = real(frequency)
.include benches/loop_margin.inc
let cm_ugf_mhz    = margin_crossover_hz/1e6
let cm_dc_gain_db = margin_db[0]
set cm_phase_margin_deg = "$&margin_deg"
set cm_ugf_mhz          = "$&cm_ugf_mhz"
set cm_dc_gain_db       = "$&cm_dc_gain_db"

* held copy, VG2 driven: capacitance at VG2, ota2's input capacitance, gm
* and the frequency where gm has turned by 45 degrees
alter @iprobep[acmag] = 0
alter @iproben[acmag] = 0
alter @vhvg2p[acmag] = 0.5
alter @vhvg2n[acmag] = -0.5
ac dec 20 10k 10g
let drive = v(hvg2p) - v(hvg2n)
let vg2_admittance = -(i(vhvg2p) - i(vhvg2n))/drive
let input_admittance = (i(vhinp) - i(vhinn))/drive
let transfer = (i(vhoutp) - i(vhoutn))/drive
let vg2_cap = imag(vg2_admittance)/(2*pi*real(frequency))
let input_cap = imag(input_admittance)/(2*pi*real(frequency))
let transconductance = real(transfer)
let transfer_phase = 180/pi*cph(transfer)
let vg2_cap_f = 0
let cin_f = 0
let gm_s = 0
meas ac vg2_cap_f find vg2_cap at=3e6
meas ac cin_f find input_cap at=3e6
meas ac gm_s find transconductance at=100e3
let gm_pole = 0
meas ac gm_pole when transfer_phase=-45
let vg2_cap_ff = 1e15*vg2_cap_f
let cin_ff = 1e15*cin_f
let gm_ms = 1e3*gm_s
set vg2_cap_ff = "$&vg2_cap_ff"
set cin_ff     = "$&cin_ff"
set gm_ms      = "$&gm_ms"
let gm_pole_mhz = gm_pole/1e6
set gm_pole_mhz = "$&gm_pole_mhz"

* held copy, v driven: ota2's output conductance and capacitance, and C2
alter @vhvg2p[acmag] = 0
alter @vhvg2n[acmag] = 0
alter @vhvp[acmag] = 0.5
alter @vhvn[acmag] = -0.5
ac dec 10 10k 1g
let drive = v(hvp) - v(hvn)
let output_admittance = -(i(vhoutp) - i(vhoutn))/drive
let feedback_admittance = -(i(vhvg2p) - i(vhvg2n))/drive
let output_conductance = real(output_admittance)
let output_cap = imag(output_admittance)/(2*pi*real(frequency))
let feedback_cap = imag(feedback_admittance)/(2*pi*real(frequency))
let gout_s = 0
let cout_f = 0
let c2_f = 0
meas ac gout_s find output_conductance at=10e3
meas ac cout_f find output_cap at=10e6
meas ac c2_f find feedback_cap at=1e9
let gout_us = 1e6*gout_s
let cout_ff = 1e15*cout_f
let c2_ff = 1e15*c2_f

* feedback factor, C2 over everything at VG2, and the closed-loop corner
let beta = c2_ff/$vg2_cap_ff
let wc = beta*2*pi*$gbw_mhz*1e6/64e6

echo "loaded_gain_db = $loaded_gain_db"
echo "gbw_mhz = $gbw_mhz"
echo "loop_gain_2mhz_db = $loop_gain_2mhz_db"
echo "phase_margin_deg = $phase_margin_deg"
echo "crossover_phase_deg = $crossover_phase_deg"
echo "critical_phase_deg = $critical_phase_deg"
echo "ugf_mhz = $ugf_mhz"
echo "band_start_mhz = $band_start_mhz"
echo "band_start_deg = $band_start_deg"
echo "phase_step_deg = $phase_step_deg"
echo "cm_phase_margin_deg = $cm_phase_margin_deg"
echo "cm_ugf_mhz = $cm_ugf_mhz"
echo "cm_dc_gain_db = $cm_dc_gain_db"
echo "gm_ms = $gm_ms"
echo "gm_pole_mhz = $gm_pole_mhz"
echo "gout_us = $&gout_us"
echo "cin_ff = $cin_ff"
echo "cout_ff = $&cout_ff"
echo "vg2_cap_ff = $vg2_cap_ff"
echo "c2_ff = $&c2_ff"
echo "beta = $&beta"
echo "wc = $&wc"
echo "idd_ma = $idd_ma"
echo "output_cm_v = $output_cm_v"
echo "input_cm_v = $input_cm_v"
echo "tail_v = $tail_v"
echo "x1_diff_mv = $x1_diff_mv"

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
