sram16x16 datasheet
===================

sram16x16 is a 16-word by 16-bit SRAM hard macro on IHP SG13G2, built from sg13_lv devices only. It runs from 1.08 to 1.32 V and from -40 to 105 C on a 100 MHz clock. Each cell is a 6T core with a decoupled read stack, so a read never disturbs the stored value. A read is single-ended: the cell discharges its read bitline (RBL), and a StrongARM latch compares RBL with a per-column reference node (REF) sampled from the pin VREF. Each of the 16 sense amplifiers trims its own offset at power-up with a 5-bit capacitive DAC, under a small start-up controller. One word is one row, so there is no column multiplexer and every access moves all 16 bits.

.. code-block:: text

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
                                       | sram_calibration          |--> READY
                                       |  TRIM[79:0], CAL_EN       |
                                       +---------------------------+

Pins
----

Every logic pin swings from VSS to VDD. The benches drive the inputs through kit buffers with 100 ps edges and load every Q and READY with 20 fF.

.. list-table::
   :header-rows: 1
   :widths: 12 10 16 62

   * - Pin
     - Direction
     - Level
     - Function
   * - CLK
     - input
     - logic
     - Clock, 100 MHz. The access flops take their inputs on the rising edge. The start-up controller works on the falling edge.
   * - RST_N
     - input
     - logic, active low
     - Reset of the start-up controller. It clears READY at once, and its release starts the offset search. It does not reach the array.
   * - CE
     - input
     - logic
     - Chip enable, taken on the rising edge. It is ignored while READY is low.
   * - WE
     - input
     - logic
     - High for a write and low for a read, taken with CE.
   * - A[3:0]
     - input
     - logic
     - Word address, taken on the rising edge.
   * - D[15:0]
     - input
     - logic
     - Write data, taken on the rising edge of a write.
   * - Q[15:0]
     - output
     - logic
     - Read data. It is valid read_access after the rising edge of a read, and holds its value until the next read.
   * - READY
     - output
     - logic
     - High once the offset search has ended. Low in reset and during the search.
   * - VREF
     - input
     - analog, VDD less 0.15 V
     - Sense reference, sampled onto each column's REF node before every read. It is decoupled inside by 2 pF of kit MIM. Every bench drives it from VDD less 0.15 V through 1 kOhm.
   * - VDD
     - supply
     - 1.08 to 1.32 V
     - Supply of the whole macro, including the start-up controller.
   * - VSS
     - ground
     - 0 V
     - Ground.

Operation
---------

Every access starts on the rising edge of CLK and is self-timed from it. The flops take CE, WE, A and D on that edge, so the inputs must be stable around it. The benches change them half a cycle before the edge. A macro cycle is either a read, a write or idle (CE low), and the macro holds its state through idle cycles.

Read
~~~~

On a read the decoder raises the read word line (RWL) of the addressed row. Every cell of the row that stores a 1 discharges its RBL through its read stack, while a cell that stores a 0 leaves RBL at its precharge level. At the same time a replica word line (RWLR) starts a dummy row of 16 read stacks on the replica bitline RBLR, which carries four bitlines' load and so falls four times as fast as an RBL under one cell. When RBLR crosses the detector's trip, DONE fires SAE, and the 16 StrongARM latches each compare their RBL with their REF. The column's set-reset latch drives Q. RWL then falls, RBL and RBLR are precharged again and REF is sampled from VREF in the low phase of the clock, ready for the next edge. Since SAE waits for the replica's cells, the time to SAE follows the cell's read current over corners, and the signal at SAE stays about the same. The section Replica timing budget below gives the terms.

Q is valid within read_access of the rising edge at slow_cold, and within read_access_slow_hot at slow devices, 1.08 V and 105 C. The figure is taken on the critical read bench: the far row and the far column with every other cell present, all 16 cells of the read row storing 1, so that the row's foot carries 16 read currents, and Q toggling both ways. It is the slower of a falling and a rising Q, where Q crosses half the supply into 20 fF.

