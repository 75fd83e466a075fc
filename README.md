# sram16x16

sram16x16 is a 16-word by 16-bit SRAM hard macro on IHP SG13G2, built from sg13_lv devices only. It runs from 1.08 to 1.32 V and from -40 to 105 C on a 100 MHz clock. Each cell is a 6T core with a decoupled read stack, so reading never disturbs the stored value and the read margin equals the hold margin. The read stacks of a row sit on a shared virtual ground (VGND), which only that row's RWL-gated foot pulls low. A read is single-ended: the cell discharges its read bitline (RBL), and a StrongARM latch compares RBL with a per-column reference node (REF) sampled from the pin VREF. Every amplifier trims its own offset at power-up with a 5-bit capacitive DAC, under a small SystemVerilog controller that runs in ngspice through d_cosim. SAE is timed by a replica bitline, which a dummy row of read stacks discharges at five times a cell's current into four bitlines' load, so the time to SAE follows the cell's current over corners.

One word is one row, so there is no column multiplexer and no cell is ever half-selected.

```
 CLK RST_N CE WE A[3:0] D[15:0]                                     VREF
   |                                                                  |
 +-v--------------------+  WPH, D   +--------------------------------+|
 | sram_control         |---------->| sram_write_driver x16  BL, BLB ||
 |  input flops, phases |           +--------------------------------+|
 |  SAE, cal mode       |  A, RPH   | sram_array 16 x 16 sram_bitcell||
 +-+----+----^--------+-+--+        +------------+-------------------+|
   |    |    |        |    |                     | RBL x16            |
   | RWLR_EN DONE     |  +-v-----------------+   | WWL, RWL, VGND x16 |
   |  +-v----+------+ |  | sram_decoder      |---+                    |
   |  | sram_replica| |  |  sram_row_driver  |                        |
   |  | RBLR, tiles | |  +-------------------+                        |
   |  +-------------+ |                                               |
   | PRE_B SMP CAL    | SAE                                           |
   |  +---------------v-----------------------------------------+     |
   +->| sram_column_sense x16 and sram_ref_load x16 (REF)        |<----+
      +---------+-----------------------------+-------------------+
                | Q[15:0]                     | DEC[15:0]
                v                   +---------v-----------------+
                                    | sram_calibration (SV)     |--> READY
                                    |  TRIM[79:0], CAL_EN       |
                                    +---------------------------+
```

## Results

