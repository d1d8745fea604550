# ------------------------------------------------------------------------------
# constraint.sdc : stage encoder clock, derates and port budgets
# ------------------------------------------------------------------------------
current_design stage_encoder

# ---------------------------------------------------------------- clock
set clk_period 100.0
create_clock -name clk -period $clk_period -waveform {0 50} [get_ports clk]

# ---------------------------------------------------------------- derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------- drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n}]
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports therm*]
set_load 0.01 [all_outputs]

# ---------------------------------------------------------------- inputs
# The comparators decide at the fall of clk and therm holds until the next
# decision, so the budget counts from the falling edge. The latest change is
# the 2 ns decision and decode of the slow corner, the earliest the fall itself.
set_input_delay -clock clk -clock_fall -max 2.0 [get_ports therm*]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports therm*]

# The reset is released on a rising clk edge by a synchroniser outside the
# stage, budgeted 20 ns for its register and the wire to the encoder.
set_input_delay -clock clk -max 20.0 [get_ports rst_n]
set_input_delay -clock clk -min 0.0  [get_ports rst_n]

# ---------------------------------------------------------------- outputs
# The correction logic of the later stages registers code and over_range on
# the next rising clk edge in its own block. A fifth of the period goes to the
# wire across the converter and to its setup, and no hold time beyond the edge.
set_output_delay -clock clk -max 20.0 [all_outputs]
set_output_delay -clock clk -min 0.0  [all_outputs]