.. figure:: read_waves.png
   :alt: CLK, RWL, DONE, SAE, RBLR, RBL, REF and Q of column 15 in two reads at slow_cold

   Two reads of column 15 at slow_cold. Row 14 holds a 0, so RBL15 stays above REF15 and Q15 falls. Row 15 holds a 1, so RBL15 discharges and Q15 rises. Both inputs drop when SAE fires, from the kick of the input pair's channel charge. The kick is common mode only where RBL and REF stand at the same level. In the read of a 0 RBL stands higher and takes the larger kick, and the difference, which grows with RBL less REF, eats part of that read's margin. RBLR falls as RWLR rises, DONE follows at the detector's trip, and SAE follows DONE. Drawn by doc/make_plots.py from the waveform file that critical_read wrote at slow_cold in the clean-clone CI run of commit 9a9f4fa.

Write
~~~~~

On a write the decoder raises the write word line (WWL) of the addressed row, and the 16 write drivers pull BL or BLB of each column low according to D. The sense amplifiers fire on reads and calibration cycles only, so Q keeps the value of the last read through a write. write_time gives the time from the write phase to the cell's flip. The macro bench writes each word and reads it back on the next cycle, so a read right after a write of the same word returns the new data.

Power-up and calibration
~~~~~~~~~~~~~~~~~~~~~~~~

Hold RST_N low while VDD and VREF come up, and across at least one falling edge of CLK. The benches keep CLK running through power-up. In reset the controller holds every column at code 16 (zero trim lies between codes 15 and 16) and keeps the columns in calibration mode, where RBL and REF are shorted to each other and sit at VREF.

The release of RST_N passes two falling-edge flops. The controller then decides one trim bit on each falling edge, the most significant first, in all 16 columns at once. Each decision compares RBL with REF while the two are shorted, so it sees the column's offset alone, and the search ends on the code nearest to zero offset. READY rises after the seventh falling edge of CLK from the release, and the first access may be taken on the next rising edge. calibration_cycles is the count of cycles from the release to READY in the whole-macro bench. After READY the controller stops its own clock, so the codes stay static and the controller draws leakage only.

CE is gated by READY before its flop. A read or a write requested before READY is dropped, not delayed. Q is not valid from reset until the first read after READY, since the sense amplifiers fire on every calibration cycle.

A column whose offset lies beyond the trim span ends at code 0 or 31, and READY rises anyway. The macro has no pin that flags such a column, but the model does (see below). The table of trim figures gives the final codes that the seeds of the CI run reached.

Reset
~~~~~

Asserting RST_N again clears READY at once, so CE is ignored, and the release repeats the search. RST_N does not reach the array, so the cells keep their data, but a write that the reset cuts may be lost. No bench resets the macro a second time.

Electrical figures
------------------

The tables below are made by doc/make_datasheet_tables.py from the folders of a whole signoff run. Each names the commit of its run. A cell holds the figure that the row judges at that corner, which is the worst over the row's seeds where it has them. A cell is empty where the row does not run at that corner, and reads not run where the run has no figure for it. The view says which netlist a figure comes from: extracted where the bench holds the drawn sram_column_sense (its extraction with capacitance only, the other blocks schematic with estimated wire loads), schematic where it does not, model for the model's own figure, and layout for the figures measured on the drawn GDS. The logic rows come from the controller's RTL in Icarus and from its routed layout in the stock OpenROAD flow.

The Limit column holds the specification's limits, and those of the rows marked own, which the project adds to watch the design. A row marked reported has no limit. A run whose verdict is OPEN failed only rows that stand on the list of open items at the end of this datasheet.

.. include:: datasheet_figures.rst

Supply power
~~~~~~~~~~~~

supply_power is the average current of VDD at typical, times VDD, over 16 writes and 16 reads that alternate at 100 MHz, after calibration. The kit buffers that drive the clock and the inputs in the bench draw from a supply of their own, so the figure is the macro's, including the charge into the 20 fF loads on Q. Idle and leakage power have not been measured.

Trim and offset
~~~~~~~~~~~~~~~

The offset of a column is V(RBL) less V(REF) at the latch's trip point, just before SAE, so any charge that the switches leave unmatched is part of it. The untrimmed offset is taken at code 16 with the search's half step on, which is exactly zero trim. The span is the smaller of the two ranges from zero trim to codes 0 and 31, and the step is the threshold change from code 15 to code 16 without mismatch. The step follows the input pair's overdrive, so it is smallest at slow_cold and largest at fast_hot. The search is designed to end on the nearest code, so the offset after trim stays within half a step and the noise. The trim table gives the spread over seeds at every corner, and the plot shows each seed.

