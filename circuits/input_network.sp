* ==============================================================================
* input_network.sp        Input resistors, TEST short, DAC1 and C1
* ==============================================================================
.subckt input_network inp inn vgp vgn x1p x1n test
+ q0 q1 q2 q3 q4 q5 q6 qb0 qb1 qb2 qb3 qb4 qb5 qb6 vrefp vrefn rst vdd vss

* ------------------------------------------------------------------------------
* Input resistors
* ------------------------------------------------------------------------------
* Rin is built from the DAC1 segment, so Ru1/Rin = 7 holds at every corner
Xpinp1     inp      tapp     vss      rppd         w=1.1u  l=42.5u   $ two segments in parallel, 5 k
Xpinp2     inp      tapp     vss      rppd         w=1.1u  l=42.5u   $ two segments in parallel, 5 k
Xinnerp1   tapp     vgp      vss      rppd         w=1.1u  l=42.5u   $ two segments in parallel, 5 k
Xinnerp2   tapp     vgp      vss      rppd         w=1.1u  l=42.5u   $ two segments in parallel, 5 k
Xpinn1     inn      tapn     vss      rppd         w=1.1u  l=42.5u   $ two segments in parallel, 5 k
Xpinn2     inn      tapn     vss      rppd         w=1.1u  l=42.5u   $ two segments in parallel, 5 k
Xinnern1   tapn     vgn      vss      rppd         w=1.1u  l=42.5u   $ two segments in parallel, 5 k
Xinnern2   tapn     vgn      vss      rppd         w=1.1u  l=42.5u   $ two segments in parallel, 5 k

* ------------------------------------------------------------------------------
* TEST short
* ------------------------------------------------------------------------------
* Channels are long because short devices' Vthn + |Vthp| exceeds VDD at
* slow_cold. The NMOS carries nearly all of the current at a 0.6 V common mode.
Xshortn    tapp     test     tapn     vss  sg13_lv_nmos w=200u  l=1u    ng=20   $ 95 ohm at slow_cold
Xshortp    tapp     testb    tapn     vdd  sg13_lv_pmos w=40u   l=1u    ng=4    $ L rule; weak at 0.6 V, helps at fast
Xtestbp    testb    test     vdd      vdd  sg13_lv_pmos w=2u    l=0.13u         $ static, drives 0.4 pF
Xtestbn    testb    test     vss      vss  sg13_lv_nmos w=1u    l=0.13u         $ static, drives 0.4 pF

* ------------------------------------------------------------------------------
* Integrator reset
* ------------------------------------------------------------------------------
* rst (from the logic: RST_N low, or an overload) shorts C1 with opamp1 as a
* follower. Both ends sit near the common mode, so an NMOS alone serves; L is
* 0.5 um because short channels have the higher threshold in this kit.
Xrstp      x1n      rst      vgp      vss  sg13_lv_nmos w=16u   l=0.5u  ng=2    $ about 0.6 k at slow_cold (scaled from the TEST short), C1 cleared in 2 clocks
Xrstn      x1p      rst      vgn      vss  sg13_lv_nmos w=16u   l=0.5u  ng=2    $ about 0.6 k at slow_cold (scaled from the TEST short), C1 cleared in 2 clocks

