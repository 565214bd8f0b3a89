ota2_params bench: small-signal parameters of ota2 and its quantizer load
* ==============================================================================
* ota2_params.sp        Transconductor parameters of ota2 for the loop model
* ==============================================================================
* ota2 is read as a two-port with its outputs, then its inputs, held by
* voltage sources at VCM, so gm, output conductance and both capacitances
* come without any load. The quantizer's input capacitance and the loaded
* open-loop gain of a second ota2 (as in ota2_loop) are printed beside them.
.include circuits/quantizer.sp

.param vcm=0.6 vrefp=0.85 vrefn=0.35

* ------------------------------------------------------------------------------
* Supplies, references and bias
* ------------------------------------------------------------------------------
Vdd        vdd      0        {vdd}
Vss        vss      0        0
Vrefp      refps    0        {vrefp}
Rrefp      refps    vrefp    10
Vrefn      refns    0        {vrefn}
Rrefn      refns    vrefn    10
Vcm        vcms     0        {vcm}
Rcm        vcms     vcm      10
Vhigh      high     0        {vdd}
Vlow       low      0        0
Vclk       clk      0        0

* ------------------------------------------------------------------------------
* ota2 as a two-port
* ------------------------------------------------------------------------------
Vddota     vddota   0        {vdd}
Ibias      vddota   ib       20u
Rbias      vddota   ib       10meg
Vinp       inp      0        {vcm} AC 0
Vinn       inn      0        {vcm} AC 0
Voutp      outp     0        {vcm} AC 0
Voutn      outn     0        {vcm} AC 0
Xota       inp inn outp outn vcm ib vddota vss ota2

* ------------------------------------------------------------------------------
* Quantizer input
* ------------------------------------------------------------------------------
* CLK is held low, so the comparators rest in their reset phase.
Vqp        qinp     0        {vcm} AC 0
Vqn        qinn     0        {vcm} AC 0
Xquant     qinp qinn clk vrefp vrefn qq0 qq1 qq2 qq3 qq4 qq5 qq6 qqb0 qqb1 qqb2 qqb3
+          qqb4 qqb5 qqb6 qd0 qd1 qd2 qd3 qd4 qd5 qd6 qdb0 qdb1 qdb2 qdb3 qdb4
+          qdb5 qdb6 vdd vss quantizer
.nodeset   v(xquant.xcomp0.state)={vdd} v(xquant.xcomp0.stateb)=0 v(xquant.xcomp0.hold)={vdd}
.nodeset   v(xquant.xcomp1.state)={vdd} v(xquant.xcomp1.stateb)=0 v(xquant.xcomp1.hold)={vdd}
.nodeset   v(xquant.xcomp2.state)={vdd} v(xquant.xcomp2.stateb)=0 v(xquant.xcomp2.hold)={vdd}
.nodeset   v(xquant.xcomp3.state)={vdd} v(xquant.xcomp3.stateb)=0 v(xquant.xcomp3.hold)={vdd}
.nodeset   v(xquant.xcomp4.state)={vdd} v(xquant.xcomp4.stateb)=0 v(xquant.xcomp4.hold)={vdd}
.nodeset   v(xquant.xcomp5.state)={vdd} v(xquant.xcomp5.stateb)=0 v(xquant.xcomp5.hold)={vdd}
.nodeset   v(xquant.xcomp6.state)={vdd} v(xquant.xcomp6.stateb)=0 v(xquant.xcomp6.hold)={vdd}

