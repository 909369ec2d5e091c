# sg13g2_a21oi_1 crosstalk at tt

Written by asxcap datasheet from the tables of asxcap xtalk --set full on c5e4e1a, 2026-12-20 (reports/xtalk_tt_full.md), not committed, made by `asxcap xtalk --corner tt --set full --report reports/xtalk_tt_full.md` in asxcap xtalk --set full on c5e4e1a, 2026-12-20, with the decks of earlier runs on ff2ff36 from the cache.
The victim drives metal2_pair (solver [C]: closed form misses the solver by cm -47.1%) beside a sg13g2_buf_8 aggressor.
The delay plots leave out points marked noise, where either held victim's glitch reaches the delay threshold, and points marked misordered. The glitch and substrate plots show every grid length.
Every tabulated arc is plotted, whether or not its playback against direct runs passed; the playback report of the same run and signoff/pending name the arcs that missed, with their measured error. asxcap sdf writes the tables into the test design's SDF and leaves out the arcs that missed.

## A1 rise, output fall with A2&!B1

![delay](sg13g2_a21oi_1_A1_A21_B10_rise_delay.svg)

![glitch](sg13g2_a21oi_1_A1_A21_B10_rise_glitch.svg)

![substrate](sg13g2_a21oi_1_A1_A21_B10_rise_substrate.svg)

## A1 fall, output rise with A2&!B1

![delay](sg13g2_a21oi_1_A1_A21_B10_fall_delay.svg)

![glitch](sg13g2_a21oi_1_A1_A21_B10_fall_glitch.svg)

![substrate](sg13g2_a21oi_1_A1_A21_B10_fall_substrate.svg)

## A2 rise, output fall with A1&!B1

![delay](sg13g2_a21oi_1_A2_A11_B10_rise_delay.svg)

![glitch](sg13g2_a21oi_1_A2_A11_B10_rise_glitch.svg)

![substrate](sg13g2_a21oi_1_A2_A11_B10_rise_substrate.svg)

## A2 fall, output rise with A1&!B1

![delay](sg13g2_a21oi_1_A2_A11_B10_fall_delay.svg)

![glitch](sg13g2_a21oi_1_A2_A11_B10_fall_glitch.svg)

![substrate](sg13g2_a21oi_1_A2_A11_B10_fall_substrate.svg)

## B1 rise, output fall with !A1&!A2

![delay](sg13g2_a21oi_1_B1_A10_A20_rise_delay.svg)

![glitch](sg13g2_a21oi_1_B1_A10_A20_rise_glitch.svg)

![substrate](sg13g2_a21oi_1_B1_A10_A20_rise_substrate.svg)

## B1 fall, output rise with !A1&!A2

![delay](sg13g2_a21oi_1_B1_A10_A20_fall_delay.svg)

![glitch](sg13g2_a21oi_1_B1_A10_A20_fall_glitch.svg)

![substrate](sg13g2_a21oi_1_B1_A10_A20_fall_substrate.svg)

## B1 rise, output fall with !A1&A2

![delay](sg13g2_a21oi_1_B1_A10_A21_rise_delay.svg)

![glitch](sg13g2_a21oi_1_B1_A10_A21_rise_glitch.svg)

![substrate](sg13g2_a21oi_1_B1_A10_A21_rise_substrate.svg)

## B1 fall, output rise with !A1&A2

![delay](sg13g2_a21oi_1_B1_A10_A21_fall_delay.svg)

![glitch](sg13g2_a21oi_1_B1_A10_A21_fall_glitch.svg)

![substrate](sg13g2_a21oi_1_B1_A10_A21_fall_substrate.svg)

## B1 rise, output fall with A1&!A2

![delay](sg13g2_a21oi_1_B1_A11_A20_rise_delay.svg)

![glitch](sg13g2_a21oi_1_B1_A11_A20_rise_glitch.svg)

![substrate](sg13g2_a21oi_1_B1_A11_A20_rise_substrate.svg)

## B1 fall, output rise with A1&!A2

![delay](sg13g2_a21oi_1_B1_A11_A20_fall_delay.svg)

![glitch](sg13g2_a21oi_1_B1_A11_A20_fall_glitch.svg)

![substrate](sg13g2_a21oi_1_B1_A11_A20_fall_substrate.svg)