* ------------------------------------------------------------------------------
* DAC1
* ------------------------------------------------------------------------------
* P units, gated by q_k
Xswp0p     dacp0    q0       vrefp    vdd  sg13_lv_pmos w=16u   l=0.13u ng=4    $ 310 ohm at slow_cold, 0.45 % of Ru1
Xswp0n     dacp0    q0       vrefn    vss  sg13_lv_nmos w=12u   l=0.13u ng=4    $ 300 ohm at slow_cold, 0.43 % of Ru1
Xswp1p     dacp1    q1       vrefp    vdd  sg13_lv_pmos w=16u   l=0.13u ng=4    $ 310 ohm at slow_cold, 0.45 % of Ru1
Xswp1n     dacp1    q1       vrefn    vss  sg13_lv_nmos w=12u   l=0.13u ng=4    $ 300 ohm at slow_cold, 0.43 % of Ru1
Xswp2p     dacp2    q2       vrefp    vdd  sg13_lv_pmos w=16u   l=0.13u ng=4    $ 310 ohm at slow_cold, 0.45 % of Ru1
Xswp2n     dacp2    q2       vrefn    vss  sg13_lv_nmos w=12u   l=0.13u ng=4    $ 300 ohm at slow_cold, 0.43 % of Ru1
Xswp3p     dacp3    q3       vrefp    vdd  sg13_lv_pmos w=16u   l=0.13u ng=4    $ 310 ohm at slow_cold, 0.45 % of Ru1
Xswp3n     dacp3    q3       vrefn    vss  sg13_lv_nmos w=12u   l=0.13u ng=4    $ 300 ohm at slow_cold, 0.43 % of Ru1
Xswp4p     dacp4    q4       vrefp    vdd  sg13_lv_pmos w=16u   l=0.13u ng=4    $ 310 ohm at slow_cold, 0.45 % of Ru1
Xswp4n     dacp4    q4       vrefn    vss  sg13_lv_nmos w=12u   l=0.13u ng=4    $ 300 ohm at slow_cold, 0.43 % of Ru1
Xswp5p     dacp5    q5       vrefp    vdd  sg13_lv_pmos w=16u   l=0.13u ng=4    $ 310 ohm at slow_cold, 0.45 % of Ru1
Xswp5n     dacp5    q5       vrefn    vss  sg13_lv_nmos w=12u   l=0.13u ng=4    $ 300 ohm at slow_cold, 0.43 % of Ru1
Xswp6p     dacp6    q6       vrefp    vdd  sg13_lv_pmos w=16u   l=0.13u ng=4    $ 310 ohm at slow_cold, 0.45 % of Ru1
Xswp6n     dacp6    q6       vrefn    vss  sg13_lv_nmos w=12u   l=0.13u ng=4    $ 300 ohm at slow_cold, 0.43 % of Ru1

* N units, gated by qb_k
Xswn0p     dacn0    qb0      vrefp    vdd  sg13_lv_pmos w=16u   l=0.13u ng=4    $ 310 ohm at slow_cold, 0.45 % of Ru1
Xswn0n     dacn0    qb0      vrefn    vss  sg13_lv_nmos w=12u   l=0.13u ng=4    $ 300 ohm at slow_cold, 0.43 % of Ru1
Xswn1p     dacn1    qb1      vrefp    vdd  sg13_lv_pmos w=16u   l=0.13u ng=4    $ 310 ohm at slow_cold, 0.45 % of Ru1
Xswn1n     dacn1    qb1      vrefn    vss  sg13_lv_nmos w=12u   l=0.13u ng=4    $ 300 ohm at slow_cold, 0.43 % of Ru1
Xswn2p     dacn2    qb2      vrefp    vdd  sg13_lv_pmos w=16u   l=0.13u ng=4    $ 310 ohm at slow_cold, 0.45 % of Ru1
Xswn2n     dacn2    qb2      vrefn    vss  sg13_lv_nmos w=12u   l=0.13u ng=4    $ 300 ohm at slow_cold, 0.43 % of Ru1
Xswn3p     dacn3    qb3      vrefp    vdd  sg13_lv_pmos w=16u   l=0.13u ng=4    $ 310 ohm at slow_cold, 0.45 % of Ru1
Xswn3n     dacn3    qb3      vrefn    vss  sg13_lv_nmos w=12u   l=0.13u ng=4    $ 300 ohm at slow_cold, 0.43 % of Ru1
Xswn4p     dacn4    qb4      vrefp    vdd  sg13_lv_pmos w=16u   l=0.13u ng=4    $ 310 ohm at slow_cold, 0.45 % of Ru1
Xswn4n     dacn4    qb4      vrefn    vss  sg13_lv_nmos w=12u   l=0.13u ng=4    $ 300 ohm at slow_cold, 0.43 % of Ru1
Xswn5p     dacn5    qb5      vrefp    vdd  sg13_lv_pmos w=16u   l=0.13u ng=4    $ 310 ohm at slow_cold, 0.45 % of Ru1
Xswn5n     dacn5    qb5      vrefn    vss  sg13_lv_nmos w=12u   l=0.13u ng=4    $ 300 ohm at slow_cold, 0.43 % of Ru1
Xswn6p     dacn6    qb6      vrefp    vdd  sg13_lv_pmos w=16u   l=0.13u ng=4    $ 310 ohm at slow_cold, 0.45 % of Ru1
Xswn6n     dacn6    qb6      vrefn    vss  sg13_lv_nmos w=12u   l=0.13u ng=4    $ 300 ohm at slow_cold, 0.43 % of Ru1

