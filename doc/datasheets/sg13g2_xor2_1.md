# sg13g2_xor2_1 crosstalk at tt

Written by asxcap datasheet from build/xtalk/tt.tcl of the fresh-clone .ci/run (make check) of commit cc3dd41, 2026-12-20 (reports/xtalk_tt_sample.md is that run's report), made by `asxcap xtalk --corner tt --set sample --report build/reports/xtalk_tt_sample.md --pending signoff/pending` in make check on cc3dd41, 2026-12-20.
The victim drives metal2_pair (solver [C]: closed form misses the solver by cm -47.1%) beside a sg13g2_buf_8 aggressor.
The delay plots leave out points marked noise, where either held victim's glitch reaches the delay threshold, and points marked misordered. The glitch and substrate plots show every grid length.
Every tabulated arc is plotted, whether or not its playback against direct runs passed; the playback report of the same run and signoff/pending name the arcs that missed, with their measured error. asxcap sdf writes the tables into the test design's SDF and leaves out the arcs that missed.

## A fall, output fall with !B

![delay](sg13g2_xor2_1_A_B0_fall_delay.svg)

![glitch](sg13g2_xor2_1_A_B0_fall_glitch.svg)

![substrate](sg13g2_xor2_1_A_B0_fall_substrate.svg)

