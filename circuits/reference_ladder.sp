* ==============================================================================
* reference_ladder.sp        Flash thresholds from VREFP and VREFN
* ==============================================================================
.subckt reference_ladder vrefp vrefn t4 t5 t6 t7 t8 t9 t10 vss

* ------------------------------------------------------------------------------
* Ladder
* ------------------------------------------------------------------------------
* 14 equal segments, t0 at vrefn and t14 at vrefp
XR1   t1     vrefn  vss  rhigh w=4u l=2u    $ 734 ohm at tt, 49 uA total
XR2   t2     t1     vss  rhigh w=4u l=2u    $ 734 ohm at tt, 49 uA total
XR3   t3     t2     vss  rhigh w=4u l=2u    $ 734 ohm at tt, 49 uA total
XR4   t4     t3     vss  rhigh w=4u l=2u    $ 734 ohm at tt, 49 uA total
XR5   t5     t4     vss  rhigh w=4u l=2u    $ 734 ohm at tt, 49 uA total
XR6   t6     t5     vss  rhigh w=4u l=2u    $ 734 ohm at tt, 49 uA total
XR7   t7     t6     vss  rhigh w=4u l=2u    $ 734 ohm at tt, 49 uA total
XR8   t8     t7     vss  rhigh w=4u l=2u    $ 734 ohm at tt, 49 uA total
XR9   t9     t8     vss  rhigh w=4u l=2u    $ 734 ohm at tt, 49 uA total
XR10  t10    t9     vss  rhigh w=4u l=2u    $ 734 ohm at tt, 49 uA total
XR11  t11    t10    vss  rhigh w=4u l=2u    $ 734 ohm at tt, 49 uA total
XR12  t12    t11    vss  rhigh w=4u l=2u    $ 734 ohm at tt, 49 uA total
XR13  t13    t12    vss  rhigh w=4u l=2u    $ 734 ohm at tt, 49 uA total
XR14  vrefp  t13    vss  rhigh w=4u l=2u    $ 734 ohm at tt, 49 uA total

* ------------------------------------------------------------------------------
* Decoupling
* ------------------------------------------------------------------------------
* Each used tap takes 1 pF. The comparators then move a tap by about 5 mV
* peak to peak at the clock edges, and the taps recover together with a time
* constant near 10 ns.
XC4   t4     vss          cap_cmim w=26u l=26u  $ 1.0 pF against kickback
XC5   t5     vss          cap_cmim w=26u l=26u  $ 1.0 pF against kickback
XC6   t6     vss          cap_cmim w=26u l=26u  $ 1.0 pF against kickback
XC7   t7     vss          cap_cmim w=26u l=26u  $ 1.0 pF against kickback
XC8   t8     vss          cap_cmim w=26u l=26u  $ 1.0 pF against kickback
XC9   t9     vss          cap_cmim w=26u l=26u  $ 1.0 pF against kickback
XC10  t10    vss          cap_cmim w=26u l=26u  $ 1.0 pF against kickback
.ends reference_ladder
