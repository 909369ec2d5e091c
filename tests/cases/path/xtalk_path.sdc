# times in ns, capacitances in pF, as in the Liberty
create_clock -name vclk -period 10
set_input_delay 0 -clock vclk [get_ports {in agg_in1 agg_in2}]
set_output_delay 0 -clock vclk [get_ports {out agg_out1 agg_out2}]
set_input_transition 0.0966 [get_ports {in side_b agg_in1 agg_in2}]
set_load 0 [get_ports {out agg_out1 agg_out2}]
set_case_analysis 0 [get_ports side_b]
