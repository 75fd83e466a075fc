# sram16x16

sram16x16 is a 16-word by 16-bit SRAM hard macro on IHP SG13G2, built from sg13_lv devices only. It runs from 1.08 to 1.32 V and from -40 to 105 C on a 100 MHz clock. Each cell is a 6T core with a decoupled read stack, so reading never disturbs the stored value and the read margin equals the hold margin. The read stacks of a row sit on a shared virtual ground (VGND), which only that row's RWL-gated foot pulls low. A read is single-ended: the cell discharges its read bitline (RBL), and a StrongARM latch compares RBL with a per-column reference node (REF) sampled from the pin VREF. Every amplifier trims its own offset at power-up with a 5-bit capacitive DAC, under a small SystemVerilog controller that runs in ngspice through d_cosim.

One word is one row, so there is no column multiplexer and no cell is ever half-selected.

```
 CLK RST_N CE WE A[3:0] D[15:0]                                     VREF
   |                                                                  |
 +-v--------------------+  WPH, D   +--------------------------------+|
 | sram_control         |---------->| sram_write_driver x16  BL, BLB ||
 |  input flops, phases |           +--------------------------------+|
 |  SAE delay, cal mode |  A, RPH   | sram_array 16 x 16 sram_bitcell||
 +-+------------------+-+--+        +------------+-------------------+|
   | PRE_B SMP CAL SAE|    |                     | RBL x16            |
   |                  |  +-v-----------------+   | WWL, RWL, VGND x16 |
   |                  |  | sram_decoder      |---+                    |
   |                  |  |  sram_row_driver  |                        |
   |                  |  +-------------------+                        |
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

Every figure below comes from the schematic with estimated wire loads, since no block is drawn yet. Unless a row says otherwise, it was made by `signoff run signoff/sram16x16.toml` in the CI run of commit a090fd9 on a clean clone. Mismatch rows take 12 seeds (column) or 24 seeds (cell) at every corner. The limits are the specification's, and the locked rows live in signoff/sram16x16.limits.toml. Rows marked own are the project's, and the margin is the distance from the figure to the nearer limit.

| Row | Limit | Figure | Margin | Where |
|---|---|---|---|---|
| function_typical | 512 bits | 512 | met | typical |
| function_corners | 512 bits | 512 at each corner | met | typical, slow_cold, fast_hot |
| calibration_cycles | at most 40 | 7 at each corner | 33 cycles | typical, slow_cold, fast_hot |
| supply_power | at most 1.0 mW | 0.375 mW | 0.625 mW | typical |
| read_access | at most 4.0 ns | 3.41 ns | 0.59 ns | slow_cold |
| offset_after_trim | within 6 mV | worst 4.68 mV | 1.32 mV | fast_hot, sample 9 |
| offset_untrimmed (reported) | none | mean -0.70 mV, sigma 7.03 mV | | typical |
| trim_span | at least 40 mV | least 51.0 mV | 11.0 mV | slow_cold, sample 8 |
| input_noise (reported, an estimate from .noise) | none | 334 uV rms | | typical |
| hold_margin | at least 120 mV | worst 376 mV | 256 mV | fast_hot at 1.08 V |
| read_margin | at least 120 mV | worst 376 mV | 256 mV | fast_hot at 1.08 V |
| read_equals_hold | within 2 mV | 0.001 mV | 2.0 mV | every corner |
| read_leakage_ratio | at least 20 | 7932 | 7912 | fast_hot |
| write_margin (own) | at least 100 mV | worst 187 mV | 87 mV | sf_cold at 1.08 V |
| write_time (own) | at most 1.0 ns | worst 0.41 ns | 0.59 ns | slow_cold at 1.08 V |
| kick_mismatch_64 (own) | at most 3 mV | worst 0.36 mV | 2.64 mV | fast_hot |
| search_shift (own) | 0.45 to 0.55 steps | 0.486 to 0.490 | 0.036 steps | all five corners |
| trim_step_typical (own) | 4.8 to 8.0 mV | 6.46 mV | 1.54 mV | typical |
| input_noise_fast_hot (own, reported) | none | 430 uV rms | | fast_hot |
| foot_leakage_cut (own) | at least 2 | 2.13 | 0.13 | fast_hot |
| foot_vgnd_rise (own) | at most 50 mV | 42.7 mV | 7.3 mV | fast_hot |
| read_margin_sae_one (own) | at least 14 mV | 643 mV | 629 mV | slow_cold (742 mV at fast_hot) |
| read_margin_sae_zero (own) | at least 14 mV | 63.3 mV | 49.3 mV | slow_cold (87.3 mV at fast_hot) |
| hold_at_0v8 (stretch) | 256 bits | 256 | met | typical, held at 0.8 V |
| read_at_0v95 (stretch) | 256 bits | 256 | met | typical, calibrated, written and read at 0.95 V |

The planted fault search_unit_long, a search unit drawn 0.50u long instead of 0.40u, moves search_shift out of its limits, and signoff's faults check catches it.

### Trim window

The trim DAC moves MOS-capacitor units of 0.15u x 0.40u between the StrongARM's two integrating nodes, and SRCH adds one unit to INT_REF during the search, which is half a step. The step from code 15 to 16 without mismatch runs from 3.59 mV at slow_cold to 8.96 mV at fast_hot. The drawn column will add wiring capacitance to the integrating nodes and shrink every step, so we judged the design targets with 4 fF of estimated wiring on each node in a copy of the schematic netlist, with `signoff sim signoff/sram16x16.toml column_trim --samples 12` at slow_cold and fast_hot and sense_noise at fast_hot. There the worst of 12 seeds gave a span of 43.4 mV at slow_cold against the target of 43, and a residual of 2.46 mV at fast_hot, which with three times the noise (410 uV rms with the wiring) makes 3.68 mV against the target of 5.3. doc/failures.rst keeps the three sizings that we tried.

The search holds CAL closed all through calibration, so every decision sees RBL and REF shorted. When SMP and CAL opened on one edge, the race between them left about half a millivolt on the input that varied from seed to seed, and the search ended one code low in a few seeds. `make mismatch` runs column_trim at 50 seeds at slow_cold and fast_hot. Its record, doc/records/column_trim_50_seeds.txt, made on the schematic before the trim benches gained 2 pF of decoupling on VREF, a shunt on every node and a largest step of 0.5 ns, gives offsets after trim from -2.14 to 2.50 mV at slow_cold and from -4.86 to 4.74 mV at fast_hot, and a least span of 49.8 mV.

The leakage of a row's read stacks flows through its foot, which is off in hold. A dummy driven after RWL falls lifts the floating VGND of a row just read back above ground, and the foot then cuts the summed leakage at fast_hot by 2.13 times against a grounded VGND, in the worse of the DC state and the state a read leaves. Elsewhere the cut is smaller (1.82 at typical), where the leakage is far below the read current anyway.

![Hold butterflies](doc/hold_butterfly.png) ![Offsets before and after trim](doc/trim_offsets.png)

The left plot holds the hold butterflies of the 24 seeds at typical and 1.08 V, and the right one the offset of each of the 12 seeds at zero trim and after the start-up search, at every corner. `make plots` draws both with doc/make_plots.py from the folder of a whole signoff run, here the CI run named above.

Crossings of the specification's ranges (slow and hot, fast at 1.08 V, passives against transistors) run outside CI with `make crossings`, and doc/crossings.rst gives their figures. The closest case there is the read access at slow_hot, 3.91 ns against 4 ns.

Rows that are not met, and parts that are not built yet, are listed in signoff/pending with their best figure and reason. CI prints that list.

## Commands

| Command | What it does |
|---|---|
| `make` | Builds the netlists, benches and logic, then runs the macro bench at typical and prints its figures |
| `make test` | CI: builds everything from source, runs our own tests, runs `signoff run` on every configuration in signoff/ and prints signoff/pending |
| `make mismatch` | column_trim at 50 seeds at slow_cold and fast_hot, about 20 minutes on 8 cores, written to doc/records/column_trim_50_seeds.txt |
| `make crossings` | Each block's shortest bench at the crossing corners of crossings/sram16x16_crossings.toml, written to doc/records/crossings.txt |
| `make plots` | Draws the two plots from a finished signoff run (needs matplotlib) |

`make test` needs `signoff`, the project's sign-off command, on the PATH. Its last line decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. On a clean clone of commit a090fd9, .ci/run took 20 minutes on 8 cores, and `signoff run` took 135 CPU minutes (user and system time of signoff and every simulator, as bash's time reports it) against the budget of 220.

Other tools that the build uses are ngspice 45 with its Icarus bridge (ivlng), Icarus Verilog, GNU make and Python 3 with NumPy and pytest. The kit is found through PDK_ROOT.

## Run times

Each ngspice run takes one thread. The figures below are the analysis times that ngspice reported in the CI run of commit a090fd9, with 8 runs at once on 8 cores. In an earlier CI run of this design the macro runs took 27.0 to 27.7 minutes each, so the figure moves with the load on the machine.

| Bench | CPU time a run | Runs in CI |
|---|---|---|
| macro | 18.2 to 19.2 minutes | 3 |
| low_hold | 10.7 minutes | 1 |
| low_read | 11.4 minutes | 1 |
| critical_read | about 5 minutes | 1 |
| column_trim | about 40 seconds | 60 |
| cell_margin | about 5 seconds | 120 |
| trim_step | about 25 seconds | 5, and 5 more under the planted fault |
| read_path | about 1 minute | 2 |
| bitline_leakage, sense_noise, column_64 | under 1 minute | 6 |

The macro bench holds 56 cycles: 8 for power-up, reset and calibration, 32 for the alternating writes and reads, and 16 for the second read. That is the shortest pattern that keeps every check. The whole-array decks use the KLU solver, a reltol of 1e-3, the trapezoidal rule with a largest step of 200 ps, and a trtol and xtrtol of 8 (ngspice otherwise drops trtol to 1 for the whole circuit when d_cosim is present). A trtol of 10 misread zeros at fast_hot. column_trim and trim_step leave out the controller's 75 output buffers of the other 15 columns, and trim_step leaves out the controller.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | One subcircuit a block. sram_array, sram_decoder, sram16x16_core and sram16x16 are typed out by spice/make_netlists.py |
| rtl/ | The start-up controller sram_calibration.sv and its build rules |
| benches/ | ngspice decks and the command benches column_trim, trim_step and cell_margin. macro.sp, low_hold.sp, low_read.sp, critical_read.sp and read_path.sp are typed out by benches/make_benches.py |
| signoff/ | The project configuration, the copy of the locked limits and the pending list |
| crossings/ | The configuration of the crossing corners, run outside CI |
| tests/ | Tests of our own measurement code, with their inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | The design review table, the design failures met so far, the crossings, and in doc/records/ the records of `make mismatch` and `make crossings` |
