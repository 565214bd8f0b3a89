* ==============================================================================
* logic_reset.inc        The logic's reset of the integrators, as digital gates
* ==============================================================================
* The part of rotdsm_logic that acts on the loop, as XSPICE digital gates: Q
* is registered on the falling CLK edge, and eight full-scale codes in a row
* (+7 or -7) raise rst from the next falling edge for two clocks. RST_N low
* holds rst high. +7 has q6 high and -7 has q0 low, since q6 carries the
* highest threshold. The including deck drives rstn_src (RST_N). The gates'
* events add about 60 % to the run's time points (a 51-clock tone run at tt),
* so the tone and DC decks hold rst low instead: in the tone runs at every
* corner no two full-scale codes followed each other.

Rrstn      rstn_src rstn   50
Alogicin   [q0 q6 clk rstn] [lq0 lq6 lclk lrstn] logic_in
Alclkn     lclk lclkn logic_inv
Alrst      lrstn lrst logic_inv
Allow      lq0   llow logic_inv
Alh1       lq6   lclkn NULL lrst lh1 NULL logic_dff
Alh2       lh1   lclkn NULL lrst lh2 NULL logic_dff
Alh3       lh2   lclkn NULL lrst lh3 NULL logic_dff
Alh4       lh3   lclkn NULL lrst lh4 NULL logic_dff
Alh5       lh4   lclkn NULL lrst lh5 NULL logic_dff
Alh6       lh5   lclkn NULL lrst lh6 NULL logic_dff
Alh7       lh6   lclkn NULL lrst lh7 NULL logic_dff
Alh8       lh7   lclkn NULL lrst lh8 NULL logic_dff
All1       llow  lclkn NULL lrst ll1 NULL logic_dff
All2       ll1   lclkn NULL lrst ll2 NULL logic_dff
All3       ll2   lclkn NULL lrst ll3 NULL logic_dff
All4       ll3   lclkn NULL lrst ll4 NULL logic_dff
All5       ll4   lclkn NULL lrst ll5 NULL logic_dff
All6       ll5   lclkn NULL lrst ll6 NULL logic_dff
All7       ll6   lclkn NULL lrst ll7 NULL logic_dff
All8       ll7   lclkn NULL lrst ll8 NULL logic_dff
Alrunh     [lh1 lh2 lh3 lh4 lh5 lh6 lh7 lh8] lrunh logic_and
Alrunl     [ll1 ll2 ll3 ll4 ll5 ll6 ll7 ll8] lrunl logic_and
Alrun      [lrunh lrunl] lrun logic_or
Alo1       lrun  lclkn NULL lrst lo1 NULL logic_dff
Alo2       lo1   lclkn NULL lrst lo2 NULL logic_dff
Alreset    [lo1 lo2 lrst] lreset logic_or
Alogicout  [lreset] [rst_drive] logic_out
Rrst       rst_drive rst 1k
.model logic_in  adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd})
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
.model logic_inv d_inverter(rise_delay=50p fall_delay=50p)
.model logic_and d_and(rise_delay=50p fall_delay=50p)
.model logic_or  d_or(rise_delay=50p fall_delay=50p)
.model logic_dff d_dff(clk_delay=100p reset_delay=100p)