.. figure:: trim_offsets.png
   :alt: offset of each seed at zero trim and after the search, five corners

   Offset of each of the 12 seeds at zero trim and after the start-up search, with the specification's limits of 6 mV, from column_trim in the clean-clone CI run of commit 9a9f4fa.

Margins
~~~~~~~

The cell's hold and read static noise margins are equal by construction, since the storage nodes drive only the gate of the read stack, and read_equals_hold shows it seed by seed. The butterflies below are the 24 seeds at typical and 1.08 V. The read margin at SAE is the least difference between RBL and REF from the SAE edge until the StrongARM has resolved, in each direction, at the far cell of the row wires on one column without mismatch, at all six corners. The design minimum of 14 mV covers the limit of the trimmed offset, three times the noise budget of 1 mV rms, and 5 mV for the latch to resolve in time. The read of a 1 must also keep the loss to a weak cell, a fast replica and a low detector trip, so its minimum is 130 mV, as the section Replica timing budget derives.

.. figure:: hold_butterfly.png
   :alt: hold butterflies of 24 seeds at typical and 1.08 V

   Hold butterflies of the 24 seeds at typical and 1.08 V, from cell_margin in the clean-clone CI run of commit 9a9f4fa.

Noise
~~~~~

input_noise and input_noise_fast_hot are estimates from ngspice's .noise, not measurements. ngspice has no periodic noise analysis and its devices are silent in a transient, so we take the StrongARM's input-referred noise density with SAE high and the input pair in saturation, as while it integrates, and integrate it over the noise bandwidth of an integrator whose integration time comes from a short transient.

Layout
------

Only sram_column_sense is drawn. The cell measures 10.00 by 39.35 um (393.5 um\ :sup:`2`), at the column pitch, as ``make layout`` draws it into build/layout/sram_column_sense.gds at commit fb7a4f5. The input pair is a common-centroid quad, the StrongARM and its input wires are mirrored about the pair's axis, and RBL and REF enter at the top as a matched pair. The cells, the decoder, the control, the write drivers and the REF load are not drawn, so the macro has no area figure yet.

.. figure:: sram_column_sense_layout.png
   :alt: layout of sram_column_sense

   sram_column_sense as drawn, by layout/plot_layout.py.

Using the model in a chip simulation
------------------------------------

rtl/sram16x16_model.sv holds sram16x16_model, a real-number SystemVerilog model of the macro with the top level's ports, where VDD and VREF are ``real`` inputs. It instantiates the start-up controller of rtl/sram_calibration.sv unchanged, so the two files are compiled together:

.. code-block:: sh

    iverilog -g2012 -o build/chip.vvp rtl/sram16x16_model.sv rtl/sram_calibration.sv chip_tb.sv
    vvp build/chip.vvp +sram16x16_params=sram16x16_slow_cold.txt

The model is connected like the macro, with the supply and the reference given as real values. VREF must be VDD less 0.15 V, as for the macro:

.. code-block:: systemverilog

    real vdd = 1.08;

    sram16x16_model memory (
      .CLK(clk), .RST_N(rst_n), .CE(ce), .WE(we), .A(address), .D(data_in),
      .Q(data_out), .READY(ready), .VDD(vdd), .VREF(vdd - 0.15)
    );

The model's parameters are the cell current, the bitline capacitance, the leakage, the REF kick, the trim step, the shift of the search's half step, the delays to RWL and RWLR, the replica's load, stacks, current ratio and switching point, the detector's delay, the StrongARM's time constant and the output delay and load. Each has a typical default in the model's file. At time zero the model reads the file named by the plusarg ``+sram16x16_params=FILE``, with one ``name value`` line per parameter, and an unknown name or a line that does not parse stops the simulation with $fatal. model_compare fits the parameters at each corner from two block decks, and a signoff run leaves the fitted file of each corner as spec/model_compare/CORNER/model_parameters.txt in its folder. That file holds no trim step or search shift, so add ``trim_step_mv`` and ``search_shift_steps`` from the figures of trim_step at the same corner of the run (spec/trim_step/CORNER/command.log gives them as step_15_16_mv and search_shift_steps). Without them the model keeps typical's.

