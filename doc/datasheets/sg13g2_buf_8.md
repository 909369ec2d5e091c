# sg13g2_buf_8 crosstalk at tt

Written by asxcap datasheet from the tables of asxcap xtalk --set full on c5e4e1a, 2026-12-20 (reports/xtalk_tt_full.md), not committed, made by `asxcap xtalk --corner tt --set full --report reports/xtalk_tt_full.md` in asxcap xtalk --set full on c5e4e1a, 2026-12-20, with the decks of earlier runs on ff2ff36 from the cache.
The victim drives metal2_pair (solver [C]: closed form misses the solver by cm -47.1%) beside a sg13g2_buf_8 aggressor.
The delay plots leave out points marked noise, where either held victim's glitch reaches the delay threshold, and points marked misordered. The glitch and substrate plots show every grid length.
Every tabulated arc is plotted, whether or not its playback against direct runs passed; the playback report of the same run and signoff/pending name the arcs that missed, with their measured error. asxcap sdf writes the tables into the test design's SDF and leaves out the arcs that missed.

## A rise, output rise 

![delay](sg13g2_buf_8_A_rise_delay.svg)

![glitch](sg13g2_buf_8_A_rise_glitch.svg)

![substrate](sg13g2_buf_8_A_rise_substrate.svg)

## A fall, output fall 

![delay](sg13g2_buf_8_A_fall_delay.svg)

![glitch](sg13g2_buf_8_A_fall_glitch.svg)

![substrate](sg13g2_buf_8_A_fall_substrate.svg)

