model_dac bench: unit currents of DAC1, DAC2 and DAC3, and Rin*C1 of the first integrator
* ==============================================================================
* model_dac.sp        DAC unit weights and the first integrator's RC
* ==============================================================================
* Every node that a DAC drives is held: VG1 and VG2 at VCM, and Ra's end, so
* node g passes DAC3's current on through Ra. Unit k of all three DACs is
* switched on alone from code 0, and its step in differential current is
* taken against the mean step of its DAC.

.param vcm=0.6 vrefp=0.85 vrefn=0.35

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
Vdd        vdd      0        {vdd}
Vss        vss      0        0
Vrefp      refps    0        {vrefp}
Rrefp      refps    vrefp    10
Vrefn      refns    0        {vrefn}
Rrefn      refns    vrefn    10

* ------------------------------------------------------------------------------
* Held nodes
* ------------------------------------------------------------------------------
Vvg1p      vgp      0        {vcm} AC 0
Vvg1n      vgn      0        {vcm} AC 0
Vx1p       x1p      0        {vcm} AC 0
Vx1n       x1n      0        {vcm} AC 0
Vvg2p      vg2p     0        {vcm}
Vvg2n      vg2n     0        {vcm}
Vvp        vp       0        {vcm}
Vvn        vn       0        {vcm}
Vg1p       g1p      0        {vcm}
Vg1n       g1n      0        {vcm}
Vinp       inp      0        {vcm}
Vinn       inn      0        {vcm}
Vtest      test     0        0
Vrst       rst      0        0

* ------------------------------------------------------------------------------
* Bits, code 0
* ------------------------------------------------------------------------------
Vq0        q0       0        0
Vq1        q1       0        0
Vq2        q2       0        0
Vq3        q3       0        0
Vq4        q4       0        0
Vq5        q5       0        0
Vq6        q6       0        0
Vqb0       qb0      0        {vdd}
Vqb1       qb1      0        {vdd}
Vqb2       qb2      0        {vdd}
Vqb3       qb3      0        {vdd}
Vqb4       qb4      0        {vdd}
Vqb5       qb5      0        {vdd}
Vqb6       qb6      0        {vdd}
Vd0        d0       0        0
Vd1        d1       0        0
Vd2        d2       0        0
Vd3        d3       0        0
Vd4        d4       0        0
Vd5        d5       0        0
Vd6        d6       0        0
Vdb0       db0      0        {vdd}
Vdb1       db1      0        {vdd}
Vdb2       db2      0        {vdd}
Vdb3       db3      0        {vdd}
Vdb4       db4      0        {vdd}
Vdb5       db5      0        {vdd}
Vdb6       db6      0        {vdd}

* ------------------------------------------------------------------------------
* DACs
* ------------------------------------------------------------------------------
Xinput     inp inn vgp vgn x1p x1n test q0 q1 q2 q3 q4 q5 q6
+          qb0 qb1 qb2 qb3 qb4 qb5 qb6 vrefp vrefn rst vdd vss input_network
Xloop      x1p x1n inp inn vg2p vg2n vp vn g1p g1n q0 q1 q2 q3 q4 q5 q6
+          qb0 qb1 qb2 qb3 qb4 qb5 qb6 d0 d1 d2 d3 d4 d5 d6 db0 db1 db2 db3 db4 db5 db6
+          vrefp vrefn rst vdd vss loop_network

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Unit steps
* ------------------------------------------------------------------------------
* Vectors made before the first analysis live in the const plot, which every
* later plot can see. Currents are copied between plots by name, never
* through a string, which would keep only six digits.
let step1 = vector(7)
let step2 = vector(7)
let step3 = vector(7)
let k = 0
op
let supply = v(vdd)
let base1 = i(vvg1p) - i(vvg1n)
let base2 = i(vvg2p) - i(vvg2n)
let base3 = i(vg1p) - i(vg1n)
set supply = "$&supply"
set baseplot = $curplot

while k < 7
  alter vq{$&k} dc = $supply
  alter vqb{$&k} dc = 0
  alter vd{$&k} dc = $supply
  alter vdb{$&k} dc = 0
  op
  let unit1 = i(vvg1p) - i(vvg1n) - {$baseplot}.base1
  let unit2 = i(vvg2p) - i(vvg2n) - {$baseplot}.base2
  let unit3 = i(vg1p) - i(vg1n) - {$baseplot}.base3
  set unitplot = $curplot
  setplot const
  let step1[k] = {$unitplot}.unit1
  let step2[k] = {$unitplot}.unit2
  let step3[k] = {$unitplot}.unit3
  alter vq{$&k} dc = 0
  alter vqb{$&k} dc = $supply
  alter vd{$&k} dc = 0
  alter vdb{$&k} dc = $supply
  let k = k + 1
end

* Every unit must step its DAC's current the same way.
let fine = 1
if vecmin(step1)*vecmax(step1) le 0
  let fine = 0
end
if vecmin(step2)*vecmax(step2) le 0
  let fine = 0
end
if vecmin(step3)*vecmax(step3) le 0
  let fine = 0
end
if fine > 0.5
  let weight1 = step1/mean(step1)
  let weight2 = step2/mean(step2)
  let weight3 = step3/mean(step3)
  let k = 0
  while k < 7
    let value1 = weight1[k]
    let value2 = weight2[k]
    let value3 = weight3[k]
    echo "dac1_weight{$&k} = $&value1"
    echo "dac2_weight{$&k} = $&value2"
    echo "dac3_weight{$&k} = $&value3"
    let k = k + 1
  end
else
  echo "error: a DAC unit does not step its DAC's current"
end
* largest error of one DAC1 unit, the dac1_unit_error row
let dac1_unit_error_pct = 100*vecmax(abs(step1/mean(step1) - 1))
echo "dac1_unit_error_pct = $&dac1_unit_error_pct"
let dac1_unit_ua = 1e6*mean(abs(step1))
let dac2_unit_ua = 1e6*mean(abs(step2))
let dac3_unit_ua = 1e6*mean(abs(step3))
echo "dac1_unit_ua = $&dac1_unit_ua"
echo "dac2_unit_ua = $&dac2_unit_ua"
echo "dac3_unit_ua = $&dac3_unit_ua"

* ------------------------------------------------------------------------------
* Rin and C1
* ------------------------------------------------------------------------------
* Rin from a 10 mV step at the pin, held directly, and C1 from x1n to VG1P
* at 1 MHz, well below every pole of the held network.
op
let before = i(vvg1p)
let level = v(inp)
let raised = v(inp) + 10m
set level = "$&level"
set raised = "$&raised"
set beforeplot = $curplot
alter vinp dc = $raised
op
let rin_kohm = 1e-3*10m/(i(vvg1p) - {$beforeplot}.before)
set rin_kohm = "$&rin_kohm"
alter vinp dc = $level
alter @vx1n[acmag] = 1
ac lin 1 1meg 1meg
let c1_pf = 1e12*imag(i(vvg1p))/(2*pi*1meg)
let rc_ns = $rin_kohm*c1_pf
echo "rin_kohm = $rin_kohm"
echo "c1_pf = $&c1_pf"
echo "rin_c1_ns = $&rc_ns"
.endc
.end
