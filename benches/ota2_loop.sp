ota2_loop bench: loaded gain and loop margins of ota2 in integrator2
* ==============================================================================
* ota2_loop.sp        Loaded gain and loop margins of ota2
* ==============================================================================
* The deck repeats integrator2's wiring with the loop probe placed between
* ota2's outputs and v, where the parent has no net of its own to cut.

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
* of every AC run. The 50 ohm sources stand for opamp1's output.
Berror     error    0        V = -{servo}*(v(vp) - v(vn))
Rservo     error    drive    1meg
Cservo     drive    0        1m
Bsourcep   sourcep  0        V = {vcm} + 0.5*v(drive)
Bsourcen   sourcen  0        V = {vcm} - 0.5*v(drive)
Rsourcep   sourcep  x1p      50
Rsourcen   sourcen  x1n      50

* ------------------------------------------------------------------------------
* Second integrator
* ------------------------------------------------------------------------------
Vddota     vddota   0        {vdd}
* wiring and wire loads as in integrator2, with ota2 on a supply of its own
Xota       vg2p vg2n outp outn vcm ib vddota vss ota2
Xnetwork   x1p x1n vg2p vg2n vp vn high high high high low low low
+          low low low low high high high high high high high low low low
+          low low low low high high high vrefp vrefn vdd vss loop_network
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
Xnetopen   ground ground ground ground openp openn high high high high low low low
+          low low low low high high high high high high high low low low
+          low low low low high high high vrefp vrefn vdd vss loop_network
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

.control
set num_threads=1

* operating point
op
let idd_ma      = -1000*i(vddota)
let output_cm_v = 0.5*(v(vp) + v(vn))
let input_cm_v  = 0.5*(v(vg2p) + v(vg2n))
let x1_diff_mv  = 1000*(v(x1p) - v(x1n))
set idd_ma      = "$&idd_ma"
set output_cm_v = "$&output_cm_v"
set input_cm_v  = "$&input_cm_v"
set x1_diff_mv  = "$&x1_diff_mv"

* differential loop, voltage injection, with the open-loop copy driven too
alter @vprobep[acmag] = 0.5
alter @vproben[acmag] = -0.5
alter @vopen[acmag] = 1
ac dec 40 1k 10g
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
ac dec 40 1k 10g
let ia = i(vprobep) - i(vproben)
let ti = ia/(1 - ia)
let loop = ({$voltageplot}.tv*ti - 1)/({$voltageplot}.tv + ti + 2)
let loopdb = db(loop)
let loopphase = 180/pi*cph(loop)
let ugf = 0
let phase = -180
meas ac ugf when loopdb=0 fall=last
meas ac phase find loopphase at=ugf
let phase_margin_deg = 180 + phase - 360*floor((phase + 180)/360)
let ugf_mhz = ugf/1e6
set phase_margin_deg = "$&phase_margin_deg"
set ugf_mhz = "$&ugf_mhz"

* common-mode loop
* The CMFB loop closes inside ota2, so no probe at its pins cuts it. Its pairs
* take out - vcm, so a signal on vcm acts as a voltage injected in series with
* the sense gates, and the return ratio is vout_cm/(v(vcm) - vout_cm).
alter @iprobep[acmag] = 0
alter @iproben[acmag] = 0
alter @vcm[acmag] = 1
ac dec 40 1k 10g
let outcm = 0.5*(v(outp) + v(outn))
let cmloop = outcm/(v(vcm) - outcm)
let cmloopdb = db(cmloop)
let cmloopphase = 180/pi*cph(cmloop)
let cmugf = 0
let cmphase = -180
meas ac cmugf when cmloopdb=0 fall=last
meas ac cmphase find cmloopphase at=cmugf
let cm_phase_margin_deg = 180 + cmphase - 360*floor((cmphase + 180)/360)
let cm_ugf_mhz = cmugf/1e6
let cm_dc_gain_db = cmloopdb[0]

echo "loaded_gain_db = $loaded_gain_db"
echo "phase_margin_deg = $phase_margin_deg"
echo "ugf_mhz = $ugf_mhz"
echo "gbw_mhz = $gbw_mhz"
echo "cm_phase_margin_deg = $&cm_phase_margin_deg"
echo "cm_ugf_mhz = $&cm_ugf_mhz"
echo "cm_dc_gain_db = $&cm_dc_gain_db"
echo "idd_ma = $idd_ma"
echo "output_cm_v = $output_cm_v"
echo "input_cm_v = $input_cm_v"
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
