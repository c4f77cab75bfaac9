# rx_logic in the recovered clock domain, times in ps and loads in fF
current_design rx_logic

# Recovered clocks
# Periods are the nominal ones less one 6-code step of the interpolator for every ck2 edge in the
# period (11.7 ps each), and the uncertainty is the clock jitter on top of that.
set ck2_period 476
set jitter 14

create_clock -name ck2 -period $ck2_period -waveform [list 0 [expr {$ck2_period / 2}]] [get_ports ck2]

# The word clock is made inside deser2 by a toggle register. It is created on the first gate after that
# register, because the clock tree builder stops on a generated clock at a register's own output, and
# that gate is kept through the flow's buffer removal.
set word_register [get_cells serdes.word_clk*]
set word_net [get_nets -of_objects [get_pins -of_objects $word_register -filter "direction==output"]]
set word_gate ""
foreach pin [get_pins -of_objects $word_net -filter "direction==input"] {
  set cell [get_cells -of_objects $pin]
  if {[regexp {^(BUF|INV)x} [get_property $cell ref_name]]} {
    set word_gate [get_pins -of_objects $cell -filter "direction==output"]
    break
  }
}
if {$word_gate eq ""} {
  error "no gate after the word clock register"
}
if {[info commands set_dont_touch] ne ""} {
  set_dont_touch $cell
}
create_generated_clock -name word_clk -source [get_ports ck2] -divide_by 2 $word_gate

set_clock_uncertainty -setup $jitter [all_clocks]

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
set_output_delay -clock ck2 -max [expr {$ck2_period / 2}] [get_ports {thr_code reg_rdata}]
set_output_delay -clock ck2 -min 0 [get_ports {thr_code reg_rdata}]
set_input_delay -clock ck2 -max [expr {$ck2_period / 2}] [get_ports {reg_write reg_addr reg_wdata}]
set_input_delay -clock ck2 -min 0 [get_ports {reg_write reg_addr reg_wdata}]

# Word outputs
set_output_delay -clock word_clk -max $ck2_period [get_ports {word locked flag_no_transitions flag_level_rail flag_no_lock}]
set_output_delay -clock word_clk -min 0 [get_ports {word locked flag_no_transitions flag_level_rail flag_no_lock}]

# Asynchronous inputs
# rst_n is released through a two-register synchroniser and idle_req is taken through another, so
# neither has a hold check, and each keeps a bound of one word.
set_max_delay [expr {2 * $ck2_period}] -ignore_clock_latency -from [get_ports {rst_n idle_req}]
set_false_path -hold -from [get_ports {rst_n idle_req}]