Each column's untrimmed offset is ``real offset_mv [0:15]`` in mV, 0 by default, and the model's file says which sign is which. A testbench may set it hierarchically before it releases RST_N, for example ``memory.offset_mv[3] = 12.5;``. The search then runs in the real controller, whose codes are ``memory.controller.trim``. ``memory.nearest_code(column)`` returns the code with the smallest trimmed residual for that column's offset, and ``memory.residual_mv(column, code)`` the residual at a code, so a bench can check that the search ended on the nearest code.

``memory.railed`` has one bit per column, which goes high when the column's final code is 0 or 31, and the model prints a line starting with ``sram16x16_model: warning:`` that names the column. A railed column means that its offset lies beyond the trim span, so its reads can't be trusted. A chip simulation should fail on that line.

The model follows the circuit's equations: the RWL delay, RBL falling at the cell current over the bitline capacitance, SAE once RBLR has fallen to the detector's switching point at its stacks' current over its load and the detector's delay has passed, the leakage of the unselected cells, the kick on REF, each column's offset and trim step, the search, the StrongARM's resolution time against its input, and the latch and output delay into the load. As on the macro, CE is ignored until READY. Q follows the sense amplifiers in every calibration cycle, as the macro's does, and holds its last value after READY until the next read. It does not cover the supply current, the cells' margins, retention at low supply, setup and hold on the inputs or noise, so it gives no power figure, no hold or write failure and no timing violation.

model_access_error compares the model's read access with one read of the critical path on the transistors, started from a preset state of critical_read's netlist with the extracted column. The last table of the electrical figures gives both at each corner.

In the CI run of commit 9a9f4fa at slow_cold, the preset read on the transistors with the extracted column gives 2.920 ns for a falling Q and 2.966 ns for a rising Q, where critical_read, which runs three full cycles, gives 2.872 and 2.850 ns. The preset read is about 3% slow, and we have not found why.

The model also runs the records that are too long for the transistors, and these figures are the model's. Over 1,000 macros of 16 columns at each corner, with the untrimmed spread, steps and noise of the clean-clone CI run of commit 9a9f4fa, the residual after the search stays within 4.89 mV and no code rails. A column calibrated at 27 C and typical drifts by -3.26 to 2.40 mV at -40 and 105 C, and at 105 C one column of the 16,000 ends at -6.28 mV. The drift assumes that the mismatch part of the offset is fixed in mV while the code's correction follows the step, which grows from 5.20 mV at -40 C to 6.03 mV at 105 C. A cell at -3 sigma, with about 0.73 of the nominal read current, reads its 1 in 2.910 ns at slow_cold instead of 2.882 ns, since the replica keeps SAE where it was, and the read of a 0 stays the slower edge at 2.928 ns. doc/records/ holds the three records with the commands that made them.

What is not done
----------------

The sign-off list of open items (signoff/pending) holds these:

* The 64-word version, built from the same column with a 6-bit decoder and four REF tiles a column, is not built. column_64 checks only its kick mismatch.
* The SAE kick in the state of a read of a 0 has a differential part of 39 to 58 mV on 16 rows and 22 to 31 mV on 64 rows, against the own kick rows' 3 mV. Three attempts at a common-mode kick failed (doc/failures.rst). The read margin rows count what it costs.
* The kit's rule deck misses two wide lines side by side and passes an N+ area that touches a tie's region anywhere. layout/rule_check.py measures both rules on the drawn column instead.
* signoff labels every figure of signoff/sram16x16.toml as schematic, also those of benches that simulate the extracted column. The view column above follows the benches instead.

Only sram_column_sense is drawn, so the macro has no area, no LEF and no Liberty view. The start-up logic has no LVS, since the stock flow has none on this platform. Some figures that a chip team may expect have not been measured at all: setup and hold times of the inputs, input capacitance, idle and leakage power, and operation with a clock other than 100 MHz.

Replica timing budget
---------------------

