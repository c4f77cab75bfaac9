# flow: synthesis runs for most of an hour on map_est's arithmetic

The stock flow synthesised rx_logic for over 40 minutes without finishing, against the plan's 5 to 10 minutes for the whole flow on 8 cores. It was stopped inside the abc pass that Yosys's own `synth` runs at the end of its fine stage, ahead of ORFS's mapping to the kit's cells. That pass uses Yosys's default script (`&fraig -x`, `scorr`, `dc2`, `dch`), and SAT sweeping is slow on multipliers.

Almost all of the logic is map_est. After coarse synthesis and techmap the design holds 150,106 generic gates, of which map_est holds 134,548 (61 % of them AND and XOR gates from 84 multiply-accumulate cells and 10 adders 48 bits wide). The next largest module, gamma_table, holds 5,546.

| Run | Synthesis settings | Synthesis wall time | Cells | Area (µm²) |
|---|---|---|---|---|
| 1 | stock (Yosys's abc, then ORFS's speed script) | stopped after 40 min in Yosys's abc | | |
| 2 | `SYNTH_ARGS = -noabc`, `ABC_AREA = 1` | 18 min 18 s | 121,375 | 11,700 |
| 3 | as 2, without full-adder extraction (`ADDER_MAP_FILE` empty) | 11 min 2 s | 134,036 | 14,500 |

Each run was `flow/run.sh synth` with the settings on the make command line, one thread, on the machine shared with other work, on the flow files of commit 71ecebb. In run 2 the full-adder extraction that ORFS runs before mapping took about 8 of the 18 minutes, because Yosys's abc no longer shrinks the netlist ahead of it.

The flow now uses run 2's settings. That keeps the flow running, but it is not a fix: the time comes from the size of map_est, which must shrink (shared multipliers over the eight samples of a word, a pipelined update) before the flow can come near the plan's time.