* ------------------------------------------------------------------------------
* Loaded open loop
* ------------------------------------------------------------------------------
* A second ota2 drives the loop network with its virtual grounds and inputs
* held, and a quantizer, as in ota2_loop. A slow servo keeps its outputs
* balanced at DC and stays out of every AC run.
Vopen      open     0        DC 0 AC 0
Beropen    erropen  0        V = -10*(v(openp) - v(openn))
Rsopen     erropen  dropen   1meg
Csopen     dropen   0        1m
Bopenp     openinp  0        V = {vcm} + 0.5*v(dropen) + 0.5*v(open)
Bopenn     openinn  0        V = {vcm} - 0.5*v(dropen) - 0.5*v(open)
Vddopen    vddopen  0        {vdd}
Ibias2     vddopen  ib2      20u
Rbias2     vddopen  ib2      10meg
.nodeset   v(openp)={vcm} v(openn)={vcm}
Xotaopen   openinp openinn openp openn vcm ib2 vddopen vss ota2
Vground    ground   0        {vcm}
Xnetopen   ground ground ground ground ground ground openp openn openp openn high high high high low low low
+          low low low low high high high high high high high low low low
+          low low low low high high high vrefp vrefn 0 vdd vss loop_network
XCWop      openp    vss      cparasitic c=10f
XCWon      openn    vss      cparasitic c=10f
Xquantopen openp openn clk vrefp vrefn oq0 oq1 oq2 oq3 oq4 oq5 oq6 oqb0 oqb1 oqb2
+          oqb3 oqb4 oqb5 oqb6 od0 od1 od2 od3 od4 od5 od6 odb0 odb1 odb2 odb3
+          odb4 odb5 odb6 vdd vss quantizer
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
let idd_ma = -1000*i(vddota)
set idd_ma = "$&idd_ma"

* forward and input admittance, outputs held
alter @vinp[acmag] = 0.5
alter @vinn[acmag] = -0.5
alter @vqp[acmag] = 0.5
alter @vqn[acmag] = -0.5
alter @vopen[acmag] = 1
ac dec 40 100k 10g
let y21 = (i(voutp) - i(voutn))/(v(inp) - v(inn))
let y11 = (i(vinn) - i(vinp))/(v(inp) - v(inn))
let yq  = (i(vqn) - i(vqp))/(v(qinp) - v(qinn))
let gmre = real(y21)
let gmphase = 180/pi*cph(y21)
let cin  = imag(y11)/(2*pi*frequency)
let cq   = imag(yq)/(2*pi*frequency)
let gm = 0
let cin_f = 0
let cq_f = 0
let gmmag = mag(y21)
let phase400 = 0
let mag400 = 0
meas ac gm find gmre at=1e6
meas ac cin_f find cin at=10e6
meas ac cq_f find cq at=10e6
meas ac phase400 find gmphase at=400e6
meas ac mag400 find gmmag at=400e6
let gm_ms = 1e3*gm
let cin_ff = 1e15*cin_f
let quantizer_cin_ff = 1e15*cq_f
* lag and droop of gm near the loaded unity-gain frequency
let gm_lag_deg = -phase400
let gm_droop = mag400/gm
let opengain = db((v(openp) - v(openn))/(v(openinp) - v(openinn)))
let loaded_gain_db = opengain[0]
let gbw = 0
meas ac gbw when opengain=0 fall=last
let ugf_mhz = gbw/1e6
set gm_ms = "$&gm_ms"
set cin_ff = "$&cin_ff"
set quantizer_cin_ff = "$&quantizer_cin_ff"
set gm_lag_deg = "$&gm_lag_deg"
set gm_droop = "$&gm_droop"
set loaded_gain_db = "$&loaded_gain_db"
set ugf_mhz = "$&ugf_mhz"

* output admittance, inputs held
alter @vinp[acmag] = 0
alter @vinn[acmag] = 0
alter @vqp[acmag] = 0
alter @vqn[acmag] = 0
alter @vopen[acmag] = 0
alter @voutp[acmag] = 0.5
alter @voutn[acmag] = -0.5
ac dec 40 100k 10g
let y22 = (i(voutn) - i(voutp))/(v(outp) - v(outn))
let gore = real(y22)
let cout = imag(y22)/(2*pi*frequency)
let go = 0
let cout_f = 0
meas ac go find gore at=100e3
meas ac cout_f find cout at=10e6
let go_us = 1e6*go
let cout_ff = 1e15*cout_f

echo "gm_ms = $gm_ms"
echo "go_us = $&go_us"
echo "cin_ff = $cin_ff"
echo "cout_ff = $&cout_ff"
echo "gm_lag_deg = $gm_lag_deg"
echo "gm_droop = $gm_droop"
echo "quantizer_cin_ff = $quantizer_cin_ff"
echo "loaded_gain_db = $loaded_gain_db"
echo "ugf_mhz = $ugf_mhz"
echo "idd_ma = $idd_ma"
.endc
.end