* P unit resistors, seven segments each
Xrup0_0    dacp0    dacp0_1  vss      rppd         w=1.1u  l=42.5u   $ 10 k segment, 326 um2 per unit
Xrup0_1    dacp0_1  dacp0_2  vss      rppd         w=1.1u  l=42.5u   $ 10 k segment, 326 um2 per unit
Xrup0_2    dacp0_2  dacp0_3  vss      rppd         w=1.1u  l=42.5u   $ 10 k segment, 326 um2 per unit
Xrup0_3    dacp0_3  dacp0_4  vss      rppd         w=1.1u  l=42.5u   $ 10 k segment, 326 um2 per unit
Xrup0_4    dacp0_4  dacp0_5  vss      rppd         w=1.1u  l=42.5u   $ 10 k segment, 326 um2 per unit
Xrup0_5    dacp0_5  dacp0_6  vss      rppd         w=1.1u  l=42.5u   $ 10 k segment, 326 um2 per unit
Xrup0_6    dacp0_6  vgp      vss      rppd         w=1.1u  l=42.5u   $ 10 k segment, 326 um2 per unit
Xrup1_0    dacp1    dacp1_1  vss      rppd         w=1.1u  l=42.5u   $ 10 k segment, 326 um2 per unit
Xrup1_1    dacp1_1  dacp1_2  vss      rppd         w=1.1u  l=42.5u   $ 10 k segment, 326 um2 per unit
Xrup1_2    dacp1_2  dacp1_3  vss      rppd         w=1.1u  l=42.5u   $ 10 k segment, 326 um2 per unit
Xrup1_3    dacp1_3  dacp1_4  vss      rppd         w=1.1u  l=42.5u   $ 10 k segment, 326 um2 per unit
Xrup1_4    dacp1_4  dacp1_5  vss      rppd         w=1.1u  l=42.5u   $ 10 k segment, 326 um2 per unit
Xrup1_5    dacp1_5  dacp1_6  vss      rppd         w=1.1u  l=42.5u   $ 10 k segment, 326 um2 per unit
Xrup1_6    dacp1_6  vgp      vss      rppd         w=1.1u  l=42.5u   $ 10 k segment, 326 um2 per unit
Xrup2_0    dacp2    dacp2_1  vss      rppd         w=1.1u  l=42.5u   $ 10 k segment, 326 um2 per unit
Xrup2_1    dacp2_1  dacp2_2  vss      rppd         w=1.1u  l=42.5u   $ 10 k segment, 326 um2 per unit
Xrup2_2    dacp2_2  dacp2_3  vss      rppd         w=1.1u  l=42.5u   $ 10 k segment, 326 um2 per unit
Xrup2_3    dacp2_3  dacp2_4  vss      rppd         w=1.1u  l=42.5u   $ 10 k segment, 326 um2 per unit
Xrup2_4    dacp2_4  dacp2_5  vss      rppd         w=1.1u  l=42.5u   $ 10 k segment, 326 um2 per unit
Xrup2_5    dacp2_5  dacp2_6  vss      rppd         w=1.1u  l=42.5u   $ 10 k segment, 326 um2 per unit
Xrup2_6    dacp2_6  vgp      vss      rppd         w=1.1u  l=42.5u   $ 10 k segment, 326 um2 per unit
Xrup3_0    dacp3    dacp3_1  vss      rppd         w=1.1u  l=42.5u   $ 10 k segment, 326 um2 per unit
Xrup3_1    dacp3_1  dacp3_2  vss      rppd         w=1.1u  l=42.5u   $ 10 k segment, 326 um2 per unit
Xrup3_2    dacp3_2  dacp3_3  vss      rppd         w=1.1u  l=42.5u   $ 10 k segment, 326 um2 per unit
Xrup3_3    dacp3_3  dacp3_4  vss      rppd         w=1.1u  l=42.5u   $ 10 k segment, 326 um2 per unit
Xrup3_4    dacp3_4  dacp3_5  vss      rppd         w=1.1u  l=42.5u   $ 10 k segment, 326 um2 per unit
Xrup3_5    dacp3_5  dacp3_6  vss      rppd         w=1.1u  l=42.5u   $ 10 k segment, 326 um2 per unit
Xrup3_6    dacp3_6  vgp      vss      rppd         w=1.1u  l=42.5u   $ 10 k segment, 326 um2 per unit
Xrup4_0    dacp4    dacp4_1  vss      rppd         w=1.1u  l=42.5u   $ 10 k segment, 326 um2 per unit
Xrup4_1    dacp4_1  dacp4_2  vss      rppd         w=1.1u  l=42.5u   $ 10 k segment, 326 um2 per unit
Xrup4_2    dacp4_2  dacp4_3  vss      rppd         w=1.1u  l=42.5u   $ 10 k segment, 326 um2 per unit
Xrup4_3    dacp4_3  dacp4_4  vss      rppd         w=1.1u  l=42.5u   $ 10 k segment, 326 um2 per unit
Xrup4_4    dacp4_4  dacp4_5  vss      rppd         w=1.1u  l=42.5u   $ 10 k segment, 326 um2 per unit
Xrup4_5    dacp4_5  dacp4_6  vss      rppd         w=1.1u  l=42.5u   $ 10 k segment, 326 um2 per unit
Xrup4_6    dacp4_6  vgp      vss      rppd         w=1.1u  l=42.5u   $ 10 k segment, 326 um2 per unit
Xrup5_0    dacp5    dacp5_1  vss      rppd         w=1.1u  l=42.5u   $ 10 k segment, 326 um2 per unit
Xrup5_1    dacp5_1  dacp5_2  vss      rppd         w=1.1u  l=42.5u   $ 10 k segment, 326 um2 per unit
Xrup5_2    dacp5_2  dacp5_3  vss      rppd         w=1.1u  l=42.5u   $ 10 k segment, 326 um2 per unit
Xrup5_3    dacp5_3  dacp5_4  vss      rppd         w=1.1u  l=42.5u   $ 10 k segment, 326 um2 per unit
Xrup5_4    dacp5_4  dacp5_5  vss      rppd         w=1.1u  l=42.5u   $ 10 k segment, 326 um2 per unit
Xrup5_5    dacp5_5  dacp5_6  vss      rppd         w=1.1u  l=42.5u   $ 10 k segment, 326 um2 per unit
Xrup5_6    dacp5_6  vgp      vss      rppd         w=1.1u  l=42.5u   $ 10 k segment, 326 um2 per unit
Xrup6_0    dacp6    dacp6_1  vss      rppd         w=1.1u  l=42.5u   $ 10 k segment, 326 um2 per unit
Xrup6_1    dacp6_1  dacp6_2  vss      rppd         w=1.1u  l=42.5u   $ 10 k segment, 326 um2 per unit
Xrup6_2    dacp6_2  dacp6_3  vss      rppd         w=1.1u  l=42.5u   $ 10 k segment, 326 um2 per unit
Xrup6_3    dacp6_3  dacp6_4  vss      rppd         w=1.1u  l=42.5u   $ 10 k segment, 326 um2 per unit
Xrup6_4    dacp6_4  dacp6_5  vss      rppd         w=1.1u  l=42.5u   $ 10 k segment, 326 um2 per unit
Xrup6_5    dacp6_5  dacp6_6  vss      rppd         w=1.1u  l=42.5u   $ 10 k segment, 326 um2 per unit
Xrup6_6    dacp6_6  vgp      vss      rppd         w=1.1u  l=42.5u   $ 10 k segment, 326 um2 per unit