Only sram_column_sense is drawn. Every bench that holds it simulates its extraction (capacitance only, each device's fingers merged), and the other blocks stay schematic with estimated wire loads. The view column says which netlist a figure comes from: extracted where the bench holds the drawn column, schematic where it does not. Unless a row says otherwise, a figure was made by `signoff run` in the CI run of commit 9a9f4fa on a clean clone. Mismatch rows take 12 seeds (column) or 24 seeds (cell) at every corner. The limits are the specification's, and the locked rows live in signoff/sram16x16.limits.toml. Rows marked own are the project's, and the margin is the distance from the figure to the nearer limit.

| Row | Limit | Figure | Margin | Where | View |
|---|---|---|---|---|---|
| function_typical | 512 bits | 512 | met | typical | extracted |
| function_corners | 512 bits | 512 at each corner | met | typical, slow_cold, fast_hot | extracted |
| calibration_cycles | at most 40 | 7 at each corner | 33 cycles | typical, slow_cold, fast_hot | extracted |
| supply_power | at most 1.0 mW | 0.468 mW | 0.532 mW | typical | extracted |
| read_access | at most 4.0 ns | 2.87 ns | 1.13 ns | slow_cold | extracted |
| model_access_error | at most 15% | worst 1.28% | 13.72% | slow_cold, every corner | model against extracted |
| offset_after_trim | within 6 mV | worst -5.50 mV | 0.50 mV | fast_hot, sample 2 | extracted |
| offset_untrimmed (reported) | none | mean 0.17 mV, sigma 7.59 mV | | typical | extracted |
| trim_span | at least 40 mV | least 46.2 mV | 6.2 mV | slow_cold, sample 7 | extracted |
| input_noise (reported, an estimate from .noise) | none | 273 uV rms | | typical | extracted |
| hold_margin | at least 120 mV | worst 376 mV | 256 mV | fast_hot at 1.08 V | schematic |
| read_margin | at least 120 mV | worst 376 mV | 256 mV | fast_hot at 1.08 V | schematic |
| read_equals_hold | within 2 mV | 0.001 mV | 2.0 mV | every corner | schematic |
| read_leakage_ratio | at least 20 | 7834 | 7814 | fast_hot, far cell | schematic |
| logic_bench | no failure | 0 | met | Icarus, 33 searches | RTL around the model |
| logic_reset | no unknown output | 0 | met | Icarus | RTL |
| logic_route | no violation | 0 | met | stock OpenROAD flow | routed layout |
| logic_slack_slow | at least 0 ns | 0.275 ns (hold) | 0.275 ns | slow Liberty, 5% derate | routed layout |
| logic_slack_fast | at least 0 ns | 0.118 ns (hold) | 0.118 ns | fast Liberty, 5% derate | routed layout |
| write_margin (own) | at least 100 mV | worst 187 mV | 87 mV | sf_cold at 1.08 V | schematic |
| write_time (own) | at most 1.0 ns | worst 0.41 ns | 0.59 ns | slow_cold at 1.08 V | schematic |
| kick_mismatch_64 (own, on the pending list) | at most 3 mV | worst 30.5 mV | missed by 27.5 mV | slow_cold, read of a 0 | extracted |
| search_shift (own) | 0.45 to 0.55 steps | 0.465 to 0.512 | 0.015 steps | sf_cold (lowest), fast_hot (highest) | extracted |
| trim_step_typical (own) | 4.1 to 6.85 mV | 5.51 mV | 1.34 mV | typical | extracted |
| input_noise_fast_hot (own, reported) | none | 357 uV rms | | fast_hot | extracted |
| foot_leakage_cut (own) | at least 2 | 2.13 | 0.13 | fast_hot | schematic |
| foot_vgnd_rise (own) | at most 50 mV | 48.5 mV | 1.5 mV | fast_hot, far cell | schematic |
| read_margin_sae_one (own) | at least 130 mV | 249 mV | 119 mV | slow_hot, far cell, six corners | extracted |
| read_margin_sae_zero (own) | at least 14 mV | 74.9 mV | 60.9 mV | slow_cold, far cell, six corners | extracted |
| weak_read_one_16 (own) | at least 14 mV | 148 mV | 134 mV | slow_hot (207 mV at slow_cold) | extracted |
| weak_read_one_64 (own) | at least 14 mV | 32.6 mV | 18.6 mV | slow_hot (63.5 mV at slow_cold) | extracted |
| sae_delay_calibration (own) | at least 0.5 ns | 1.156 ns | 0.656 ns | fast_hot (2.310 ns at slow_cold) | extracted |
| sae_delay_calibration_short (own) | at least 0.5 ns | 1.063 ns | 0.563 ns | fast_hot | extracted |
| rwlr_lag (own) | at least 0 ps | 5.2 ps | 5.2 ps | fast_hot, six corners | extracted |
| read_access_slow_hot (own) | at most 4.0 ns | 2.99 ns | 1.01 ns | slow_hot | extracted |
| hold_at_0v8 (stretch) | 256 bits | 256 | met | typical, held at 0.8 V | schematic |
| read_at_0v95 (stretch) | 256 bits | 256 | met | typical, calibrated, written and read at 0.95 V | extracted |

signoff/column_sense.toml judges the drawn column alone. In the same CI run drc and lvs pass, and these rows run at typical, slow_cold and fast_hot. Both configurations end SIGNOFF OPEN, since kick_mismatch and kick_mismatch_64 miss their 3 mV and stand on the pending list after three recorded attempts.

| Row (own) | Limit | Figure | Margin | Where | View |
|---|---|---|---|---|---|
| column_reads | 3 reads | 3 | met | every corner | extracted |
| ref_match | within 5% | 1.23% | 3.77% | slow_cold | extracted |
| kick_mismatch (on the pending list) | at most 3 mV | 58.7 mV | missed by 55.7 mV | slow_cold, read of a 0 | extracted |
| nplus_tie_distance (LU.b) | at most 20 um | 3.55 um | 16.45 um | drawn GDS | layout |
| wide_space_violations | none | 0 | met | drawn GDS | layout |

The kick rows now take the SAE kick with RBL at its precharge level and REF at VREF, the state of a read of a 0. The input device on the higher RBL takes more channel charge and kicks its node harder, so the differential part grows with RBL less REF. It is 38.8 to 58.7 mV on 16 rows and 22.3 to 30.5 mV on 64 rows, against about 1 mV with both inputs at VREF, and the read margin rows count what it costs. doc/failures.rst gives the three attempts at a common-mode kick.

offset_after_trim has its least margin at fast_hot sample 2, whose search ended on code 15 with an untrimmed offset of 1.37 mV and a step of 7.55 mV, a code off the nearest. column_trim now fires SAE at the replica's delay at the corner, 1.063 ns at fast_hot against the delay chain's 1.4 ns, and the residuals there lean negative (mean -0.72 mV over the 12 seeds). With the chain's timing the worst seed was 3.79 mV in the CI run of commit fb7a4f5. We have not yet separated the cause.

signoff's own table labels every row of signoff/sram16x16.toml as measured on the schematic, also those whose bench simulates the extracted column, so we read the view from each run's netlist. This stands on the pending list.

Five planted faults are caught by signoff's faults check. search_unit_long, a search unit drawn 0.50u long instead of 0.40u, moves search_shift out of its limits. msb_unit_wide draws the DAC's MSB units 0.28u a finger instead of 0.27u, which moves the trim step that the model takes outside trim_step_typical. upper_ties_dropped leaves the substrate ties off the three upper VSS rails of the layout, and the own rule script then finds N+ 22.4 um from a tie. last_trial_early ends the search one bit early in the controller, and logic_bench counts the columns that miss their nearest code. replica_precharge_inverted drives the replica's precharge gate through an inverter, so RBLR is not restored before the edge, SAE fires with the clock, and read_path's calibration cycle finds no SAE.

### Drawn column

layout/sram_column_sense.py draws the column with the kit's PCells in a cell of 10.00 x 39.35 um, 393.5 um2, at the column pitch. It reads every device's size from spice/sram_column_sense.spice, so the two never disagree. From the bottom up it holds the output latch, two rows of trim drivers, the trim DAC with INT_RBL's bank on the left and INT_REF's on the right, the tail and the input pair as a common-centroid quad, the StrongARM latch, the SAE buffer and switch drivers, and the precharge and sampling switches. The StrongARM and its input wires are a mirror about the pair's axis, and RBL and REF enter at the top as a matched pair. Substrate and well ties sit under every rail, and every port is labelled on metal. `make layout` writes build/layout/sram_column_sense.gds, which is never committed.

`signoff extract signoff/column_sense.toml sram_column_sense` of the committed layout puts 10.7 fF of wiring on each integrating node and 5.9 and 6.2 fF on RBL and REF. layout/rule_check.py measures LU.b and the wide-line spacings on the GDS as the specification words them, since the kit's own deck passes an N+ area that touches a tie's region anywhere and never flags two wide lines side by side. Its known-answer layouts are in tests/.

![Layout of sram_column_sense](doc/sram_column_sense_layout.png)

### Trim window

The trim DAC moves MOS-capacitor units of 0.27u x 0.40u between the StrongARM's two integrating nodes, and SRCH adds one unit to INT_REF during the search, which is half a step. We first sized the units at 0.15u for 4 fF of estimated wiring on each node, and the drawn column put 10.7 fF there, so we widened them on the extracted column. The step from code 15 to 16 without mismatch, from trim_step in the CI run, runs from 3.30 mV at slow_cold to 7.53 mV at fast_hot. Over the 12 seeds of column_trim the least span is 46.2 mV (slow_cold) against the design target of 43, and the widest residual is 5.50 mV (fast_hot), a search that ended a code off the nearest, which with three times the noise there passes the target of 5.3 mV. doc/failures.rst keeps the sizings that we tried.

The search holds CAL closed all through calibration, so every decision sees RBL and REF shorted. When SMP and CAL opened on one edge, the race between them left about half a millivolt on the input that varied from seed to seed, and the search ended one code low in a few seeds. `make mismatch` runs column_trim at 50 seeds at slow_cold and fast_hot. Its record, doc/records/column_trim_50_seeds.txt, made on the schematic with the earlier 0.15u units before the trim benches gained 2 pF of decoupling on VREF, a shunt on every node and a largest step of 0.5 ns, gives offsets after trim from -2.14 to 2.50 mV at slow_cold and from -4.86 to 4.74 mV at fast_hot, and a least span of 49.8 mV.

The search unit also adds to the common load of the two nodes, so its shift in steps moves with the code. `make trim-codes` measures it at the second trials of the search, codes 8 and 24, on the extracted column without mismatch. Its record, doc/records/trim_codes.txt, gives 0.418 to 0.442 steps at code 8 and 0.536 to 0.580 steps at code 24 over the five corners, against 0.464 to 0.513 at code 16. A trial there can therefore go the wrong way only for an offset within 0.08 steps of the midpoint between two codes, which leaves the final code at most 0.58 steps from the offset, 4.7 mV at the fast_hot step of 8.13 mV at code 24. column_trim runs the real search, so its residuals already hold this.

The leakage of a row's read stacks flows through its foot, which is off in hold. A dummy driven after RWL falls lifts the floating VGND of a row just read back above ground, and the foot then cuts the summed leakage at fast_hot by 2.13 times against a grounded VGND, in the worse of the DC state and the state a read leaves. Elsewhere the cut is smaller (1.82 at typical), where the leakage is far below the read current anyway.

A floating VGND that stands high when its row is read must first be pulled down by the foot. In a whole-macro run at fast_hot we saw 294 mV on one just before its RWL rose. `make vgnd-before-read` measures VGND15 at the RWL15 edge in read_path, on the extracted column, and there it already stands at 347 mV at slow_cold and 403 mV at fast_hot, so the read margin rows are taken there. Started at 0.294 V by .ic, VGND15 rises to 530 and 601 mV before the read, the margin in the read of a 1 falls by 9.3 mV (slow_cold) and 5.5 mV (fast_hot) out of 447 and 625 mV, and the StrongARM's decision time moves by less than 0.1 ps. doc/records/vgnd_before_read.txt holds both runs.

![Hold butterflies](doc/hold_butterfly.png) ![Offsets before and after trim](doc/trim_offsets.png)

The left plot holds the hold butterflies of the 24 seeds at typical and 1.08 V, and the right one the offset of each of the 12 seeds at zero trim and after the start-up search, at every corner. `make plots` draws them, the read at slow_cold in the datasheet and the datasheet's tables with doc/make_plots.py and doc/make_datasheet_tables.py from the folder of a whole signoff run, here the CI run named above.

Crossings of the specification's ranges (slow and hot, fast at 1.08 V, passives against transistors) run outside CI with `make crossings`, and doc/crossings.rst gives their figures. With the SAE delay chain of the earlier design, the read access at slow_hot first came to 4.06 ns on the extracted column, and slow_hot became a corner of signoff/sram16x16.toml for its own row read_access_slow_hot. Those figures predate the replica, and the crossings have not been run again with it. column_trim has no SAE delay for the four crossings that are not corners of signoff/sram16x16.toml, so it fails there until read_path has run at them.

Rows that are not met, and parts that are not built yet, are listed in signoff/pending with their best figure and reason. CI prints that list.

### Model

rtl/sram16x16_model.sv is a real-number SystemVerilog model of the macro for chip simulations, with the macro's ports and VDD and VREF as reals. It runs the real start-up controller on decisions made from each column's offset, trim step and SRCH shift, and times a read from the RWL delay, RBL falling at the cell current over the bitline capacitance less the leakage, SAE once the replica bitline has fallen to the detector's switching point at its stacks' current, the SAE kicks on RBL and REF, the StrongARM's resolution time against its input and the output delay into the load on Q. A column whose code rails at 0 or 31 raises a bit of `railed` and prints a warning. doc/datasheet.rst tells how to use it.

model_compare fits its parameters at each corner from two short block decks (the control with the decoder, the replica and one row, and one extracted column with its cells and REF tile), runs the model's critical read in Icarus, and runs one read of the critical path on the transistors from a preset state. That read takes critical_read's netlist from benches/critical_read.sp, extracted column included, presets every cell and the output latches, and runs 5.5 ns instead of 36 ns. At slow_cold in the CI run it gives 2.920 ns for a falling Q and 2.966 ns for a rising Q, against 2.872 and 2.850 ns in critical_read, so the worse edge is 3.3% slower in the preset read. We have not found why the preset read is slower (presetting every VGND to 0 gave no change in an earlier design). The preset read needs a shunt of 1 TOhm on every node to find its operating point with the row wires' segments. The model gives 2.928 ns there, and its error is 1.28% against the preset read. The model's SAE comes from the replica's fit: RBLR's fall from the control deck's RWLR and DONE edges and RBLR's level when DONE crosses half the supply, against four bitlines' load and 20 stacks at the fitted cell current, then the detector's and SAE buffer's delay.

Records too long for the transistors run on the model. `make model-offsets` runs the search on 1,000 macros of 16 columns at each corner with the untrimmed spread, the steps and the noise of a signoff run, and `make model-drift` takes the codes found at 27 C to -40 and 105 C at typical. On the spread of the CI run of commit 9a9f4fa the residual stays within 4.89 mV at every corner and no code rails (doc/records/model_offsets.txt). The drift moves a trimmed offset by -3.26 to 2.40 mV, and at 105 C one column of the 16,000 ends at -6.28 mV, outside the 6 mV that the specification holds at the calibration temperature (doc/records/model_drift.txt). `make model-weak-cell` scales the cell current of the slow_cold parameters and the replica's current ratio by its inverse, so that one cell weakens while the replica keeps its current. A cell at -3 sigma gives about 0.73 of the nominal read current on the schematic, and the model, with the slow_cold parameters of the same run, then reads its 1 in 2.910 ns instead of 2.882 ns, since SAE stays where the replica puts it and only the StrongARM takes longer, while the read of a 0 stays the worse edge at 2.928 ns (doc/records/model_weak_cell.txt).

### Start-up logic

sram_calibration is checked on its own by three command benches that run at one corner. logic_bench puts the controller inside the model and runs 33 searches with random offsets per column from fixed seeds, some far enough out to rail. Resets land in the middle of searches and at random phases of CLK, every other one inside the high phase after SAE, and writes and reads are issued before READY. It checks every final code against the model's nearest code, READY within 40 cycles, and that data written after READY survives each reset and search. A code next to the nearest one is accepted only where the model's SRCH shift, which is not exactly half a step, can put it. logic_reset runs the controller alone in Icarus with RST_N low from time zero and counts every unknown or high-impedance output bit after reset. A testbench must assert RST_N with an edge, or hold it low across a falling edge of CLK, because the flops reset on those events in RTL.

logic_flow takes the controller through the kit's stock OpenROAD flow with the slow and fast Liberty corners in one session, the 100 MHz clock and a 5% derate (flow/). The routing tracks sit on the cells' grid, which cut the flow from 284 to about 100 CPU seconds. The flow's `make lvs` writes only that LVS is not supported on this platform, so the script stops after the final report and says so, and the logic has no LVS.

## Commands

| Command | What it does |
|---|---|
| `make` | Builds the netlists, benches and logic, then runs the macro bench at typical and prints its figures |
| `make test` | CI: builds everything from source, runs our own tests, runs `signoff run` on every configuration in signoff/ and prints signoff/pending |
| `make mismatch` | column_trim at 50 seeds at slow_cold and fast_hot, about 20 minutes on 8 cores, written to doc/records/column_trim_50_seeds.txt |
| `make crossings` | Each block's shortest bench at the crossing corners of crossings/sram16x16_crossings.toml, written to doc/records/crossings.txt |
| `make layout` | Draws the column into build/layout/sram_column_sense.gds |
| `make plots` | Draws the read at slow_cold, the trim offsets and the butterflies from a finished signoff run in build/signoff (needs matplotlib), the picture of the layout, and the datasheet's tables (COMMIT= names the run's commit when it is not HEAD) |
| `make trim-codes` | trim_step at codes 8 and 24 at the five corners of the trim rows, written to doc/records/trim_codes.txt |
| `make vgnd-before-read` | read_path with VGND15 measured at its RWL edge, and with VGND15 started high, written to doc/records/vgnd_before_read.txt |
| `make cycle-cost` | The short and long cycle decks at 16 and 64 rows at typical, and the CPU time a simulated cycle from each pair, written to records/cycle_cost.txt |
| `make model` | Compiles the model with the controller in Icarus |
| `make model-offsets`, `make model-drift`, `make model-weak-cell` | The model's records from a signoff run (MODEL_CI_RUN, build/signoff/sram16x16 by default), written to doc/records/model_*.txt |
| `make logic` | The three logic benches through `signoff sim` |

