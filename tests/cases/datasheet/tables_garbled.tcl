# tables.tcl of a later run whose second table has a hurt delay that is not a number,
# at 50 um and 4.162 fF
set xtalk(tt) {
    provenance {command {asxcap xtalk --corner tt --set sample --build /tmp/fx --solver build/solver --out /tmp/fx/tt.tcl --report /tmp/fx/report.md --pending signoff/pending} run {work tree on 7f615b9, 2026-12-21} corner tt line {name metal2_pair capacitance {source solver reason {closed form misses the solver by cm -47.1%}}}}
    tables {
        sg13g2_inv_2_A_fall {
            victim {cell sg13g2_inv_2 arc {output Y pin A state {} sense negative_unate} edge fall slew 0.0966 max_load 0.6}
            out_edge rise
            lengths_um {50 92.47 171}
            loads_f {1e-15 4.949e-15}
            points {
                {50 1e-15} {status ok quiet_delay 6.67308e-11 helped_delay 3.23991e-11 hurt_delay 8.55651e-11 ideal_quiet_delay 6.76361e-11 glitch_low_peak 0.130845 glitch_high_peak 0.199033 glitch_low_width 3.29435e-11 glitch_high_width 3.69331e-11}
                {50 4.949e-15} {status ok quiet_delay 7.36836e-11 helped_delay 4.54282e-11 hurt_delay 9.15156e-11 ideal_quiet_delay 7.44692e-11 glitch_low_peak 0.122803 glitch_high_peak 0.181603 glitch_low_width 3.44284e-11 glitch_high_width 3.91977e-11}
                {92.47 1e-15} {status ok quiet_delay 7.8169e-11 helped_delay 1.71646e-11 hurt_delay 1.16574e-10 ideal_quiet_delay 7.95413e-11 glitch_low_peak 0.217771 glitch_high_peak 0.315997 glitch_low_width 3.94024e-11 glitch_high_width 4.50033e-11}
                {92.47 4.949e-15} {status ok quiet_delay 8.39556e-11 helped_delay 3.23258e-11 hurt_delay 1.22283e-10 ideal_quiet_delay 8.52392e-11 glitch_low_peak 0.203483 glitch_high_peak 0.288926 glitch_low_width 4.11687e-11 glitch_high_width 4.75471e-11}
                {171 1e-15} {status ok quiet_delay 9.59502e-11 helped_delay -6.10057e-12 hurt_delay 1.7096e-10 ideal_quiet_delay 9.82916e-11 glitch_low_peak 0.332922 glitch_high_peak 0.452854 glitch_low_width 5.25004e-11 glitch_high_width 6.13203e-11}
                {171 4.949e-15} {status ok quiet_delay 1.01799e-10 helped_delay 8.08529e-12 hurt_delay 1.76277e-10 ideal_quiet_delay 1.04088e-10 glitch_low_peak 0.311906 glitch_high_peak 0.420504 glitch_low_width 5.46986e-11 glitch_high_width 6.40001e-11}
            }
        }
        sg13g2_xor2_1_A_B0_fall {
            victim {cell sg13g2_xor2_1 arc {output X pin A state {B 0} sense positive_unate} edge fall slew 0.0966 max_load 0.3}
            out_edge fall
            lengths_um {50 92.47 171}
            loads_f {1e-15 4.162e-15}
            points {
                {50 1e-15} {status ok quiet_delay 1.52952e-10 helped_delay 1.1625e-10 hurt_delay 1.86288e-10 ideal_quiet_delay 1.5412e-10 glitch_low_peak 0.217834 glitch_high_peak 0.363514 glitch_low_width 3.99535e-11 glitch_high_width 7.37057e-11}
                {50 4.162e-15} {status ok quiet_delay 1.60703e-10 helped_delay 1.26035e-10 hurt_delay 1.93O46e-10 ideal_quiet_delay 1.61814e-10 glitch_low_peak 0.198385 glitch_high_peak 0.316149 glitch_low_width 4.24341e-11 glitch_high_width 8.10061e-11}
                {92.47 1e-15} {status ok quiet_delay 1.69599e-10 helped_delay 9.96848e-11 hurt_delay 2.30663e-10 ideal_quiet_delay 1.71568e-10 glitch_low_peak 0.341982 glitch_high_peak 0.512951 glitch_low_width 5.21553e-11 glitch_high_width 1.03957e-10}
                {92.47 4.162e-15} {status ok quiet_delay 1.77083e-10 helped_delay 1.12675e-10 hurt_delay 2.37753e-10 ideal_quiet_delay 1.7895e-10 glitch_low_peak 0.313509 glitch_high_peak 0.459729 glitch_low_width 5.47733e-11 glitch_high_width 1.10386e-10}
                {171 1e-15} {status noise quiet_delay 1.99116e-10 helped_delay 5.57422e-11 hurt_delay 3.11265e-10 ideal_quiet_delay 2.0231e-10 glitch_low_peak 0.47871 glitch_high_peak 0.651429 glitch_low_width 7.70176e-11 glitch_high_width 1.62146e-10}
                {171 4.162e-15} {status noise quiet_delay 2.06482e-10 helped_delay 7.37586e-11 hurt_delay 3.18172e-10 ideal_quiet_delay 2.09565e-10 glitch_low_peak 0.446971 glitch_high_peak 0.603766 glitch_low_width 7.95572e-11 glitch_high_width 1.67434e-10}
            }
        }
    }
    left_out {}
}
