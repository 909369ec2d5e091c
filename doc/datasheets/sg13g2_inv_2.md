# sg13g2_inv_2 crosstalk at tt

Written by asxcap datasheet from build/xtalk/tt.tcl of .ci/run on a fresh clone of commit 61f8c10, made by `asxcap xtalk --corner tt --set sample --report build/reports/xtalk_tt_sample.txt --pending signoff/pending --run make check on 61f8c10, 2026-12-19` in make check on 61f8c10, 2026-12-19.
The victim drives metal2_pair (solver [C]: closed form misses the solver by cm -47.1%) beside a sg13g2_buf_8 aggressor.
Points marked noise, where the held victim's glitch reaches the delay threshold, are left out of the plots.
An arc whose playback against direct runs misses is left out of the written views; the playback report of the same run and signoff/pending name such arcs with their measured error.

## A rise, output fall 

![delay](sg13g2_inv_2_A_rise_delay.svg)

![glitch](sg13g2_inv_2_A_rise_glitch.svg)

![substrate](sg13g2_inv_2_A_rise_substrate.svg)

## A fall, output rise 

![delay](sg13g2_inv_2_A_fall_delay.svg)

![glitch](sg13g2_inv_2_A_fall_glitch.svg)

![substrate](sg13g2_inv_2_A_fall_substrate.svg)

