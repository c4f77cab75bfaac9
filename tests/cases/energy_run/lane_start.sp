* lane_start
vdd vdd 0 {vdd}
iref vdd iref 1e-05
.subckt rx_front c iref vdd vss
xdiv mid vdd vss divider_cell
xdrv c out vdd vss driver_cell
xclk clk q vdd vss clocked_cell
.ends rx_front
xlane c iref vdd 0 rx_front
.control
op
print all
.endc
