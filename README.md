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

Every figure below is from the schematic with estimated wire loads (no block is drawn yet), run by `signoff sim signoff/sram16x16.toml BENCH --corner CORNER --samples 0 -j 1` unless the row says otherwise. The limits are the specification's, and the locked rows live in signoff/sram16x16.limits.toml.

RESULTS_TABLE

Rows that are not met, and parts that are not built yet, are listed in signoff/pending with their best figure and reason. CI prints that list.

## Commands

| Command | What it does |
|---|---|
| `make` | Builds the netlists, benches and logic, then runs the macro bench at typical and prints its figures |
| `make test` | CI: builds everything from source, runs our own tests, runs `signoff run` on every configuration in signoff/ and prints signoff/pending |

`make test` needs `signoff`, the project's sign-off command, on the PATH. Its last line decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. CI_TIME_LINE

Other tools that the build uses are ngspice 45 with its Icarus bridge (ivlng), Icarus Verilog, GNU make and Python 3 with NumPy and pytest. The kit is found through PDK_ROOT.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | One subcircuit a block. sram_array, sram_decoder, sram16x16_core and sram16x16 are typed out by spice/make_netlists.py |
| rtl/ | The start-up controller sram_calibration.sv and its build rules |
| benches/ | ngspice decks and the two command benches. macro.sp, low_supply.sp and critical_read.sp are typed out by benches/make_benches.py |
| signoff/ | The project configuration, the copy of the locked limits and the pending list |
| tests/ | Tests of our own measurement code, with their inputs in tests/cases/ |
| doc/ | The design review table and the design failures met so far |
