# sg13g2_inv_2 crosstalk at tt

Written by asxcap datasheet from the tables of make check's crosstalk sample (reports/xtalk_tt_sample.md), not committed, made by `asxcap xtalk --corner tt --set sample --build build/check --solver build/check/solver --report build/check/reports/xtalk_tt_sample.md --pending signoff/pending` in make check on 27d4fb0, 2026-12-21.
The victim drives metal2_pair (solver [C]: closed form misses the solver by cm -47.1%) beside a sg13g2_buf_8 aggressor.
The delay plots leave out points marked noise, where either held victim's glitch reaches the delay threshold, and points marked misordered. The glitch and substrate plots show every grid length.
Every tabulated arc is plotted. The heading of an arc whose playback against direct runs missed says that the arc is left out and gives the worst error that signoff/pending lists for it. asxcap sdf, when it reads these tables, writes an empty triple for such an arc.

## A rise, output fall: left out, playback missed (worst helped_delay at 927.1 um and 48.67 fF, table 3.9 against direct 14.0 ps, bound 2.0 ps)

![delay](sg13g2_inv_2_A_rise_delay.svg)

![glitch](sg13g2_inv_2_A_rise_glitch.svg)

![substrate](sg13g2_inv_2_A_rise_substrate.svg)

## A fall, output rise: left out, playback missed (worst helped_delay at 430 um and 48.67 fF, table 61.1 against direct 66.4 ps, bound 3.3 ps)

![delay](sg13g2_inv_2_A_fall_delay.svg)

![glitch](sg13g2_inv_2_A_fall_glitch.svg)

![substrate](sg13g2_inv_2_A_fall_substrate.svg)

