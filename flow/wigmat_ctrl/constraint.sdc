# ============================================================================
# constraint.sdc: EN clock and port budgets of wigmat_ctrl
# ============================================================================

# Port budgets count from the mean clock arrival at the registers once the
# tree is built, so the flow reads this file again after CTS (post_cts.tcl).
source /opt/signoff/sdc.tcl

current_design wigmat_ctrl

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
# EN rises at 0 and falls at 50 ns. The counter and the synchronisers act on
# the falling edge, the decision latch outside on the rising one.
set period 100.0

create_clock -name EN -period $period -waveform [list 0 [expr {$period / 2}]] [get_ports EN]

# jitter of the loop's oscillator and margin
set_clock_uncertainty -setup 0.2 [get_clocks EN]
set_clock_uncertainty -hold 0.05 [get_clocks EN]

# ----------------------------------------------------------------------------
# Drive, load and derate
# ----------------------------------------------------------------------------
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# a kit buffer's input and its wire on every output
set_load 0.010 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set outside [at_mean_arrival EN]

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
# DEC leaves the latch at most 5 ns after the rising edge and holds until the
# next rising edge, 50 ns clear of the falling edge that loads it.
set_input_delay {*}$outside -max 5.0 [get_ports DEC]
set_input_delay {*}$outside -min 0.0 [get_ports DEC]

# The tester holds CODE_IN from 10 ns before to 10 ns after each falling edge.
set_input_delay {*}$outside -clock_fall -max [expr {$period - 10.0}] [get_ports {CODE_IN[*]}]
set_input_delay {*}$outside -clock_fall -min 10.0 [get_ports {CODE_IN[*]}]

# READY, TEST and RST_N are asynchronous to EN. They get a clock only so that
# the bound below applies, and no hold or removal check.
set asynchronous [get_ports {READY TEST RST_N}]
set_input_delay {*}$outside 0.0 $asynchronous

# Bound the wire to the first flop of each synchroniser, so that their
# resolution time is not spent on the way in. RST_N reaches only the clear
# pins of reset_meta and reset_n. The reset_n flop is clocked on the falling
# edge, so its release of the other flops is timed as recovery and removal.
set_max_delay 5.0 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------
# The bank must settle within 5 ns of the falling edge. CODE gets 2 ns of them
# from the registers' clock, as an output delay of one period less 2 ns, and
# the rest is left to the kit buffers and the bank's own settling.
set code_allowance 2.0
set_output_delay {*}$outside -clock_fall -max [expr {$period - $code_allowance}] [get_ports {CODE[*]}]
set_output_delay {*}$outside -clock_fall -min 0.0 [get_ports {CODE[*]}]

# DEC_OUT must reach the tester 10 ns before the falling edge that it is
# sampled at, through the pin buffer.
set_output_delay {*}$outside -clock_fall -max 10.0 [get_ports DEC_OUT]
set_output_delay {*}$outside -clock_fall -min 0.0 [get_ports DEC_OUT]
