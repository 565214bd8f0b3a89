* rotdsm band-edge tone testbench, -6 dBFS coherent tone, 32 + 512 clocks
* ==============================================================================
* tone_edge.sp        Whole modulator converting a band-edge tone
* ==============================================================================
* 15 cycles in 512 clocks is 1.875 MHz, the last tone bin whose window side
* bins stay in the 2 MHz band
.param tone_bin=15
.include benches/tone_run.inc
.end
