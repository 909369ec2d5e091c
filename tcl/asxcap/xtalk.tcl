namespace eval ::asxcap::xtalk {
    # cells and drivers
    variable victim_cells {sg13g2_inv_2 sg13g2_buf_8 sg13g2_nand2_2 sg13g2_a21oi_1 sg13g2_mux2_1 sg13g2_xor2_1}
    variable aggressor sg13g2_buf_8
    variable receiver sg13g2_inv_2
    variable receiver_load 5e-15
    variable aggressor_load 10e-15

    # CI's fixed sample, the same on every run: sg13g2_inv_2 A on both edges
    # and sg13g2_xor2_1 A with B low, falling. A rising, its other edge, took
    # 6,007 of the 9,584 CPU-s of the four arcs in the run recorded in
    # reports/xtalk_cost.md and does not fit CI; make xtalk runs it and the rest.
    variable sample {sg13g2_inv_2_A_rise sg13g2_inv_2_A_fall sg13g2_xor2_1_A_B0_fall}
    # a strong and a weak victim
    variable study {sg13g2_inv_2_A_rise sg13g2_inv_2_A_fall sg13g2_xor2_1_A_B0_rise sg13g2_xor2_1_A_B0_fall}

    # offset search
    variable coarse 7
    variable golden 8
    # a direct run scans finer than the tables, on other offsets, and narrows
    # a bracket half as wide by as many steps
    variable playback_coarse 13
    variable playback_golden 8

    # a case misordered by more than this is marked, never reordered
    variable order_tolerance 0.5e-12

    # playback bounds
    variable quantities {quiet_delay helped_delay hurt_delay glitch_low_peak glitch_high_peak
        glitch_low_width glitch_high_width}
    variable limit_pct 5.0
    variable limit_seconds 2e-12
    variable limit_volts 0.010

    # the segment rule's line, the longest of the grid, in um
    variable longest 2000

    # refinement
    variable passes 3
    # Grid, playback and edge midpoints together. 280 let sg13g2_inv_2 A
    # falling pass on the schematic netlists (247 decks); on the extracted
    # cells it misses at 280 (reports/xtalk_tt_sample.md).
    variable deck_limit 280

    # step study
    variable step_delay_limit 0.5e-12
    variable step_peak_limit 3e-3
    variable step_file decks/xtalk_step.txt
    variable step_quantities {quiet_delay helped_delay hurt_delay glitch_low_peak glitch_high_peak}
}
