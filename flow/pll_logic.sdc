# ===========================================================================
# pll_logic.sdc   clocks, ports and derates of the loop logic
# ===========================================================================
# Times are in ps and loads in fF, the units of the ASAP7 Liberty.

current_design pll_logic

# ---------------------------------------------------------------------------
# Clocks
# ---------------------------------------------------------------------------

# The flow's synthesis reads its mapping target from clk_period.
set clk_period 4000
set fb_period  3077

create_clock -name clk -period $clk_period [get_ports clk]

# FB clocks the Gray counter. It is the DCO divided by N, at most
# 6.5 GHz / 20 = 325 MHz, and has no phase relation to REF before lock.
create_clock -name fb  -period $fb_period  [get_ports fb]

set_clock_uncertainty -setup 50 [all_clocks]
set_clock_uncertainty -hold  10 [all_clocks]

# ---------------------------------------------------------------------------
# Gray crossing and reset into the FB domain
# ---------------------------------------------------------------------------

# The Gray count is sampled on the falling REF edge through a two-flop
# synchroniser. Its bits must arrive within one FB period of each other,
# so the crossing is bounded at a third of it and has no hold check.
set_max_delay -ignore_clock_latency 1000 -from [get_clocks fb] -to [get_clocks clk]
set_false_path -hold -from [get_clocks fb] -to [get_clocks clk]

# The divider is held in restart while rst_n is low, so the first FB edge
# comes at least one FB period after the release. The release is bounded
# at half of that and has no removal check.
set_max_delay -ignore_clock_latency 1500 -from [get_ports rst_n] -to [get_clocks fb]
set_false_path -hold -from [get_ports rst_n] -to [get_clocks fb]

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

set data_inputs [all_inputs -no_clocks]
set driver      BUFx2_ASAP7_75t_R

set_driving_cell -lib_cell $driver [all_inputs]
set_load 4.0 [all_outputs]

set_input_delay  -clock clk -max 800 $data_inputs
set_input_delay  -clock clk -min 50  $data_inputs
set_output_delay -clock clk -max 800 [all_outputs]
set_output_delay -clock clk -min 0   [all_outputs]

# ---------------------------------------------------------------------------
# Derates
# ---------------------------------------------------------------------------

set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05
