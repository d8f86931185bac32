# flintmux_tx4 timing. clk: the half-rate serial clock (bit rate = 2 / period).
# The divider flop makes ck4 (clk / 2) on its Q and the inverted ck4 on Q_N; the
# final serialiser's clock comes out of the replica serialiser u_ckrep (Y follows CK),
# so it is a generated clock too (clocks do not propagate through clock-to-Y arcs).
# flintmux.block's STA sweep re-creates clk at other periods to find the highest
# bit rate with no setup/hold violation. This period is the flow's target: signed off at
# the slow corner (1.08 V, 125 C), where the half-rate window of the final serialiser
# (its setup + hold) limits the period to ~1.39 ns (1.5 ns keeps ~0.1 ns of margin); typ allows ~0.9 ns.
current_design flintmux_tx4

set clk_period 1.5
create_clock -name clk -period $clk_period [get_ports clk]
create_generated_clock -name ck4  -source [get_ports clk] -divide_by 2 [get_pins u_div/Q]
create_generated_clock -name ck4n -source [get_ports clk] -divide_by 2 -invert [get_pins u_div/Q_N]
create_generated_clock -name ckf  -source [get_ports clk] -divide_by 1 [get_pins u_ckrep/Y]
# The replica's D0 = 1, D1 = 0: its Y rises with CK and falls with CK. Its Liberty arcs
# (rising_edge, falling_edge) are non-unate, so without this OpenSTA also times ckf's
# fall from clk's rise (and its rise from clk's fall), a clock edge that never exists:
# it made the final stage's setup ~0.025 ns and its hold ~0.1 ns wrong.
set_sense -type clock -positive -clocks [get_clocks clk] [get_pins u_ckrep/Y]
set_clock_transition 0.05 [get_clocks clk]

# The parallel word comes from logic clocked by the buffered ck4 (the word clock, as
# the word registers see it at u_word0/CLK): min = an upstream flop's clk->Q.
set_input_delay -max [expr {0.2 * $clk_period}] -clock ck4 -reference_pin [get_pins u_word0/CLK] [get_ports {d[*]}]
set_input_delay -min 0.15 -clock ck4 -reference_pin [get_pins u_word0/CLK] [get_ports {d[*]}]
# ser carries one bit per half period of ckf: a bit launched at one edge of ckf must be
# at the pin by the next edge, where the line driver's next bit starts. Without this the
# STA sweep accepted periods whose CK->Y exceeds a bit time, which the gate-level
# simulation (inertial path delays) cannot follow and a bit-time sampler could not use.
set_output_delay 0 -clock ckf [get_ports ser]
set_output_delay 0 -clock ckf -clock_fall -add_delay [get_ports ser]
set_input_delay  0 -clock clk [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# Exercise chain (every library cell once, see flintmux/block.py): static test
# path, not part of the serial data path.
set x_inputs [get_ports -filter "direction == input" {x_*}]
set_input_delay  0 -clock clk $x_inputs
set_output_delay 0 -clock clk [get_ports {x_out}]
set_false_path -from $x_inputs
set_false_path -to   [get_ports {x_out}]
set_load 0.01 [all_outputs]

# Pins tied by kit tie cells (nets tie*: the clock buffers' enables, the replica's D0/D1,
# the chain's enables) never switch. Their arcs are disabled: OpenSTA otherwise takes the
# tri-state buffers' three_state_disable arc (TE_B -> Y to Z, slew ~0.02 ns) as the min
# slew of Y, and the early clock at the replica serialiser came out ~0.09 ns too fast
# (hold pessimism that shifted the whole final-stage window).
set_disable_timing [get_pins -of_objects [get_nets tie*] -filter "direction == input"]