`make test` needs `signoff`, the project's sign-off command, on the PATH. Its last line decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. On a clean clone of commit 9a9f4fa, .ci/run took 33.4 minutes on 8 cores with six signoff runs at once, and both configurations ended SIGNOFF OPEN, with only the two kick rows open. The two `signoff run`s took 166.0 CPU minutes (user and system time of signoff and every simulator, as bash's time reports it) against the budget of 180, 160.5 of them for signoff/sram16x16.toml. The CI run of commit cf2bb3c before it ran eight at once and took 190.5 CPU minutes, with each macro run at 23 minutes where one alone took 17.6.

Other tools that the build uses are ngspice 45 with its Icarus bridge (ivlng), Icarus Verilog, KLayout with IHP's PCells, Magic and Netgen (through signoff), OpenROAD and Yosys with the stock OpenROAD flow (found through FLOW_HOME), GNU make and Python 3 with NumPy, pytest and the klayout module. The kit is found through PDK_ROOT.

## Run times

Each ngspice run takes one thread. The times below are the wall time of each run folder, from its first file to its last, in the CI run of commit 9a9f4fa, with six runs at once on 8 cores, where a run has a core to itself and the wall time stands for its CPU time. The figure moves with the load on the machine, and a run alone takes less (a macro run at typical took 17.6 CPU minutes with three to five others running). logic_flow runs on two threads.

