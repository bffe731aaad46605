current_design nemwakesar_ctrl

# CLOCK
set period 500.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# PORT LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 [all_inputs]
set_load 0.01 [all_outputs]

# COMPARATOR AND DETECTOR
# Both decide on the falling edge. Their regeneration may take up to 200 ns, which leaves the logic 50 ns.
set decisions [get_ports {cmp evt_hi evt_lo}]
set_input_delay -clock clk -clock_fall -max 200.0 $decisions
set_input_delay -clock clk -clock_fall -min 0.0 $decisions

# HOST INPUTS
set_input_delay -clock clk -max 100.0 [get_ports {en cont}]
set_input_delay -clock clk -min 1.0 [get_ports {en cont}]

# rst_n is asserted without a clock and its release is taken by the two-stage synchroniser.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# DAC, SAMPLER AND DETECTOR CONTROLS
# They switch the analog on the rising edge and must settle before the decision at the next falling edge.
# The logic gets 50 ns of that half cycle and the analog the other 200 ns.
set controls [get_ports {sample bias_pd comp_en det_en cdn_p[*] cdn_n[*] cup_p[*] cup_n[*]}]
set_output_delay -clock clk -clock_fall -max 200.0 $controls
set_output_delay -clock clk -clock_fall -min 0.0 $controls

# HOST OUTPUTS
set results [get_ports {dout[*] valid awake evt_hi_out evt_lo_out}]
set_output_delay -clock clk -max 100.0 $results
set_output_delay -clock clk -min 0.0 $results