SAE is timed by a replica bitline. sram_replica holds a dummy row of 20 read stacks that all read a 1 into RBLR, through a copy of the row driver whose foot, with a quarter more beside it, carries them at a row foot's current density, so the replica's VGND rises as that of a row of 16 ones does and RWLR carries at least a real row's load. RBLR carries four columns' share of a read bitline (m = 4): four copies of RBL's part of the column and four sram_ref_load tiles per 16 rows beside the replica. RBLR therefore falls k = 5 times as fast as RBL under one cell. A detector of 1.43 um2 turns the fall into DONE, and SAE is CK and MODE and DONE through the SAE buffer. RWLR fires in read and calibration cycles, and RBLR has a precharge gate of its own, so it is restored in every low phase also while PRE_B stays high through calibration.

When DONE rises a real RBL has fallen (VDD - Vtrip)/k, about 120 mV at 1.08 V, and it keeps falling while DONE passes the gate and the SAE buffer. Both parts follow the cell's current, so a weak cell loses margin in proportion. The budget takes each term as a bench stand-in and measures the read of a 1 with all of them at once.

The spreads come from replica_spread over the 24 seeds that cell_margin uses, on the schematic of the cell and the replica (signoff sim run while working):

+-------------------------------------------+---------------+---------------+
| Term                                      | slow_cold     | slow_hot      |
+===========================================+===============+===============+
| cell read current, mean                   | 28.5 uA       | 22.7 uA       |
+-------------------------------------------+---------------+---------------+
| cell read current, sigma                  | 6.1%          | 4.8%          |
+-------------------------------------------+---------------+---------------+
| cell at -3.5 sigma, of nominal            | 0.786         | 0.831         |
+-------------------------------------------+---------------+---------------+
| stand-in: RD of 0.25u, of nominal         | 0.764         | 0.746         |
+-------------------------------------------+---------------+---------------+
| replica current, mean                     | 511 uA        | 414 uA        |
+-------------------------------------------+---------------+---------------+
| replica current, sigma                    | 1.06%         | 0.82%         |
+-------------------------------------------+---------------+---------------+
| stand-in: one more stack of RD 0.19u      | 3.57%         | 3.41%         |
+-------------------------------------------+---------------+---------------+
| detector trip, mean                       | 485 mV        | 502 mV        |
+-------------------------------------------+---------------+---------------+
| detector trip, sigma                      | 2.5 mV        | 2.9 mV        |
+-------------------------------------------+---------------+---------------+
| 3 sigma of trip over RBLR's swing         | 1.24%         | 1.53%         |
+-------------------------------------------+---------------+---------------+
| stand-in: a stack of RD 0.19u by 1.5u     | 1.87%         | 1.57%         |
+-------------------------------------------+---------------+---------------+

Each stand-in is at least its term at both corners, from replica_spread without mismatch. A trip 3 sigma high fires DONE when RBLR has fallen that much less, which at the replica's near-constant current is the same as a current higher by the shift over RBLR's swing to the trip, so the trip's stand-in is a current too. The trimmed residual of 6 mV, three times the 1 mV rms noise budget and 5 mV for the StrongARM to resolve give the 14 mV that the read must keep. The SAE kick and the leakage of the other cells are in the simulation. The read of a 1, REF less RBL, least from SAE until the StrongARM has resolved, at the far cell of the row wires, with the extracted column (read_path and weak_read_16, signoff sim run while working):

+----------------------------------------+---------------+---------------+
| Read of a 1                            | slow_cold     | slow_hot      |
+========================================+===============+===============+
| nominal cell and replica, 16 rows      | 315.8 mV      | 247.5 mV      |
+----------------------------------------+---------------+---------------+
| all stand-ins, 16 rows                 | 207.2 mV      | 149.0 mV      |
+----------------------------------------+---------------+---------------+
| loss to the stand-ins                  | 108.6 mV      | 98.5 mV       |
+----------------------------------------+---------------+---------------+
| all stand-ins, 64 rows                 | 63.5 mV       | 32.6 mV       |
+----------------------------------------+---------------+---------------+
| required                               | 14 mV         | 14 mV         |
+----------------------------------------+---------------+---------------+