| Bench | Time a run | Runs in CI |
|---|---|---|
| macro | 20.5 to 21.4 minutes | 3 |
| low_hold | 6.7 minutes | 1 |
| low_read | 13.7 minutes | 1 |
| critical_read | 3.4 to 4.7 minutes | 2 |
| model_compare | 1.8 to 2.0 minutes | 6 |
| column_trim | 38 to 59 seconds | 60 |
| cell_margin | about 3 seconds | 120 |
| read_path | 60 to 69 seconds | 6 |
| weak_read_16, weak_read_64 | 35 to 55 seconds | 4 |
| trim_step | about 22 seconds | 5, and 5 more under the planted fault |
| column_read (signoff/column_sense.toml) | about 105 seconds | 3 |
| bitline_leakage, sense_noise, column_64 | under 1 minute | 6 |
| logic_flow | 68 seconds | 1 |
| logic_bench, logic_reset | under a second | 2, and 1 more under the planted fault |

The macro bench holds 57 cycles: 8 for power-up, reset and calibration, one read of a word preset by .ic, 32 for the alternating writes and reads, and 16 for the second read. The 512 bits of the function rows need 32 reads and every word needs its write, so the 48 access cycles are the floor, and power-up and calibration cost about what 7 access cycles do. The whole-array decks use the KLU solver, a reltol of 1e-3, the trapezoidal rule with a largest step of 200 ps, a trtol and xtrtol of 8 (ngspice otherwise drops trtol to 1 for the whole circuit when d_cosim is present) and a shunt of 1 TOhm on every node, without which the row wires' floating segments stall the operating point. A trtol of 10 misread zeros at fast_hot. column_trim and trim_step leave out the controller's 75 output buffers of the other 15 columns, and trim_step leaves out the controller.

