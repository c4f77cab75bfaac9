# flow: hold repair on the input paths stops with a database error

After the clock tree the flow's hold repair leaves five input paths short (od[0] into serdes.odd_second[0] by 74 ps and four reg_wdata paths into regs, fast corner), with the warning that it cannot repair all hold checks within the margin. Every input needs as much hold delay as the ck2 tree's insertion, about 150 ps at the fast corner, and od[0] also feeds odd_after on the falling ck2 edge, which has half a period for setup.

We let hold repair go past setup (`-allow_setup_violations`) and raised its pass count from 20 to 100 in flow/repair_limits.tcl, on a copy of commit bcdf8f1 (`signoff sim signoff/prakal.toml flow --corner tt`). In the clock tree step it inserted 506 buffers in 90 iterations and took the worst hold miss from −321 to −236 ps (registers.force_code[5], from the register port), and then stopped the flow with `[ERROR ODB-1200] InsertBufferBeforeLoads: Load pin '_112725_/SN' is not connected to net`, the known OpenROAD fault that the word clock's tree met before. The flow keeps 20 hold passes without the override.

What is left is in the design, not the repair settings. The register port's inputs and the slicer bits are timed from the ck2 edge at the pins while the registers see it a tree later, so either the ports carry a budget that follows the tree or the first registers behind them sit on a short branch, and odd_after wants its own copy of od[0] so that the delay for the rising-edge registers does not land on its half-period path.
