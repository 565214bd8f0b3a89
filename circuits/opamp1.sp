* ==============================================================================
* opamp1.sp        Two-stage Miller op-amp of the first integrator
* ==============================================================================
.subckt opamp1 inp inn outp outn vcm ib vdd vss

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
Xbias      ib       ib       vss      vss  sg13_lv_nmos w=8u    l=1u    ng=2    $ 10 uA per 4 um finger in every mirror
Xtail      tail     ib       vss      vss  sg13_lv_nmos w=160u  l=1u    ng=40   $ 400 uA, 2.5 uA/um for a low Vdsat

* ------------------------------------------------------------------------------
* First stage
* ------------------------------------------------------------------------------
Xinp       gatep    inp      tail     vss  sg13_lv_nmos w=100u  l=1u    ng=10   $ WL for 0.55 mV offset, L for ro
Xinn       gaten    inn      tail     vss  sg13_lv_nmos w=100u  l=1u    ng=10   $ WL for 0.55 mV offset, L for ro
Xloadp     gatep    loadbias vdd      vdd  sg13_lv_pmos w=120u  l=1u    ng=10   $ L for 1/f noise, sets the output Vsg
Xloadn     gaten    loadbias vdd      vdd  sg13_lv_pmos w=120u  l=1u    ng=10   $ L for 1/f noise, sets the output Vsg

* The loads' gates follow the first-stage common mode through the resistors.
* The capacitors keep that local loop fast despite the loads' long channels.
Xcommonp   gatep    loadbias vss      rhigh        w=0.5u  l=12.3u         $ 40 k, light differential load
Xcommonn   gaten    loadbias vss      rhigh        w=0.5u  l=12.3u         $ 40 k, light differential load
Xspeedp    gatep    loadbias          cap_cmim     w=14u   l=14u           $ 0.3 pF, damps the local CM loop
Xspeedn    gaten    loadbias          cap_cmim     w=14u   l=14u           $ 0.3 pF, damps the local CM loop

* ------------------------------------------------------------------------------
* Second stage
* ------------------------------------------------------------------------------
Xoutp      outp     gatep    vdd      vdd  sg13_lv_pmos w=120u  l=0.3u  ng=10   $ 480 uA at the loads' Vsg, 5 mS
Xoutn      outn     gaten    vdd      vdd  sg13_lv_pmos w=120u  l=0.3u  ng=10   $ 480 uA at the loads' Vsg, 5 mS
Xsinkp     outp     ib       vss      vss  sg13_lv_nmos w=80u   l=1u    ng=20   $ 230 uA fixed, L for ro
Xsinkn     outn     ib       vss      vss  sg13_lv_nmos w=80u   l=1u    ng=20   $ 230 uA fixed, L for ro
Xtrimp     outp     cmfb     vss      vss  sg13_lv_nmos w=25u   l=0.5u  ng=5    $ 250 uA at balance, range 0 to 500 uA
Xtrimn     outn     cmfb     vss      vss  sg13_lv_nmos w=25u   l=0.5u  ng=5    $ 250 uA at balance, range 0 to 500 uA

* ------------------------------------------------------------------------------
* Miller compensation
* ------------------------------------------------------------------------------
Xzerop     outp     millerp  vss      rppd         w=2u    l=4.7u          $ 650 ohm, LHP zero near the crossover
Xzeron     outn     millern  vss      rppd         w=2u    l=4.7u          $ 650 ohm, LHP zero near the crossover
Xmillerp1  gatep    millerp           cap_cmim     w=24.75u l=24.75u       $ half of 1.9 pF, 60 deg at fast with room for extraction
Xmillerp2  gatep    millerp           cap_cmim     w=24.75u l=24.75u       $ half of 1.9 pF, plate under the 30 um slot limit
Xmillern1  gaten    millern           cap_cmim     w=24.75u l=24.75u       $ half of 1.9 pF, 60 deg at fast with room for extraction
Xmillern2  gaten    millern           cap_cmim     w=24.75u l=24.75u       $ half of 1.9 pF, plate under the 30 um slot limit

* ------------------------------------------------------------------------------
* Common-mode feedback
* ------------------------------------------------------------------------------
* sensing
Xsensep    outp     sense    vss      rhigh        w=0.5u  l=30.6u         $ 100 k, 2.6 x lighter than R2
Xsensen    outn     sense    vss      rhigh        w=0.5u  l=30.6u         $ 100 k, 2.6 x lighter than R2
Xbypassp   outp     sense             cap_cmim     w=8u    l=8u            $ 100 fF, sense pole above the loop
Xbypassn   outn     sense             cap_cmim     w=8u    l=8u            $ 100 fF, sense pole above the loop

* error amplifier
Xcmtail    cmtail   ib       vss      vss  sg13_lv_nmos w=40u   l=1u    ng=10   $ 100 uA
Xcmsense   cmsensed sense    cmtail   vss  sg13_lv_nmos w=20u   l=0.5u  ng=2    $ gm/Id 17 for CM loop gain
Xcmref     cmrefd   vcm      cmtail   vss  sg13_lv_nmos w=20u   l=0.5u  ng=2    $ gm/Id 17 for CM loop gain
Xcmsensel  cmsensed cmsensed vdd      vdd  sg13_lv_pmos w=9u    l=0.2u          $ 50 uA diode, pole above 1 GHz
Xcmrefl    cmrefd   cmrefd   vdd      vdd  sg13_lv_pmos w=9u    l=0.2u          $ 50 uA diode, balances the pair
Xcmmirror  cmfb     cmsensed vdd      vdd  sg13_lv_pmos w=9u    l=0.2u          $ 1:1 copy of the sense side
Xcmdiode   cmfb     cmfb     vss      vss  sg13_lv_nmos w=5u    l=0.5u          $ 50 uA, trims are 5 fingers of it
.ends opamp1