The benches now simulate the column's extraction with each device's fingers merged (layout/merge_fingers.py, through `extracted` in signoff/sram16x16.toml). The 176 fingers become 83 devices, each with m set to its count of fingers, and all 409 of Magic's capacitors stay. The read margins at SAE agree closely. read_path at slow_cold gives 447.35 mV and 76.13 mV with the fingers and 443.48 mV and 74.72 mV merged, in 56.1 and 55.6 s of CPU time (`signoff sim signoff/sram16x16.toml read_path --corner slow_cold --samples 0`, run while working, the fingers through a copy of the configuration without `extracted`). signoff/column_sense.toml extracts the drawn column for itself, and its drc and lvs pass as before.

We measure the cost of a simulated cycle on two whole-macro decks that differ only in their number of access cycles (`make cycle-cost`, records/make_cycle_decks.py). Both power up, reset and calibrate like the macro bench, then write and read words at typical. The short deck holds 2 access cycles and the long one 12, so the difference of their CPU times over 10 cycles leaves the power-up out. We take user and system time from bash's time around each `signoff sim records/cycle_cost.toml BENCH --corner typical --samples 0`, one bench a run, while working. ngspice's own analysis time follows the wall clock, so on a loaded machine it runs ahead of the CPU time (the 64-row long deck reported 1478 s against 1125 s of CPU time). Every run read all its bits right and calibrated in 7 cycles. These runs shared the machine with other work, which moves the CPU time of one Newton iteration by a sixth or more, so the iteration counts are the steadier comparison.

