* ==============================================================================
* ota2.sp        Folded-cascode OTA of the second integrator
* ==============================================================================
.subckt ota2 inp inn outp outn vcm ib vdd vss

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
Xbias      ib       ib       vss      vss  sg13_lv_nmos w=6u    l=0.5u          $ 20 uA in, L of every NMOS mirror
Xpbsink    pbsink   ib       vss      vss  sg13_lv_nmos w=7u    l=0.5u          $ 22 uA, sets the fixed tops
Xpbsinkc   pbias    ncasc    pbsink   vss  sg13_lv_nmos w=4u    l=0.3u          $ holds pbsink near the sinks' Vds
Xpbdiode   pbdrain  pbias    vdd      vdd  sg13_lv_pmos w=13u   l=0.3u          $ fixed tops are 10 x
Xpbcasc    pbias    pcasc    pbdrain  vdd  sg13_lv_pmos w=20u   l=0.4u          $ holds the diode at the tops' Vds
Xpcsink    pcasc    ib       vss      vss  sg13_lv_nmos w=3u    l=0.5u          $ 9 uA
Xpcdiode   pcasc    pcasc    vdd      vdd  sg13_lv_pmos w=1.4u  l=1u            $ weak diode, tops keep 0.18 V at slow_cold
Xncsource  ncasc    pbias    vdd      vdd  sg13_lv_pmos w=5.7u  l=0.3u          $ 11 uA from the top diode
Xncdiode   ncasc    ncasc    ncfoot   vss  sg13_lv_nmos w=1.3u  l=0.3u          $ cascode density, Vgs of the cascodes
Xncfoot    ncfoot   ncasc    vss      vss  sg13_lv_nmos w=1u    l=1.5u          $ triode foot, sinks keep 0.16 V at slow_cold

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------
Xtail      tail     ib       vss      vss  sg13_lv_nmos w=200u  l=0.5u  ng=20   $ 733 uA, gm for wc 8 at slow_hot
Xinp       foldn    inp      tail     vss  sg13_lv_nmos w=60u   l=0.5u  ng=4    $ Vgs near 0.43 V at slow_cold, L for ro
Xinn       foldp    inn      tail     vss  sg13_lv_nmos w=60u   l=0.5u  ng=4    $ Vgs near 0.43 V at slow_cold, L for ro

* ------------------------------------------------------------------------------
* Folded cascode
* ------------------------------------------------------------------------------
Xtopp      foldp    pbias    vdd      vdd  sg13_lv_pmos w=208u  l=0.3u  ng=16   $ 360 uA fixed, 13 um fingers as the diode
Xtopn      foldn    pbias    vdd      vdd  sg13_lv_pmos w=208u  l=0.3u  ng=16   $ 360 uA fixed, 13 um fingers as the diode
Xtrimp     foldp    pctl     vdd      vdd  sg13_lv_pmos w=57u   l=0.3u  ng=4    $ 97 uA from the CMFB, range 0 to 235 uA
Xtrimn     foldn    pctl     vdd      vdd  sg13_lv_pmos w=57u   l=0.3u  ng=4    $ 97 uA from the CMFB, range 0 to 235 uA
Xpcascp    outp     pcasc    foldp    vdd  sg13_lv_pmos w=62.5u l=0.4u  ng=5    $ 90 uA, 12.5 um fingers keep gm/Id 14
Xpcascn    outn     pcasc    foldn    vdd  sg13_lv_pmos w=62.5u l=0.4u  ng=5    $ 90 uA, 12.5 um fingers keep gm/Id 14
Xncascp    outp     ncasc    sinkp    vss  sg13_lv_nmos w=12u   l=0.3u          $ 90 uA, gm/Id 13
Xncascn    outn     ncasc    sinkn    vss  sg13_lv_nmos w=12u   l=0.3u          $ 90 uA, gm/Id 13
Xsinkp     sinkp    ib       vss      vss  sg13_lv_nmos w=27u   l=0.5u  ng=3    $ 90 uA, passes more of the fold current
Xsinkn     sinkn    ib       vss      vss  sg13_lv_nmos w=27u   l=0.5u  ng=3    $ 90 uA, passes more of the fold current

* ------------------------------------------------------------------------------
* Common-mode feedback
* ------------------------------------------------------------------------------
* The reference halves feed the trim diode, so a high output common mode
* starves pctl and turns the trim sources down. The fixed tops carry the bulk
* of the folding current, which keeps the trim gates small and the CM loop
* fast; the CM error is about 4 mV per percent of mismatch between the fixed
* tops and the tail plus sinks.
Xcmtailp   cmtailp  ib       vss      vss  sg13_lv_nmos w=12u   l=0.5u          $ 47 uA, sets the trim range
Xcmtailn   cmtailn  ib       vss      vss  sg13_lv_nmos w=12u   l=0.5u          $ 47 uA, sets the trim range
Xcmsensep  cmsense  outp     cmtailp  vss  sg13_lv_nmos w=8u    l=0.5u          $ gm/Id 16, CM loop gain
Xcmrefp    pctl     vcm      cmtailp  vss  sg13_lv_nmos w=8u    l=0.5u          $ gm/Id 16, CM loop gain
Xcmsensen  cmsense  outn     cmtailn  vss  sg13_lv_nmos w=8u    l=0.5u          $ gm/Id 16, CM loop gain
Xcmrefn    pctl     vcm      cmtailn  vss  sg13_lv_nmos w=8u    l=0.5u          $ gm/Id 16, CM loop gain
Xcmload    cmsense  cmsense  vdd      vdd  sg13_lv_pmos w=22.8u l=0.3u          $ matches pctl, no CM offset
Xtrimdiode pctl     pctl     vdd      vdd  sg13_lv_pmos w=22.8u l=0.3u  ng=2    $ 50 uA, trims are 2.5 x
.ends ota2
