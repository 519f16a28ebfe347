# Timing constraints of the March C- controller (rtl/tomxp_bist.sv), read by the OpenROAD flow.
#
# The controller sits in the macro's 0.6 V domain, but the kit's standard cells are characterised at
# 1.08 V (slow, 125 C) and 1.32 V (fast, -40 C) only: its timing is closed at those two corners
# (the flow's CORNERS = slow fast). Every budget below leaves room for the slower cells at 0.6 V.
#
# One clock, the macro's CLK at 5 MHz. The controller launches A, D, CE, WE on the falling edge and
# samples Q on the rising edge after the macro's cycle (design review R10); the macro and the
# tester see CLK at the pin, so port delays count from the clock at the port (propagated after CTS).

set clk_period 200.0
create_clock -name clk -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 1.0 [get_clocks clk]   ;# jitter of the tester's clock, and margin
set_clock_uncertainty -hold  0.2 [get_clocks clk]
set_clock_transition 1.0 [get_clocks clk]           ;# the tester's and the macro's CLK net

# 5 % derates, early and late, on cells and nets (on-chip variation).
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05

# Drivers and loads: a kit buffer drives every input; each output drives a macro pin or a pad, 10 fF.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {START RST_N Q[*]}]
set_load 0.010 [all_outputs]

# Macro read data: valid 60 ns after the rising edge at the latest (the specification's read access
# limit at the worst corner); it holds until 4 ns after the next rising edge (the model's shortest
# access). Sampled on the rising edge after the access.
set_input_delay -clock clk -max 60.0 [get_ports {Q[*]}]
set_input_delay -clock clk -min  4.0 [get_ports {Q[*]}]

# Macro address, data and enables: launched on the falling edge, sampled by the macro on the rising
# edge. Budget of 60 ns setup and 60 ns hold at the macro's pins: the setup and hold bench gives at
# most 23.9 ns of setup (WE, ss_cold) and 6.6 ns of hold (D, ss_cold) (make model), and the other
# 40 ns of each half cycle are left for the controller's own clock-to-output at 0.6 V, where the
# kit's cells have no timing.
set_output_delay -clock clk -max  60.0 [get_ports {A[*] D[*] CE WE}]
set_output_delay -clock clk -min -60.0 [get_ports {A[*] D[*] CE WE}]

# Tester pins. The tester drives START and RST_N at most 20 ns after the rising edge; both pass
# through two-stage synchronisers (clocked on the falling edge), so an asynchronous tester is safe too.
set_input_delay -clock clk -max 20.0 [get_ports {START RST_N}]
set_input_delay -clock clk -min  0.0 [get_ports {START RST_N}]
# The tester strobes DONE, FAIL and FAIL_ADDR (launched on the falling edge) at the rising edge, with
# 20 ns of setup and no hold.
set_output_delay -clock clk -max 20.0 [get_ports {DONE FAIL FAIL_ADDR[*]}]
set_output_delay -clock clk -min  0.0 [get_ports {DONE FAIL FAIL_ADDR[*]}]