* N unit resistors, seven segments each
Xrun0_0    dacn0    dacn0_1  vss      rppd         w=1.1u  l=42.5u   $ 10 k segment, 326 um2 per unit
Xrun0_1    dacn0_1  dacn0_2  vss      rppd         w=1.1u  l=42.5u   $ 10 k segment, 326 um2 per unit
Xrun0_2    dacn0_2  dacn0_3  vss      rppd         w=1.1u  l=42.5u   $ 10 k segment, 326 um2 per unit
Xrun0_3    dacn0_3  dacn0_4  vss      rppd         w=1.1u  l=42.5u   $ 10 k segment, 326 um2 per unit
Xrun0_4    dacn0_4  dacn0_5  vss      rppd         w=1.1u  l=42.5u   $ 10 k segment, 326 um2 per unit
Xrun0_5    dacn0_5  dacn0_6  vss      rppd         w=1.1u  l=42.5u   $ 10 k segment, 326 um2 per unit
Xrun0_6    dacn0_6  vgn      vss      rppd         w=1.1u  l=42.5u   $ 10 k segment, 326 um2 per unit
Xrun1_0    dacn1    dacn1_1  vss      rppd         w=1.1u  l=42.5u   $ 10 k segment, 326 um2 per unit
Xrun1_1    dacn1_1  dacn1_2  vss      rppd         w=1.1u  l=42.5u   $ 10 k segment, 326 um2 per unit
Xrun1_2    dacn1_2  dacn1_3  vss      rppd         w=1.1u  l=42.5u   $ 10 k segment, 326 um2 per unit
Xrun1_3    dacn1_3  dacn1_4  vss      rppd         w=1.1u  l=42.5u   $ 10 k segment, 326 um2 per unit
Xrun1_4    dacn1_4  dacn1_5  vss      rppd         w=1.1u  l=42.5u   $ 10 k segment, 326 um2 per unit
Xrun1_5    dacn1_5  dacn1_6  vss      rppd         w=1.1u  l=42.5u   $ 10 k segment, 326 um2 per unit
Xrun1_6    dacn1_6  vgn      vss      rppd         w=1.1u  l=42.5u   $ 10 k segment, 326 um2 per unit
Xrun2_0    dacn2    dacn2_1  vss      rppd         w=1.1u  l=42.5u   $ 10 k segment, 326 um2 per unit
Xrun2_1    dacn2_1  dacn2_2  vss      rppd         w=1.1u  l=42.5u   $ 10 k segment, 326 um2 per unit
Xrun2_2    dacn2_2  dacn2_3  vss      rppd         w=1.1u  l=42.5u   $ 10 k segment, 326 um2 per unit
Xrun2_3    dacn2_3  dacn2_4  vss      rppd         w=1.1u  l=42.5u   $ 10 k segment, 326 um2 per unit
Xrun2_4    dacn2_4  dacn2_5  vss      rppd         w=1.1u  l=42.5u   $ 10 k segment, 326 um2 per unit
Xrun2_5    dacn2_5  dacn2_6  vss      rppd         w=1.1u  l=42.5u   $ 10 k segment, 326 um2 per unit
Xrun2_6    dacn2_6  vgn      vss      rppd         w=1.1u  l=42.5u   $ 10 k segment, 326 um2 per unit
Xrun3_0    dacn3    dacn3_1  vss      rppd         w=1.1u  l=42.5u   $ 10 k segment, 326 um2 per unit
Xrun3_1    dacn3_1  dacn3_2  vss      rppd         w=1.1u  l=42.5u   $ 10 k segment, 326 um2 per unit
Xrun3_2    dacn3_2  dacn3_3  vss      rppd         w=1.1u  l=42.5u   $ 10 k segment, 326 um2 per unit
Xrun3_3    dacn3_3  dacn3_4  vss      rppd         w=1.1u  l=42.5u   $ 10 k segment, 326 um2 per unit
Xrun3_4    dacn3_4  dacn3_5  vss      rppd         w=1.1u  l=42.5u   $ 10 k segment, 326 um2 per unit
Xrun3_5    dacn3_5  dacn3_6  vss      rppd         w=1.1u  l=42.5u   $ 10 k segment, 326 um2 per unit
Xrun3_6    dacn3_6  vgn      vss      rppd         w=1.1u  l=42.5u   $ 10 k segment, 326 um2 per unit
Xrun4_0    dacn4    dacn4_1  vss      rppd         w=1.1u  l=42.5u   $ 10 k segment, 326 um2 per unit
Xrun4_1    dacn4_1  dacn4_2  vss      rppd         w=1.1u  l=42.5u   $ 10 k segment, 326 um2 per unit
Xrun4_2    dacn4_2  dacn4_3  vss      rppd         w=1.1u  l=42.5u   $ 10 k segment, 326 um2 per unit
Xrun4_3    dacn4_3  dacn4_4  vss      rppd         w=1.1u  l=42.5u   $ 10 k segment, 326 um2 per unit
Xrun4_4    dacn4_4  dacn4_5  vss      rppd         w=1.1u  l=42.5u   $ 10 k segment, 326 um2 per unit
Xrun4_5    dacn4_5  dacn4_6  vss      rppd         w=1.1u  l=42.5u   $ 10 k segment, 326 um2 per unit
Xrun4_6    dacn4_6  vgn      vss      rppd         w=1.1u  l=42.5u   $ 10 k segment, 326 um2 per unit
Xrun5_0    dacn5    dacn5_1  vss      rppd         w=1.1u  l=42.5u   $ 10 k segment, 326 um2 per unit
Xrun5_1    dacn5_1  dacn5_2  vss      rppd         w=1.1u  l=42.5u   $ 10 k segment, 326 um2 per unit
Xrun5_2    dacn5_2  dacn5_3  vss      rppd         w=1.1u  l=42.5u   $ 10 k segment, 326 um2 per unit
Xrun5_3    dacn5_3  dacn5_4  vss      rppd         w=1.1u  l=42.5u   $ 10 k segment, 326 um2 per unit
Xrun5_4    dacn5_4  dacn5_5  vss      rppd         w=1.1u  l=42.5u   $ 10 k segment, 326 um2 per unit
Xrun5_5    dacn5_5  dacn5_6  vss      rppd         w=1.1u  l=42.5u   $ 10 k segment, 326 um2 per unit
Xrun5_6    dacn5_6  vgn      vss      rppd         w=1.1u  l=42.5u   $ 10 k segment, 326 um2 per unit
Xrun6_0    dacn6    dacn6_1  vss      rppd         w=1.1u  l=42.5u   $ 10 k segment, 326 um2 per unit
Xrun6_1    dacn6_1  dacn6_2  vss      rppd         w=1.1u  l=42.5u   $ 10 k segment, 326 um2 per unit
Xrun6_2    dacn6_2  dacn6_3  vss      rppd         w=1.1u  l=42.5u   $ 10 k segment, 326 um2 per unit
Xrun6_3    dacn6_3  dacn6_4  vss      rppd         w=1.1u  l=42.5u   $ 10 k segment, 326 um2 per unit
Xrun6_4    dacn6_4  dacn6_5  vss      rppd         w=1.1u  l=42.5u   $ 10 k segment, 326 um2 per unit
Xrun6_5    dacn6_5  dacn6_6  vss      rppd         w=1.1u  l=42.5u   $ 10 k segment, 326 um2 per unit
Xrun6_6    dacn6_6  vgn      vss      rppd         w=1.1u  l=42.5u   $ 10 k segment, 326 um2 per unit

