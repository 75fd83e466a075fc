Design review
=============

The plan was reviewed before any design work by reading and arithmetic, with no simulation. The table keeps each failing case that was found, how bad it was, what the architecture does about it, and the test or run of this project that now covers it. A second reading of the plan added the case on the REF load, marked R2 below.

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
     - column_trim prints the final code. The model will flag a railed code.
     - column_trim (final_code); the model is not built yet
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
