# ------------------------------------------------------------------------------
# sar_control.sdc    clock and port constraints of sar_control
# ------------------------------------------------------------------------------

# ==============================================================================
# Clock
# ==============================================================================
# 1.6 MHz with a 100 ns high phase, the fastest clock (100 kS/s). Slower
# clocks only lengthen the low phase. Every register takes the falling edge.

create_clock -name clk -period 625 -waveform {0 100} [get_ports clk]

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

# The host releases rst_n in the low phase, at least 100 ns from either clk
# edge.

set_input_delay -clock clk -clock_fall -max 425 [get_ports rst_n]
set_input_delay -clock clk -clock_fall -min 100 [get_ports rst_n]

# en and avg are host pins with no timing relation to clk, and each enters
# through two synchroniser registers. The zero input delay only keeps the
# first register's checks constrained, with about 100 ns of margin. Its
# metastability is resolved by the second register, which no timing check
# can show.

set_input_delay -clock clk 0 [get_ports {en avg[*]}]

# ==============================================================================
# Outputs
# ==============================================================================
# The DAC settles in the low phase, so the outputs must move within 10 ns of
# the falling edge. They must not move before cmp has settled, 64 ns after
# the rise.

set_output_delay -clock clk -max 515 [all_outputs]
set_output_delay -clock clk -min -64 [all_outputs]