| Deck and solver settings, at typical | CPU a cycle | Newton iterations a cycle | Power-up, calibration and set-up |
|---|---|---|---|
| 16 rows, Magic's extraction with one device a finger | 27.6 s | 689 | 201 s |
| 16 rows, fingers merged, the settings above | 19.7 s, and 23.0 s under load | 666 | 145 s, and 160 s under load |
| 16 rows, fingers merged, reltol 2e-3 (not kept) | 19.5 s | 554 | 122 s |
| 64 rows, fingers merged, the settings above | 55.3 s | 666 | 461 s |

The fingers and the first merged runs shared the machine with one or two other runs. The first merged pair ran in one `signoff sim`, so its figures are analysis times, which matched the CPU time within 1% in the fingers runs at that load. We ran the merged decks again with a load of about 8 runs on 8 cores, and they took the same iterations and 17% more CPU time. Merging the fingers takes 29% off a cycle at 16 rows. Nearly all of the time goes into evaluating the devices (347 of 380 s of analysis in the long merged deck), and a Newton iteration costs 27.5 ms merged against 37.8 ms with the fingers. The macro bench on the merged column took 1206 s of CPU time at typical and 1151 s at fast_hot (`signoff sim signoff/sram16x16.toml macro --corner typical` and `--corner fast_hot`, `--samples 0`, while working). Both read 512 bits and calibrated in 7 cycles, and the supply power came to 0.453 mW at typical and 0.609 mW at fast_hot.

