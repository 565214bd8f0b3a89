* rotdsm tone testbench, -6 dBFS coherent tone, 32 + 512 clocks
* ==============================================================================
* tone.sp        Whole modulator converting a -6 dBFS tone
* ==============================================================================
* 3 cycles in 512 clocks is 375 kHz
.param tone_bin=3
.include benches/tone_run.inc
.end
