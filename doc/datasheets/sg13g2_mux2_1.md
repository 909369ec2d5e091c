# sg13g2_mux2_1 crosstalk at tt

Written by asxcap datasheet from the tables of asxcap xtalk --set full on c5e4e1a, 2026-12-20 (reports/xtalk_tt_full.md), not committed, made by `asxcap xtalk --corner tt --set full --report reports/xtalk_tt_full.md` in asxcap xtalk --set full on c5e4e1a, 2026-12-20, with the decks of earlier runs on ff2ff36 from the cache.
The victim drives metal2_pair (solver [C]: closed form misses the solver by cm -47.1%) beside a sg13g2_buf_8 aggressor.
The delay plots leave out points marked noise, where either held victim's glitch reaches the delay threshold, and points marked misordered. The glitch and substrate plots show every grid length.
Every tabulated arc is plotted, whether or not its playback against direct runs passed; the playback report of the same run and signoff/pending name the arcs that missed, with their measured error. asxcap sdf writes the tables into the test design's SDF and leaves out the arcs that missed.

## A0 rise, output rise with !A1&!S

![delay](sg13g2_mux2_1_A0_A10_S0_rise_delay.svg)

![glitch](sg13g2_mux2_1_A0_A10_S0_rise_glitch.svg)

![substrate](sg13g2_mux2_1_A0_A10_S0_rise_substrate.svg)

## A0 fall, output fall with !A1&!S

![delay](sg13g2_mux2_1_A0_A10_S0_fall_delay.svg)

![glitch](sg13g2_mux2_1_A0_A10_S0_fall_glitch.svg)

![substrate](sg13g2_mux2_1_A0_A10_S0_fall_substrate.svg)

## A0 rise, output rise with A1&!S

![delay](sg13g2_mux2_1_A0_A11_S0_rise_delay.svg)

![glitch](sg13g2_mux2_1_A0_A11_S0_rise_glitch.svg)

![substrate](sg13g2_mux2_1_A0_A11_S0_rise_substrate.svg)

## A0 fall, output fall with A1&!S

![delay](sg13g2_mux2_1_A0_A11_S0_fall_delay.svg)

![glitch](sg13g2_mux2_1_A0_A11_S0_fall_glitch.svg)

![substrate](sg13g2_mux2_1_A0_A11_S0_fall_substrate.svg)

## A1 rise, output rise with !A0&S

![delay](sg13g2_mux2_1_A1_A00_S1_rise_delay.svg)

![glitch](sg13g2_mux2_1_A1_A00_S1_rise_glitch.svg)

![substrate](sg13g2_mux2_1_A1_A00_S1_rise_substrate.svg)

## A1 fall, output fall with !A0&S

![delay](sg13g2_mux2_1_A1_A00_S1_fall_delay.svg)

![glitch](sg13g2_mux2_1_A1_A00_S1_fall_glitch.svg)

![substrate](sg13g2_mux2_1_A1_A00_S1_fall_substrate.svg)

## A1 rise, output rise with A0&S

![delay](sg13g2_mux2_1_A1_A01_S1_rise_delay.svg)

![glitch](sg13g2_mux2_1_A1_A01_S1_rise_glitch.svg)

![substrate](sg13g2_mux2_1_A1_A01_S1_rise_substrate.svg)

## A1 fall, output fall with A0&S

![delay](sg13g2_mux2_1_A1_A01_S1_fall_delay.svg)

![glitch](sg13g2_mux2_1_A1_A01_S1_fall_glitch.svg)

![substrate](sg13g2_mux2_1_A1_A01_S1_fall_substrate.svg)

## S rise, output rise with !A0&A1

![delay](sg13g2_mux2_1_S_A00_A11_rise_delay.svg)

![glitch](sg13g2_mux2_1_S_A00_A11_rise_glitch.svg)

![substrate](sg13g2_mux2_1_S_A00_A11_rise_substrate.svg)

## S fall, output fall with !A0&A1

![delay](sg13g2_mux2_1_S_A00_A11_fall_delay.svg)

![glitch](sg13g2_mux2_1_S_A00_A11_fall_glitch.svg)

![substrate](sg13g2_mux2_1_S_A00_A11_fall_substrate.svg)

## S rise, output fall with A0&!A1

![delay](sg13g2_mux2_1_S_A01_A10_rise_delay.svg)

![glitch](sg13g2_mux2_1_S_A01_A10_rise_glitch.svg)

![substrate](sg13g2_mux2_1_S_A01_A10_rise_substrate.svg)

## S fall, output rise with A0&!A1

![delay](sg13g2_mux2_1_S_A01_A10_fall_delay.svg)

![glitch](sg13g2_mux2_1_S_A01_A10_fall_glitch.svg)

![substrate](sg13g2_mux2_1_S_A01_A10_fall_substrate.svg)