* ------------------------------------------------------------------------------
* Integrating capacitors
* ------------------------------------------------------------------------------
Xc1p1      vgp      x1n               cap_cmim     w=27.95u l=27.95u       $ eight units make C1 = 9.375 pF, Rin*C1 = 6 Ts
Xc1p2      vgp      x1n               cap_cmim     w=27.95u l=27.95u       $ one of eight in the 4 x 4 common centroid
Xc1p3      vgp      x1n               cap_cmim     w=27.95u l=27.95u       $ one of eight, plate under the 30 um slot limit
Xc1p4      vgp      x1n               cap_cmim     w=27.95u l=27.95u       $ one of eight, plate under the 30 um slot limit
Xc1p5      vgp      x1n               cap_cmim     w=27.95u l=27.95u       $ one of eight, plate under the 30 um slot limit
Xc1p6      vgp      x1n               cap_cmim     w=27.95u l=27.95u       $ one of eight, plate under the 30 um slot limit
Xc1p7      vgp      x1n               cap_cmim     w=27.95u l=27.95u       $ one of eight, plate under the 30 um slot limit
Xc1p8      vgp      x1n               cap_cmim     w=27.95u l=27.95u       $ one of eight, plate under the 30 um slot limit
Xc1n1      vgn      x1p               cap_cmim     w=27.95u l=27.95u       $ eight units make C1 = 9.375 pF, Rin*C1 = 6 Ts
Xc1n2      vgn      x1p               cap_cmim     w=27.95u l=27.95u       $ one of eight in the 4 x 4 common centroid
Xc1n3      vgn      x1p               cap_cmim     w=27.95u l=27.95u       $ one of eight, plate under the 30 um slot limit
Xc1n4      vgn      x1p               cap_cmim     w=27.95u l=27.95u       $ one of eight, plate under the 30 um slot limit
Xc1n5      vgn      x1p               cap_cmim     w=27.95u l=27.95u       $ one of eight, plate under the 30 um slot limit
Xc1n6      vgn      x1p               cap_cmim     w=27.95u l=27.95u       $ one of eight, plate under the 30 um slot limit
Xc1n7      vgn      x1p               cap_cmim     w=27.95u l=27.95u       $ one of eight, plate under the 30 um slot limit
Xc1n8      vgn      x1p               cap_cmim     w=27.95u l=27.95u       $ one of eight, plate under the 30 um slot limit

.ends input_network
