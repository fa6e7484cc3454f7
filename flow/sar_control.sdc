# ------------------------------------------------------------------------------
# sar_control.sdc    clock and port constraints of sar_control
# ------------------------------------------------------------------------------

# ==============================================================================
# Clock
# ==============================================================================
# 160 kHz with a 100 ns high phase. Every register takes the falling edge.

create_clock -name clk -period 6250 -waveform {0 100} [get_ports clk]

# ==============================================================================
# Drive and load
# ==============================================================================
# The benches drive every input with 1 ns edges. Each output drives two gates
# of the DAC's switch drivers and the wire to them.

set_input_transition 1.0 [all_inputs]
set_load             0.01 [all_outputs]

# ==============================================================================
# Inputs
# ==============================================================================
# clk1 rises 35 to 60 ns after clk and cmp settles at most 4 ns later. It then
# holds until the next period's decision.

set_input_delay -clock clk -max 64 [get_ports cmp]
set_input_delay -clock clk -min 35 [get_ports cmp]

# The host releases rst_n in the low phase, at least 1 us from either clk edge.

set_input_delay -clock clk -clock_fall -max 5150 [get_ports rst_n]
set_input_delay -clock clk -clock_fall -min 1000 [get_ports rst_n]

# ==============================================================================
# Outputs
# ==============================================================================
# The DAC settles in the low phase, so the outputs must move within 10 ns of
# the falling edge. They must not move before cmp has settled, 64 ns after
# the rise.

set_output_delay -clock clk -max 6140 [all_outputs]
set_output_delay -clock clk -min -64  [all_outputs]
