Crossings
=========

The figures below were made with the SAE delay chain of the earlier design, before the replica timed SAE, and the crossings have not been run again since.

The specification's corners pair slow devices with the cold end and fast devices with the hot end. Its ranges
also allow the other pairings, and the passives of the kit move apart from the transistors. We run these crossings
as corners of crossings/sram16x16_crossings.toml, which includes signoff/sram16x16.toml and adds the corners and a
row for each figure judged there. slow_hot has since become a corner of signoff/sram16x16.toml itself, for one row. CI does not read that folder. Each block's shortest bench
runs once at each crossing without mismatch, and the whole read path runs at two of them. Benches that hold
sram_column_sense simulate its extracted layout, and the rest are schematic.

========================== ======= ======= =============== ============
Corner                     Process VDD (V) Temperature (C) Passives
========================== ======= ======= =============== ============
slow_hot                   ss      1.08    105             typical
fast_cold_low              ff      1.08    -40             typical
fast_hot_low               ff      1.08    105             typical
slow_cold_fast_passives    ss      1.08    -40             bcs
fast_hot_slow_passives     ff      1.32    105             wcs
========================== ======= ======= =============== ============

``make crossings`` runs, for each BENCH below, ::

    signoff sim crossings/sram16x16_crossings.toml BENCH --corner CORNERS --samples 0

and writes the tables that signoff prints into doc/records/crossings.txt, with the command and its exit status. Every figure below comes from the run of ``make crossings`` that wrote that file, from its tables or from the per-corner files of the same run. The CPU times are those of single runs on one core from the first runs of these benches at the crossings.

Results
-------

The cell and its write driver (BENCH cell_margin, 5 to 6 s of CPU a run, all at VDD of 1.08 V):

========================== =========== =========== =============== ============== ===========
Corner                     hold (mV)   read (mV)   read-hold (mV)  write (mV)     write (ns)
========================== =========== =========== =============== ============== ===========
slow_hot                   440.9       440.9       0.000           325.7          0.403
fast_cold_low              440.5       440.5       0.000           307.5          0.243
fast_hot_low               393.6       393.6       0.001           362.0          0.257
slow_cold_fast_passives    481.4       481.4       0.000           273.6          0.383
fast_hot_slow_passives     393.6       393.6       0.001           362.0          0.257
limit                      120 or more 120 or more within 2        100 or more    1 or less
========================== =========== =========== =============== ============== ===========

The row foot and the read stacks (BENCH bitline_leakage, 46 to 55 s of CPU a run). The foot's cut is printed
here for the record and judged at fast_hot alone:

========================== ============= ============== =========== ============== ===========
Corner                     read (uA)     leakage (nA)   ratio       VGND rise (mV) foot's cut
========================== ============= ============== =========== ============== ===========
slow_hot                   21.4          0.110          194295      24.1           1.52
fast_cold_low              41.7          0.0138         3.02e6      33.8           1.47
fast_hot_low               32.0          6.83           4689        32.3           1.84
slow_cold_fast_passives    26.6          0.00043        6.20e7      24.7           1.01
fast_hot_slow_passives     52.6          6.64           7932        42.7           2.13
limit                                                   20 or more  50 or less
========================== ============= ============== =========== ============== ===========

The extracted column (BENCH column_read, 82 to 84 s of CPU a run on the schematic). The kick mismatch has no row
in this configuration, and signoff/column_sense.toml holds it to 3 mV at its three corners:

========================== ============== ============================= ==================
Corner                     reads correct  REF less RBL capacitance (%)  kick mismatch (mV)
========================== ============== ============================= ==================
slow_hot                   3              -0.16                         0.46
fast_cold_low              3              2.06                          2.04
fast_hot_low               3              1.07                          1.26
slow_cold_fast_passives    3              -0.44                         0.86
fast_hot_slow_passives     3              2.41                          2.87
limit                      3              within 5
========================== ============== ============================= ==================

The trim DAC and the search unit on the extracted column (BENCH trim_step, about 25 s of CPU a run on the schematic):

========================== ================ ================== ====================
Corner                     step 15-16 (mV)  SRCH shift (steps) trip at code 16 (mV)
========================== ================ ================== ====================
slow_hot                   4.28             0.472              0.78
fast_cold_low              4.85             0.482              3.43
fast_hot_low               5.65             0.490              3.08
slow_cold_fast_passives    3.16             0.470              0.24
fast_hot_slow_passives     7.51             0.513              5.37
limit                                       0.45 to 0.55
========================== ================ ================== ====================

Earlier runs of the crossings broke this bench twice. At fast_hot_slow_passives its first bracket assumed the trip point at code 16 within 6 mV of zero, and the bracket is now 12 mV. At fast_hot_low a resumed transient stopped with a time step too small, which a 1 TOhm shunt on every node cured (doc/failures.rst). signoff sim exits with status 1 on this bench at the crossings because it also judges the own row trim_step_typical, which holds at typical alone.

The whole read path with the extracted column (BENCH critical_read, about 5.7 minutes of CPU a run):

========================== ==================
Corner                     read access (ns)
========================== ==================
slow_hot                   3.711
fast_cold_low              2.279
limit                      4 or less
========================== ==================

What the crossings show
-----------------------

Every row holds at every crossing where its bench ran. Slow devices read slowest hot, not cold, because the SAE
delay chain of kit cells slows most there. On the schematic the access at slow_hot was 3.91 ns. With the column
extracted and its DAC units widened it became 4.06 ns, past the limit, while slow_cold gave 3.57 ns. We made the
last cell of the SAE chain the kit's short delay cell, which brought slow_hot to 3.71 ns and left the read of a 1
about 450 mV at SAE at slow_cold. slow_hot is now a corner of signoff/sram16x16.toml, and its own row
read_access_slow_hot holds the access there to 4 ns in CI.

The REF match moves most where the passives run against the transistors, because the MIM share of REF's wire
load then moves the same way as the gate share. The extracted column adds 0.3 fF more wiring to REF than to RBL,
so the match now leans positive, with 2.41% at fast_hot_slow_passives. It stays inside 5%. The kick mismatch there,
2.87 mV, is the closest figure to its limit in the column's own configuration.

The foot cuts the leakage by 2.13 times at fast_hot, where leakage sets the read ratio, and by less elsewhere (1.0
to 1.8 times at the crossings, 1.82 at typical). Away from fast_hot the state that a read leaves is the worse one.
A floating VGND climbs slowly after the read (in the DC state it sits at 349 mV at fast_cold_low and 558 mV at
slow_cold_fast_passives), but 2 ns after RWL falls it is still at 6 to 15 mV at the cold and slow crossings, close to
the grounded case. The read ratio there is 1.9e5 or more.

The first run of bitline_leakage at slow_hot and slow_cold_fast_passives showed the read row's VGND at 102 mV and
710 mV in the read window. The bench's buf_1 drove SEL and RPH into 31 row drivers, so RWL rose late and the window
caught VGND still falling. The bench now drives both through buf_8 and prints read_settle_ns, the time from the
read row's RWL edge to the window (0.58 ns at slow_hot).

signoff sim judges every row of signoff/sram16x16.toml that a bench feeds at the corner that it runs, whatever the
row's own corner list. A bitline_leakage run at a crossing therefore exits with status 1 on foot_leakage_cut,
which holds at fast_hot alone. The crossing rows are the ones to read.

All figures above come from the design as committed with this file.
