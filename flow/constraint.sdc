# rx_logic in the recovered clock domain, times in ps and loads in fF
current_design rx_logic

# Recovered clock
# The period is the nominal one less one 6-code step of the interpolator for each of its two edges
# (11.7 ps each), and the uncertainty is the clock jitter on top of that.
set ck2_period 476
set jitter 14

create_clock -name ck2 -period $ck2_period -waveform [list 0 [expr {$ck2_period / 2}]] [get_ports ck2]
set_clock_uncertainty -setup $jitter [all_clocks]

# Word-rate registers
# They load only when deser2's word enable is high, once every two ck2 cycles, so paths among them and
# from them to the word outputs get two cycles. The names are those of the flat netlist. Registers that
# load on the other cycle (thr_code and the stepper's plan, which loads at the mid-word edge one cycle
# after the estimate changes) or on every ck2 edge (the stepper's bus registers, deser2) are left out,
# because their paths from the word-rate registers have one cycle or less.
set word_registers {}
foreach pattern {control.* level.* gains.* estimator.* pattern_source.* pattern_check.*
                 code_stepper.codes* word* idle_sync* forced* first_code*} {
  set found [get_cells -quiet $pattern]
  if {[llength $found] == 0} {
    error "no word-rate register matches $pattern"
  }
  lappend word_registers {*}$found
}
set word_outputs [get_ports {word locked flag_no_transitions flag_level_rail flag_no_lock}]

set_multicycle_path 2 -setup -from $word_registers -to $word_registers
set_multicycle_path 1 -hold -from $word_registers -to $word_registers
set_multicycle_path 2 -setup -from $word_registers -to $word_outputs
set_multicycle_path 1 -hold -from $word_registers -to $word_outputs

# Derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# Drive and load
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 2 [all_outputs]

# Slicer bits from the demultiplexers
# Their output flops launch on the ck2 rising edge through the demux's own ck2 phases.
set_input_delay -clock ck2 -max 100 [get_ports {ev od er}]
set_input_delay -clock ck2 -min 0 [get_ports {ev od er}]

# Interpolator code bus
# The interpolator takes the bus on the ck4 edge mid-way through its valid window. At ss, tt and ff that
# edge comes 307 to 338 ps after the launching ck2 edge at the logic's pin, and the one before it 250 ps
# earlier. The bus must settle 20 ps ahead of it and hold
# 20 ps after the edge before, which covers the capture flops and the wire to them.
set capture_earliest 307
set capture_latest 338
set capture_window 20
set bus_max [expr {$ck2_period / 2 - $capture_earliest + $capture_window}]
set bus_min [expr {250 - $capture_latest - $capture_window}]
foreach edge {rise fall} {
  set reference [expr {$edge eq "rise" ? "" : "-clock_fall"}]
  set_output_delay -clock ck2 {*}$reference -max $bus_max -add_delay [get_ports {pi_q pi_w}]
  set_output_delay -clock ck2 {*}$reference -min $bus_min -add_delay [get_ports {pi_q pi_w}]
}

# Threshold code to the DAC, and the register port
# thr_code changes once a word. The register port is specified to hold its inputs and to be read two
# ck2 cycles after they change, so both get two cycles.
set slow_outputs [get_ports {thr_code reg_rdata}]
set slow_inputs [get_ports {reg_write reg_addr reg_wdata}]
set_output_delay -clock ck2 -max [expr {$ck2_period / 2}] $slow_outputs
set_output_delay -clock ck2 -min 0 $slow_outputs
set_input_delay -clock ck2 -max [expr {$ck2_period / 2}] $slow_inputs
set_input_delay -clock ck2 -min 0 $slow_inputs
set_multicycle_path 2 -setup -to $slow_outputs
set_multicycle_path 1 -hold -to $slow_outputs
set_multicycle_path 2 -setup -from $slow_inputs
set_multicycle_path 1 -hold -from $slow_inputs

# Word outputs
# word_clk is the user's word clock, a toggle register on ck2, and is left without a constraint.
set_output_delay -clock ck2 -max $ck2_period $word_outputs
set_output_delay -clock ck2 -min 0 $word_outputs

# Asynchronous inputs
# rst_n is released through a two-register synchroniser and idle_req is taken through another, so
# neither has a hold check, and each keeps a bound of one word.
set_max_delay [expr {2 * $ck2_period}] -ignore_clock_latency -from [get_ports {rst_n idle_req}]
set_false_path -hold -from [get_ports {rst_n idle_req}]
