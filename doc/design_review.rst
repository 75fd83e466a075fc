Design review
=============

The plan was reviewed before any design work by reading and arithmetic, with no simulation. The table keeps each failing case that was found, how bad it was, what the architecture does about it, and the test or run of this project that now covers it. A second reading of the plan added the case on the REF load, marked R2 below. A second round, held on the later stages of the plan after the first cut landed, added cases 9 to 13.

.. list-table::
   :header-rows: 1
   :widths: 4 36 12 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The input pair's channel charge at SAE kicks a floating RBL by 70 to 190 mV, while a stiff shared VREF moves far less. The difference is a systematic offset beyond the trim range.
     - fails a locked row
     - Each column samples VREF onto its own REF node, loaded like RBL, so the kick is common mode. CAL joins RBL to REF in calibration.
     - column_trim (untrimmed offset and final codes), critical_read (kick_rbl_mv and kick_ref_mv)
   * - 2
     - With the span counted from code 16 and a one-step residual, a step that follows the pair's overdrive cannot meet both trim_span and offset_after_trim over the corners.
     - fails a locked row
     - Span counted from zero trim (15.5 steps). A half unit during the search (SRCH) makes it end on the nearest code. The pair is wide and near moderate inversion.
     - column_trim (trim_step_mv at every corner), rows trim_span and offset_after_trim
   * - 3
     - The first calibration decision follows a precharged idle state, so RBL at VDD is compared with VREF and the MSB is wrong.
     - fails a locked row
     - In reset the controller holds CAL_EN, and the column holds SMP and CAL closed with precharge off, so RBL and REF settle at VREF first.
     - column_trim (starts from the state a read leaves), macro
   * - 4
     - At VREF near VDD the NMOS half of a CAL transmission gate never conducts, so its PMOS charge is trimmed in but absent in reads.
     - shifts every read threshold
     - SMP and CAL are identical PMOS switches with half-size dummies, opened on the same edge. The offset is measured at the trip point after both open.
     - column_trim (the offset definition)
   * - 5
     - A controller on the macro's rising edge has no time to settle a new code before SAE, and READY races the CE flop.
     - breaks calibration or the first read
     - The controller runs on the falling edge. CE is taken only with READY high, and the first access follows READY by at least half a cycle.
     - macro (CE held high while waiting for READY, first read checked)
   * - 6
     - A whole-macro transient at five corners with faults on top comes near the CI time limit.
     - CI time-out risk
     - The whole macro runs at three corners. Trim searches keep their bisections in one ngspice process. Faults aim at short benches.
     - CI time recorded in the README
   * - 7
     - A column whose offset lies beyond the trim range ends on code 0 or 31 and READY rises anyway.
     - hides a failure
     - column_trim prints the final code. The model raises a bit of railed and prints a warning for a railed code.
     - column_trim (final_code), logic_bench (offsets far enough out to rail, checked against the model's flag)
   * - 8
     - The budgets were recomputed (access 2.8 ns, read current over leakage about 800, power about 0.3 mW).
     - budget only
     - Budgets updated.
     - critical_read, bitline_leakage, macro
   * - R2
     - A later 64-word version built from the same column would put 64 cells on RBL while a REF load drawn inside the column stays sized for 16. The kick difference then looks like offset and uses up the trim range.
     - blocks the 64-word version
     - REF is a port of sram_column_sense. The load that depends on the row count sits in its own tile, sram_ref_load, placed once per 16 rows, and the column keeps only the amplifier's fixed share.
     - column_64 and its own row kick_mismatch_64 (64 cells on RBL, four tiles on REF), column_read (the capacitance match for 16 rows)
   * - 9
     - The trim window. At a step ratio of 2.8 from slow_cold to fast_hot, a worst-seed span of 44 mV and a residual of 5 mV can't both hold, and the search ended one code from the nearest at slow_cold, because the SRCH shift was short of half a step.
     - fails a locked row
     - The search unit is one DAC unit of the same size on INT_REF, which is half a step, and SRCH moves the threshold by 0.464 to 0.513 steps at code 16 at every corner, on the extracted column in the CI run of commit fb7a4f5. Away from code 16 the shift follows the code, 0.42 to 0.44 steps at code 8 and 0.54 to 0.58 at code 24 on the extracted column (make trim-codes), which can leave a final code at most 0.58 steps from the offset. Targets with the column extracted are a worst-seed span of 43 mV and a residual of 5.3 mV, judged with 4 fF of estimated wiring on each integrating node. The untrimmed offset and the centre of the span are taken at code 16 with SRCH on, which is exactly zero trim.
     - trim_step (own row search_shift at all five corners), column_trim (rows offset_after_trim and trim_span), sense_noise at typical and fast_hot
   * - 10
     - CI time. The first cut spent about 270 CPU minutes, and the model, the logic and the faults are still to come. A machine of 2 cores would pass the 120-minute limit of a CI run.
     - breaks CI
     - The low-supply figures come from two benches, low_hold and low_read. The whole signoff run holds to 220 CPU minutes with no run over 25. The span and untrimmed bisections of column_trim are coarser than the final-code one.
     - the CPU sum and wall time of the clean-clone CI run in the README
   * - 11
     - A fault in a block that the model takes its parameters from moves the model and the transistors together, and read_access barely moves for a slip in the read path, since SAE fires from the delay chain. A DAC slip is seen only by column_trim, whose rerun is costly.
     - breaks CI (a planted fault that nothing catches)
     - Own rows on short decks without mismatch watch what the model takes: the SRCH shift, the trim step at code 15 to 16 at typical, and the read margin at SAE in a read of a 1 and of a 0. Faults aim at these rows.
     - trim_step (own rows search_shift and trim_step_typical), read_path (own rows read_margin_sae_one and read_margin_sae_zero at slow_cold and fast_hot), the fault entries search_unit_long and msb_unit_wide
   * - 12
     - A reset pulse shorter than a cycle, inside a search, could leave a stale decision for the first decision after release.
     - hides a failure (not met)
     - None. In sram_calibration the release passes two falling-edge flops, so the first decision after release comes from an SAE at code 16 a full cycle later, and a reset after READY clears READY at once and reopens the clock gate.
     - logic_bench, which releases reset at random phases, every other time inside the high phase after SAE, and in the middle of searches
   * - 13
     - The specification asks for LU.b and the wide-line spacing to be measured by a script of the project's own. The kit's LU.b passes a merged N+ area that touches the grown tie region anywhere, so an N+ strip 30 um long with a tie at one end passes with its far end 29 um away. The plan wrote no own script.
     - misses a requirement, hides a failure
     - layout/rule_check.py measures both rules on the drawn GDS as the specification words them, and runs in CI beside signoff's drc as the bench layout_rules. It also found that the kit's wide-line rules never flag two wide lines side by side, which stands on the pending list as a tool row.
     - layout_rules in signoff/column_sense.toml (own rows nplus_tie_distance and wide_space_violations), tests/test_rule_check.py, the fault entry upper_ties_dropped

One change to the architecture came after this table, from the 50-seed record of column_trim rather than from a review. The architecture opens SMP and CAL on the same edge in a calibration cycle. The two switches race, and the charge that they leave puts about -0.5 mV on RBL less REF at SAE, with a spread of 0.45 to 0.7 mV over seeds, so the search trimmed each column to that input instead of to zero and ended one code low in a few seeds. sram_control now holds CAL closed all through calibration, so every decision of the search sees RBL and REF shorted. Reads are unchanged, since CAL stays open outside calibration. This change has not been reviewed by anyone outside the design work. It is covered by column_trim and by the record of ``make mismatch``.

Third and fourth rounds
-----------------------

A third round read the landed macro's netlists, benches, records and documents without simulating, beside a clean-clone CI run, and gave cases 14 to 18. A fourth round read the plan for the replica, the row wires, the 64-word version and the CPU budget by reading and arithmetic, and gave cases 19 to 23. Cases 20 and 22 rest on the 64-word rows, which the 64-word configuration will hold.

.. list-table::
   :header-rows: 1
   :widths: 4 36 12 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - signoff's faults check rebuilt the layout in several copies at once, and the kit's PCell library writes its preprocessed modules to fixed names in the temporary folder, so one KLayout run deleted a file that another was importing.
     - breaks CI (at random)
     - Every KLayout run that draws with the kit's PCells takes a temporary folder of its own.
     - the layout rules of the Makefile, signoff's faults check in CI
   * - 15
     - The SAE delay chain is fixed for 16 rows. On a 64-row RBL the read of a 1 would fall about 200 mV by SAE, and a -3 sigma cell at slow_hot would not pass REF.
     - fails the 64-word version
     - SAE is timed by the replica bitline in sram_replica, and the delay chain is gone.
     - own rows read_margin_sae_one and _zero, weak_read_one_16 and weak_read_one_64
   * - 16
     - The read margin rows ran at slow_cold and fast_hot only, while the cell is weakest at slow_hot, and sf_cold and fs_hot never ran a read.
     - hides a failure
     - The read margin rows run at every corner of the configuration, slow_hot included.
     - read_margin_sae_one and _zero at six corners
   * - 17
     - The kick rows took the SAE kick with RBL and REF both at VREF, where it matches by construction. In a read of a 0 RBL sits 150 mV higher and takes the larger kick.
     - hides a failure
     - column_read and column_64 take the kick in the state of a read of a 0 and print its common and differential parts. The differential part misses the rows' 3 mV, which stands on the pending list, and the read margins at SAE count it.
     - kick_mismatch, kick_mismatch_64
   * - 18
     - offset_after_trim is measured in a state that neither the search nor a read has, and the read right after READY ran on no transistor bench, while half of the macro bench's writes left their cells as they were.
     - hides a failure
     - The locked row keeps its definition, and column_trim prints beside it, at every corner and seed, the precharge's turn-off kick on RBL, SMP's charge on REF and the offset in a read's state. The macro bench's first access after READY reads a word preset by .ic, and every cell starts opposite to its data. SMP's charge on REF came out below 1 mV in column_trim, far less than the 15 mV that the case estimated, since the dummy switches take most of it.
     - column_trim's printed figures, macro
   * - 19
     - A replica precharged by PRE_B would stay discharged all through calibration, so SAE would fire on the edge that opens SMP, before REF and RBL settle.
     - hides a failure
     - RBLR has a precharge gate of its own that follows RWLR_EN, and column_trim fires SAE at the delay that the replica gives at the corner.
     - own rows sae_delay_calibration (macro) and the short row on read_path that the fault replica_precharge_inverted aims at
   * - 20
     - The 64-word macro would cost about 59 CPU seconds a cycle, so its bench and the whole of CI would pass the budget.
     - breaks CI
     - The budget becomes 380 CPU minutes with no run over 40, the 64-row cost is measured on a 10-cycle deck first, and the column's merged-finger extraction is measured and kept.
     - the README's cost a cycle at 16 and 64 rows, the CPU sum of the clean-clone CI run
   * - 21
     - With k = 2 and m = 1 a -3.5 sigma cell would leave about -5 mV of margin, and a replica word line taken before the RPH buffer would lead the real RWL.
     - fails a read
     - RWLR runs through a copy of the row driver with a full row's load, the replica has m = 4 and k = 4, and the detector is at least ten times a minimum inverter. The datasheet's Replica timing budget names every term.
     - weak_read_one_16 and weak_read_one_64 at slow_cold and slow_hot, rwlr_lag
   * - 22
     - The trim step grows about 1.17 times on a 64-row column, which brings the residual bound near 6 mV at fast_hot.
     - fails a locked row
     - The trim rows run again on a column with 64 cells and four REF tiles.
     - the 64-word configuration's locked offset_after_trim and trim_span, and its own trim_step and search_shift rows
   * - 23
     - A row's VGND of minimum Metal1 would rise about 40 mV more at the far cell, and no netlist carried the row wires' resistance.
     - hides a failure
     - VGND is estimated as a 1 um Metal3 strap, and the array netlist carries each row wire's estimated resistance and capacitance in one segment a cell, with the foot and the ports at column 0.
     - foot_vgnd_rise at the far cell in bitline_leakage, read_path's read margins at the far cell
