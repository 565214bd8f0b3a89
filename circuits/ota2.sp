* ==============================================================================
* ota2.sp        Folded-cascode OTA of the second integrator
* ==============================================================================
.subckt ota2 inp inn outp outn vcm ib vdd vss

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
Xbias      ib       ib       vss      vss  sg13_lv_nmos w=6u    l=0.5u        $ 20 uA in, L of every NMOS mirror
Xpbsink    pbsink   ib       vss      vss  sg13_lv_nmos w=7u    l=0.5u        $ 22 uA, sets the fixed tops
Xpbsinkc   pbias    ncasc    pbsink   vss  sg13_lv_nmos w=4u    l=0.3u        $ holds pbsink near the sinks' Vds
Xpbdiode   pbdrain  pbias    vdd      vdd  sg13_lv_pmos w=13u   l=0.3u        $ fixed tops are 17 x
Xpbcasc    pbias    pcasc    pbdrain  vdd  sg13_lv_pmos w=20u   l=0.4u        $ holds the diode at the tops' Vds
Xpcsink    pcasc    ib       vss      vss  sg13_lv_nmos w=3u    l=0.5u        $ 9 uA
Xpcdiode   pcasc    pcasc    vdd      vdd  sg13_lv_pmos w=1.4u  l=1u          $ weak diode, tops keep 0.16 V at slow_cold
Xncsource  ncasc    pbias    vdd      vdd  sg13_lv_pmos w=5.7u  l=0.3u        $ 11 uA from the top diode
Xncdiode   ncasc    ncasc    ncfoot   vss  sg13_lv_nmos w=1.3u  l=0.3u        $ cascode density, Vgs of the cascodes
Xncfoot    ncfoot   ncasc    vss      vss  sg13_lv_nmos w=1u    l=1.5u        $ triode foot, sinks keep 0.16 V at slow_cold

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------
Xtail      tail     ib       vss      vss  sg13_lv_nmos w=240u  l=0.5u ng=24  $ 880 uA, Vds 0.175 V at slow_cold
Xinp       foldn    inp      tail     vss  sg13_lv_nmos w=100u  l=0.5u ng=10  $ 440 uA at gm/Id 14 (16 at slow_cold), wide for gm
Xinn       foldp    inn      tail     vss  sg13_lv_nmos w=100u  l=0.5u ng=10  $ 440 uA at gm/Id 14 (16 at slow_cold), wide for gm

* ------------------------------------------------------------------------------
* Folded cascode
* ------------------------------------------------------------------------------
Xtopp      foldp    pbias    vdd      vdd  sg13_lv_pmos w=224u  l=0.3u ng=18  $ 385 uA fixed, 0.16 V of Vds at slow_cold
Xtopn      foldn    pbias    vdd      vdd  sg13_lv_pmos w=224u  l=0.3u ng=18  $ 385 uA fixed, 0.16 V of Vds at slow_cold
Xtrimp     foldp    pctl     vdd      vdd  sg13_lv_pmos w=130u  l=0.3u ng=10  $ 240 uA from the CMFB, range 0 to 480 uA
Xtrimn     foldn    pctl     vdd      vdd  sg13_lv_pmos w=130u  l=0.3u ng=10  $ 240 uA from the CMFB, range 0 to 480 uA
Xpcascp    outp     pcasc    foldp    vdd  sg13_lv_pmos w=100u  l=0.3u ng=10  $ 185 uA, gm 2.5 mS against 0.6 mS at the fold
Xpcascn    outn     pcasc    foldn    vdd  sg13_lv_pmos w=100u  l=0.3u ng=10  $ 185 uA, gm 2.5 mS against 0.6 mS at the fold
Xncascp    outp     ncasc    sinkp    vss  sg13_lv_nmos w=44u   l=0.5u ng=4   $ 185 uA, gm/Id 14, L for ro
Xncascn    outn     ncasc    sinkn    vss  sg13_lv_nmos w=44u   l=0.5u ng=4   $ 185 uA, gm/Id 14, L for ro
Xsinkp     sinkp    ib       vss      vss  sg13_lv_nmos w=50u   l=0.5u ng=5   $ 185 uA, L of the mirror
Xsinkn     sinkn    ib       vss      vss  sg13_lv_nmos w=50u   l=0.5u ng=5   $ 185 uA, L of the mirror

* ------------------------------------------------------------------------------
* Common-mode feedback
* ------------------------------------------------------------------------------
* The reference halves feed the trim diode, so a high output common mode
* starves pctl and turns the trim sources down. The fixed tops carry 60 % of
* the folding current, which keeps the trim gates small and the CM loop fast.
* The CM error is about 4 mV per percent of mismatch between the fixed tops
* and the tail plus sinks.
Xcmtailp   cmtailp  ib       vss      vss  sg13_lv_nmos w=12u   l=0.5u        $ 47 uA, sets the trim range
Xcmtailn   cmtailn  ib       vss      vss  sg13_lv_nmos w=12u   l=0.5u        $ 47 uA, sets the trim range
Xcmsensep  cmsense  outp     cmtailp  vss  sg13_lv_nmos w=8u    l=0.5u        $ gm/Id 16, CM loop gain
Xcmrefp    pctl     vcm      cmtailp  vss  sg13_lv_nmos w=8u    l=0.5u        $ gm/Id 16, CM loop gain
Xcmsensen  cmsense  outn     cmtailn  vss  sg13_lv_nmos w=8u    l=0.5u        $ gm/Id 16, CM loop gain
Xcmrefn    pctl     vcm      cmtailn  vss  sg13_lv_nmos w=8u    l=0.5u        $ gm/Id 16, CM loop gain
Xcmload    cmsense  cmsense  vdd      vdd  sg13_lv_pmos w=22.8u l=0.3u        $ matches pctl, no CM offset
Xtrimdiode pctl     pctl     vdd      vdd  sg13_lv_pmos w=22.8u l=0.3u ng=2   $ 47 uA, trims are 5 x
.ends ota2