The design minimum of read_margin_sae_one, taken without mismatch, is therefore 14 mV plus the larger loss, 123 mV, rounded up to 130 mV. read_margin_sae_zero keeps 14 mV, since a fast replica fires SAE earlier and the read of a 0 only gains from that.

We chose k = 5 because most of the real RBL's fall by SAE comes after DONE, while the detector, the gate and the SAE buffer switch (about 0.36 ns at slow_cold), and that part follows the cell current as the replica's part does. Against k = 4 it fires SAE 29 ps sooner at slow_cold and costs 23 mV of the read of a 1, which the 64-row weak read can spare. m = 4 makes the dummy row at least a full row of stacks on a real foot, and its 20 stacks cut the replica's spread to a sixth of a cell's. The SAE gate stays an and3_1 into a buf_8: a nand3_1 into an inv_8 was 0.1 ns slower, and a buf_16 slower too, at slow_cold.

RWLR must never lead a real RWL, and each picosecond that it trails adds to the access. RPH drives 16 row drivers through a buf_4, while RWLR_EN drives one row driver and its wire, so no kit buffer matches RPH at every corner: a buf_2 led by up to 7.1 ps at fast_hot and a buf_1 trailed by 124 ps at slow_cold. A poly resistor between a buf_2 and RWLR_EN's wire adds a delay that hardly follows the devices' corner, and RWLR trails at every corner.

Timing of the replica in read_path at the far cell, from the rising edge of CLK, and the least margins of both reads, with the extracted column (signoff sim run while working):

+----------------------------------+-------------+-------------+-------------+-------------+-------------+-------------+
| Figure                           | typical     | slow_cold   | fast_hot    | sf_cold     | fs_hot      | slow_hot    |
+==================================+=============+=============+=============+=============+=============+=============+
| CLK to RWLR at the far stack     | 0.935 ns    | 1.370 ns    | 0.737 ns    | 1.122 ns    | 1.212 ns    | 1.461 ns    |
+----------------------------------+-------------+-------------+-------------+-------------+-------------+-------------+
| RWLR after RWL at the far cell   | 12.6 ps     | 24.3 ps     | 5.2 ps      | 12.7 ps     | 15.2 ps     | 20.6 ps     |
+----------------------------------+-------------+-------------+-------------+-------------+-------------+-------------+
| CLK to DONE, read                | 1.149 ns    | 1.693 ns    | 0.907 ns    | 1.387 ns    | 1.493 ns    | 1.816 ns    |
+----------------------------------+-------------+-------------+-------------+-------------+-------------+-------------+
| CLK to SAE, read                 | 1.378 ns    | 2.055 ns    | 1.078 ns    | 1.680 ns    | 1.790 ns    | 2.179 ns    |
+----------------------------------+-------------+-------------+-------------+-------------+-------------+-------------+
| CLK to SAE, calibration          | 1.363 ns    | 2.030 ns    | 1.063 ns    | 1.659 ns    | 1.769 ns    | 2.154 ns    |
+----------------------------------+-------------+-------------+-------------+-------------+-------------+-------------+
| RBLR's fall, 90% to 60% of VDD   | 5.64 V/ns   | 3.64 V/ns   | 7.09 V/ns   | 4.15 V/ns   | 3.92 V/ns   | 3.01 V/ns   |
+----------------------------------+-------------+-------------+-------------+-------------+-------------+-------------+
| read of a 1, least margin        | 327.0 mV    | 315.8 mV    | 316.8 mV    | 275.5 mV    | 284.7 mV    | 247.5 mV    |
+----------------------------------+-------------+-------------+-------------+-------------+-------------+-------------+
| read of a 0, least margin        | 88.5 mV     | 75.8 mV     | 97.8 mV     | 79.7 mV     | 94.6 mV     | 90.6 mV     |
+----------------------------------+-------------+-------------+-------------+-------------+-------------+-------------+

critical_read gives a read access of 2.872 ns at slow_cold and 2.991 ns at slow_hot in the clean-clone CI run of commit 9a9f4fa, against 3.32 ns at slow_cold with the delay chain. The datasheet's tables above give the replica's timing and the margins at every corner from the same run, and the model table gives the access of the preset read at every corner.
