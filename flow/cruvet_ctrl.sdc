# ============================================================================
# cruvet_ctrl.sdc  Clock and port budgets of the range controller
# ============================================================================

set period 1000.0

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# ----------------------------------------------------------------------------
# Ports, loads and drivers
# ----------------------------------------------------------------------------
set chip_inputs  [get_ports {rst_n en cds}]
set latch_inputs [get_ports {hi lo}]
set driver_pins  [get_ports {rst wide trk strb pd}]
set chip_outputs [get_ports {range[*] valid zero hold over settled}]

# The drivers' first gates are a few fF. The chip's pins see a few hundred
# microns of route and a gate.
set_load 0.005 $driver_pins
set_load 0.030 $chip_outputs

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk rst_n en cds}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X $latch_inputs

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05

# ----------------------------------------------------------------------------
# Port budgets from the mean clock arrival
# ----------------------------------------------------------------------------
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# rst_n, en and cds come from the chip's registers on clk, whose
# clock-to-output and route take a quarter of the period.
set_input_delay {*}$outside -max [expr {0.25 * $period}] $chip_inputs
set_input_delay {*}$outside -min 0.0 $chip_inputs

# In-frame strobes start on the falling edge, so hi and lo are budgeted from
# the fall and read half a period later. The 30 % holds the strobe's own
# quarter on its way out and the comparators' few nanoseconds of decision.
set_input_delay {*}$outside -clock_fall -max [expr {0.30 * $period}] $latch_inputs
set_input_delay {*}$outside -clock_fall -min 0.0 $latch_inputs

# The last strobe starts on the rising edge and is read a full period later.
set_input_delay {*}$outside -max [expr {0.30 * $period}] -add_delay $latch_inputs
set_input_delay {*}$outside -min 0.0 -add_delay $latch_inputs

# The drivers take the last quarter of the period to switch the analog
# phases. strb's falling-edge launches then get a quarter period, the part of
# the hi and lo budget that is left to the strobe.
set_output_delay {*}$outside -max [expr {0.25 * $period}] $driver_pins
set_output_delay {*}$outside -min 0.0 $driver_pins

# The chip's registers on clk take a quarter period for route and setup.
set_output_delay {*}$outside -max [expr {0.25 * $period}] $chip_outputs
set_output_delay {*}$outside -min 0.0 $chip_outputs

# ----------------------------------------------------------------------------
# Asynchronous reset
# ----------------------------------------------------------------------------
# rst_n asserts at any time and is released by the chip's synchroniser on
# clk. The bound counts from the clock edge through the input delay, so half
# a period leaves a quarter for the release to reach every register, and all
# of them leave reset on the same edge.
set_max_delay -ignore_clock_latency [expr {0.50 * $period}] -from [get_ports rst_n]
# Removal is not timed, because the assertion is asynchronous.
set_false_path -hold -from [get_ports rst_n]
