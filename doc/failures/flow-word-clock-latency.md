# flow: the word clock's tree lags ck2's by more than a ck2 period

deser2 makes the word clock with a toggle register on ck2, and everything from that register down is a tree of its own. After clock tree synthesis the word clock's registers see their edge 553 to 1,034 ps after the ck2 edge at the port, while ck2's own registers see it 308 to 435 ps after it (`report_clock_skew` in the clock tree stage's report, at the corner it reports). The RTL assumes that a word clock edge and the ck2 rising edge it comes from arrive together, so paths from ck2 registers into the word clock domain now need hundreds of ps of hold delay. After the tree, 2,132 endpoints missed hold, the worst by 594 ps at the fast corner (reset_sync[1] to the reset of serdes.codes[13]).

ck2's own latency is a problem too. With up to 435 ps from the port to its registers at the slow corner, a code launched on ck2 cannot reach pi_q and pi_w by 273 ps after the ck2 edge at the pin, which the code bus constraints ask for. The input path into the tree alone took 106 ps, because the port is driven by BUFx2 into the root buffer.

These figures come from the flow's run on the files of commit 4cebbb7, before the repair that follows the tree. With the clocks propagated again for that repair (commit 2c3b837), 2,113 endpoints missed hold, the worst by 648.7 ps (forced_code[2], fed from the register port on ck2). Hold repair gained about 2.5 ps an iteration, and the run was stopped after ten iterations. The word clock domain can instead run on ck2 with a clock enable every other cycle (or behind a clock gate at the root of one shared tree), so both share one tree and its balancing. The code bus budget must then count the tree's latency, either by moving the capture edge or by driving the logic from an earlier tap of ck2.
