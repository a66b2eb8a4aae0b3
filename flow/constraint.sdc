# FAITE logic constraints

current_design faite_logic

# Clocks
set clk_period 30517.578
set fout_period 4000.0
set port_fraction 0.2

create_clock -name clk -period $clk_period [get_ports clk]

# Time fout at 250 kHz, above the fastest ring (about 180 kHz at tap 0,
# 100 C and the fast corner), so the Gray counter holds with margin.
create_clock -name fout -period $fout_period [get_ports fout]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Ports of the clk domain
set clk_inputs [get_ports {rst_n pd n_select[*] window_select[*] clear}]
set port_delay [expr {$clk_period * $port_fraction}]
set_input_delay -clock clk -max $port_delay $clk_inputs
set_input_delay -clock clk -min 0 $clk_inputs
set_output_delay -clock clk -max $port_delay [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# Gray count into clk
# Bound the Gray bus by one fout period, datapath only, rather than cut it with
# clock groups: the two-flop synchroniser is safe only while the bits' skew
# stays under a fout period, so at most one bit moves at a clk edge.
set_max_delay -ignore_clock_latency $fout_period -from [get_clocks fout] -to [get_clocks clk]
set_false_path -hold -from [get_clocks fout] -to [get_clocks clk]

# Reset into the ring counter
# rst_n is released asynchronously to fout, so bound the release into the
# Gray counter by one fout period beyond the port's budget and drop removal
# there. The count leaves zero through bit 0 alone, so a release that straddles
# a ring edge at worst loses that edge.
set_max_delay -ignore_clock_latency [expr {$port_delay + $fout_period}] -from [get_ports rst_n] -to [get_clocks fout]
set_false_path -hold -from [get_ports rst_n] -to [get_clocks fout]
