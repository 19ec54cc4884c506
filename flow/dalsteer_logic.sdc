# =============================================================================
# dalsteer_logic.sdc -- timing of the decoder and registers
# =============================================================================

set inputs  [get_ports {D[*] RST_N SIGNED SLEEP}]
set outputs [get_ports {T[*] B[*] SLEEP_Q}]

# -----------------------------------------------------------------------------
# Clock and derates
# -----------------------------------------------------------------------------

create_clock -name CLK -period 5.0 [get_ports CLK]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------

# The load is the 10 fF wire estimate of the top level and about 5 fF of
# latch gates, rounded up.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.020 $outputs

# Code, format, sleep and reset come from the system on the rising edge. Its
# clock-to-output and wiring take 0.2 to 2.0 ns, which leaves the decoder and
# the clock gate's enable 3.0 ns.
set_input_delay  -clock CLK -max 2.0 $inputs
set_input_delay  -clock CLK -min 0.2 $inputs

# The retiming latches capture on the falling edge with 0.2 ns setup. The
# register's own tree is propagated in the path, while the clock driver's
# delay to the latches (0.6 ns at ss) counts as zero, and 0.3 ns more is held
# for the difference between the two trees. The half period keeps the latch
# hold far away, so the minimum delay is zero. SLEEP_Q gets the same budget,
# because the clock driver's NOR must hold CLK high before that falling edge
# and the bias is cut at the same time.
set_output_delay -clock CLK -clock_fall -max 0.5 $outputs
set_output_delay -clock CLK -clock_fall -min 0.0 $outputs
