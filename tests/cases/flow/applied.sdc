###############################################################################
# Created by write_sdc
###############################################################################
current_design rx_logic
###############################################################################
# Environment
###############################################################################
set_timing_derate -cell_delay -early 0.9500
set_timing_derate -net_delay -early 0.9600
set_timing_derate -cell_delay -late -clock 1.0400
set_timing_derate -cell_delay -late -data 1.0500
set_timing_derate -net_delay -late 1.0500