A reltol of 2e-3 cuts a sixth of the Newton iterations but only a few percent of the CPU time a cycle, less than the load moves it. It also loosens the bound on each step's truncation error (trtol times reltol) past that of the trtol of 10 that misread zeros at fast_hot, so the whole-array decks keep a reltol of 1e-3 until a macro run at typical and at fast_hot gives the same figures with it.

The 64-row decks build a 64 by 16 array from the same cells, row driver, column and REF tile, with four REF tiles a column, column wires four times as long and a third 2-to-4 predecoder for the upper address bits. They ran under the heavier load, where a cycle costs 2.4 times the 16-row one, for the same Newton iterations, so the devices set the cost. A 40-cycle run of the 64-word macro would come to about 460 s plus 32 cycles of 55 s, 37 CPU minutes alone, if its power-up costs what the deck's does.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | One subcircuit a block. sram_array, sram_decoder, sram16x16_core and sram16x16 are typed out by spice/make_netlists.py |
| rtl/ | The start-up controller sram_calibration.sv, the real-number model sram16x16_model.sv and their build rules |
| benches/ | ngspice decks, the command benches column_trim, trim_step, cell_margin and model_compare with the model's block decks, and the logic benches. macro.sp, low_hold.sp, low_read.sp, critical_read.sp and read_path.sp are typed out by benches/make_benches.py |
| layout/ | The column's layout script, the own rule script and the layout picture's script |
| signoff/ | The macro's configuration, the drawn column's configuration, the copy of the locked limits and the pending list |
| crossings/ | The configuration of the crossing corners, run outside CI |
| records/ | The configurations of `make trim-codes` and `make vgnd-before-read`, run outside CI |
| flow/ | The stock OpenROAD flow's configuration and SDC for the start-up logic |
| tests/ | Tests of our own measurement code, with their inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | The datasheet and its generated tables, the design review table, the design failures met so far, the crossings, and in doc/records/ the records of the make targets outside CI |
