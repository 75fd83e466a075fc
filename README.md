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

Every figure below comes from the schematic with estimated wire loads, since no block is drawn yet. Unless a row says otherwise, it was made by `signoff run signoff/sram16x16.toml` in the CI run of this revision on a clean clone. Mismatch rows take 12 seeds (column) or 24 seeds (cell) at every corner. The limits are the specification's, and the locked rows live in signoff/sram16x16.limits.toml. Rows marked own are the project's.

| Row | Limit | Figure | Where |
|---|---|---|---|
| function_typical | 512 bits | 512 | typical |
| function_corners | 512 bits | 512 at each corner | typical, slow_cold, fast_hot |
| calibration_cycles | at most 40 | 7 at each corner | typical, slow_cold, fast_hot |
| supply_power | at most 1.0 mW | 0.365 mW | typical (0.281 at slow_cold, 0.490 at fast_hot) |
| read_access | at most 4.0 ns | 3.40 ns | slow_cold (2.52 ns at typical, from `signoff sim signoff/sram16x16.toml critical_read --corner typical --samples 0`) |
| offset_after_trim | within 6 mV | worst -4.79 mV | fast_hot, seed 6 |
| offset_untrimmed (reported) | none | mean 2.4 mV, sigma 6.5 mV | typical |
| trim_span | at least 40 mV | least 42.2 mV | slow_cold, seed 4 |
| trim step (budget 2.9 to 8 mV) | none | 2.91 to 8.17 mV | slow_cold to fast_hot |
| input_noise (reported, an estimate from .noise) | none | 357 uV rms | typical |
| hold_margin | at least 120 mV | worst 376 mV | fast_hot at 1.08 V |
| read_margin | at least 120 mV | worst 376 mV | fast_hot at 1.08 V |
| read_equals_hold | within 2 mV | 0.0 mV | every corner |
| read_leakage_ratio | at least 20 | 4271 | fast_hot |
| write_margin (own) | at least 100 mV | worst 186 mV | sf_cold at 1.08 V |
| write_time (own) | at most 1.0 ns | worst 0.40 ns | slow_cold at 1.08 V |
| kick_mismatch_64 (own) | at most 3 mV | worst 0.39 mV | fast_hot |
| hold_at_0v8 (stretch) | 256 bits | 256 | typical, held at 0.8 V |
| read_at_0v95 (stretch) | 256 bits | 256 | typical, calibrated, written and read at 0.95 V |

The trim step spreads from 2.91 mV at slow_cold to 8.17 mV at fast_hot, so it ends just over its 8 mV budget at fast_hot and just inside its 2.9 mV floor at slow_cold. No locked row bounds the step, but trim_span at slow_cold (42.2 mV against 40) follows it. At slow_cold the DAC units lose part of their inversion charge as the integrating nodes fall, which shrinks the step. A DAC whose capacitance does not depend on the node voltage would narrow the spread.

![Hold butterflies](doc/hold_butterfly.png) ![Offsets before and after trim](doc/trim_offsets.png)

The left plot holds the hold butterflies of the 24 seeds at typical and 1.08 V, and the right one the offset of each of the 12 seeds at code 16 and after the start-up search, at every corner. `make plots` draws both with doc/make_plots.py from the folder of a whole signoff run, here the CI run of this revision.

Rows that are not met, and parts that are not built yet, are listed in signoff/pending with their best figure and reason. CI prints that list.

## Commands

| Command | What it does |
|---|---|
| `make` | Builds the netlists, benches and logic, then runs the macro bench at typical and prints its figures |
| `make test` | CI: builds everything from source, runs our own tests, runs `signoff run` on every configuration in signoff/ and prints signoff/pending |

`make test` needs `signoff`, the project's sign-off command, on the PATH. Its last line decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. On a clean clone .ci/run took 68 minutes on 8 cores, about 4.5 CPU hours, with low_supply as the longest pole since signoff starts it last.

Other tools that the build uses are ngspice 45 with its Icarus bridge (ivlng), Icarus Verilog, GNU make and Python 3 with NumPy and pytest. The kit is found through PDK_ROOT.

## Run times

Each ngspice run takes one thread. The figures below are the analysis times that ngspice reported in the CI run of this revision.

| Bench | CPU time a run | Runs in CI |
|---|---|---|
| macro | 30 to 33 minutes | 3 |
| low_supply | 41 minutes | 1 |
| critical_read | 6.5 minutes | 1 |
| column_trim | about 2 minutes | 60 |
| cell_margin | about 10 seconds | 120 |
| bitline_leakage, sense_noise, column_64 | under 1 minute | 5 |

The macro bench holds 60 cycles: 12 for power-up, reset and calibration, 32 for the alternating writes and reads, and 16 for the second read. That is the shortest pattern that keeps every check, and it still misses the aim of 30 CPU minutes a corner by up to 3 minutes at typical and fast_hot. The whole-array decks use the KLU solver. The 42 ns critical_read transient timed out after 30 CPU minutes under `signoff sim` with the default solver, and it took under 5 minutes with KLU when we ran the deck of that run directly in ngspice. The macro and low_supply decks also use a reltol of 1e-3, which halved that transient again in the same direct runs with access times within 2%, and an xtrtol of 7, since ngspice otherwise drops trtol to 1 for the whole circuit when d_cosim is present.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | One subcircuit a block. sram_array, sram_decoder, sram16x16_core and sram16x16 are typed out by spice/make_netlists.py |
| rtl/ | The start-up controller sram_calibration.sv and its build rules |
| benches/ | ngspice decks and the two command benches. macro.sp, low_supply.sp and critical_read.sp are typed out by benches/make_benches.py |
| signoff/ | The project configuration, the copy of the locked limits and the pending list |
| tests/ | Tests of our own measurement code, with their inputs in tests/cases/ |
| doc/ | The design review table and the design failures met so far |
