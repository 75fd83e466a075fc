Design failures
===============

Each entry is a failure that we met while building the macro, with its cause and the fix that is now in the design. The figures come from `signoff sim signoff/sram16x16.toml BENCH --corner CORNER` runs of the bench that each entry names, at the time of the fix. Before the entry Wiring on the integrating nodes they are on the schematic. From that entry on, a figure whose bench holds sram_column_sense is on its extracted netlist, and the others are on the schematic. The logic entries are on the RTL.

Read stack too strong
---------------------

The first cell had RA and RD of 0.5 um at minimum length and drew 117 uA at fast_hot. Sixteen such cells on one row raised VGND by 85 mV through the 16 um foot, against the 50 mV allowed. We made RA 0.25 um at minimum length, where the kit's halo gives the highest threshold and the least leakage, and RD 0.4 um by 0.5 um, whose long channel narrows the spread over corners. The cell now gives 23 uA at slow_cold and 51 uA at fast_hot, and the foot's rise is 38 mV.

Butterfly fold-back check
-------------------------

The check that a transfer curve does not fold back sorted the swept voltage before testing it, so a folded curve would have been reordered into a wrong margin without an error. The swept voltage must now rise strictly in sweep order, and anything else fails.

Truncated tables
----------------

A wrdata table cut inside its last number still parsed, so a killed run could pass as a value. A table must now end with a newline.

Operating point of the whole array
----------------------------------

The critical_read bench first held VDD constant from time zero. The operating point of 256 cells held by .ic then spent more than 14 CPU minutes in gmin stepping without converging. The supplies now ramp from zero in the first 2 ns, so the operating point is the trivial one, and the cells settle into their .ic states during the ramp.

Measures that depend on other measures
--------------------------------------

A .meas line whose at= expression names another measure (the SAE edge) fails in ngspice with "Cannot compute substitute". The kick windows are now taken in a .control section, where the SAE edge is a vector.

REF heavier than RBL
--------------------

After the cell's RA went from 0.5 um to 0.25 um, sram_ref_load still copied the old device. REF came out 14% heavier than RBL, which gave a kick mismatch of 17 mV and 12 mV of systematic offset. The tile now copies RA at 0.25 um, and its comment names it a copy of the cell's device.

REF share tracking the passives corner
---------------------------------------

With the wire share on REF made of MIM alone, REF was 4.1% heavy at slow_cold and 4.5% light at fast_hot, because MIM follows the passives corner while the RBL wire estimate does not. We split the 10 fF share into 3 fF of MIM and 7 fF of inverted NMOS gate, whose oxide moves the other way with the process. The match is now within 0.4% at all three corners of column_read.

Slow read path at slow_cold
---------------------------

With a 2 um tail and minimum-size SAE buffer, SET and RESET buffers and NOR latch, the StrongARM took 0.338 ns and the latch with its driver 0.476 ns at slow_cold, against budgets of 0.3 and 0.45 ns. A 3 um tail and larger buffers and latch bring them to 0.268 and 0.384 ns.

Trim step at slow_cold
----------------------

With DAC units of 0.3 um by 0.2 um, the step measured by bisection was 2.51 mV at slow_cold, under the 2.9 mV budget. The integrating nodes fall to about the units' threshold before the latch engages, so the units lose inversion just when they matter. Longer units (0.15 um by 0.3 um) keep more of their inversion charge and give 2.98 mV. The margin is thin, and a DAC whose capacitance does not depend on the node voltage would remove the cause.

Latched operating point in the noise bench
------------------------------------------

The first .noise deck found an operating point with the latch regenerated and the input pair in triode, which gave a meaningless 171 mV. The integrating nodes are now held at their sensing level through inductors for the operating point only.

Supply cut off in large subcircuit calls
----------------------------------------

In the whole-array benches every device inside sram16x16_core sat on a floating supply at about half of VDD. ngspice replaces a node whose name matches a parameter (here the corner's vdd) with that parameter, from the 100th node of a subcircuit call on, so VDD at node 139 of the core's call became a new node named {vdd}. The supplies now come first in the port lists of sram16x16_core and sram_calibration_cosim, and the column_trim bench names its supply node VDDA.

Two transients in one deck
--------------------------

In batch mode ngspice runs the control section before the netlist's analyses. A control section that starts its own run therefore ran the whole transient twice, and the measures of the second pass failed. The critical_read deck now starts its transient in the control section and holds no .tran line.

Wide ports in the Icarus bridge
-------------------------------

The start-up logic first had an 80-bit trim output. Through d_cosim and ivlng an 80-bit port hung the simulation, and a 96-bit port returned wrong bits. A wrapper module for the bridge now splits the codes into ports of 16, 32 and 32 bits, most significant first, and the controller itself keeps its 80-bit vector.

Bridge delays and restarts
--------------------------

d_cosim delays its outputs by 1 ns unless told otherwise, a large share of the low phase in which the codes must settle. The wrapper sets 100 ps. d_cosim also does not restart on a second transient or after a reset, so the column_trim bench first re-parsed the deck for each trial and took about 10 minutes a run. It now runs one transient and stops and resumes it in each low phase, which takes about 2 minutes and keeps the sample's mismatch without any reset.

Slow transients with XSPICE devices
-----------------------------------

Any XSPICE device makes ngspice drop trtol to 1 for the whole circuit, which doubled the run time of the macro and column_trim benches. Both then set xtrtol to 7, the value that the plain analog benches run with. The whole-macro decks now use 8, as an entry below tells.

Singular first attempt at the operating point
---------------------------------------------

One column_trim seed at fast_hot stopped on "singular matrix" at the floating MID node of an idle cell, whose RA and RD devices are both off. ngspice then found the operating point by gmin stepping, but the bench treats any such line as a failed run. The bench now goes straight to gmin stepping, and all 12 seeds at fast_hot run.

VGND kicked below ground after a read
-------------------------------------

When RWL falls, the foot's gate overlap pulls the floating VGND of the row just read 65 to 78 mV below ground, so every RA of that row sits at a positive gate-source voltage in hold. The first cut's bitline_leakage started its unselected rows from the DC state and missed this, and with every unselected VGND below ground the leakage at fast_hot was 2.6 times that from the DC state. The row driver now drives a 3 um dummy on VGND from KICK, an inverter on RWL, so the dummy fires only once RWL has fallen and the foot is off, and its channel and overlap charge lift VGND back above ground. bitline_leakage now reads every row once, takes the worse of the DC state and the state 2 ns after RWL falls, and holds all 16 cells of each unselected row on its own VGND.

A foot that saved little in hold
--------------------------------

The first cut's 16 um foot leaked about as much as its row's stacks fed VGND, so a floating VGND settled at only a few mV at fast_hot and the foot cut the leakage by 1.86 times against a grounded VGND. We tried longer feet and a stacked foot. Lengths of 0.18 to 0.5 um at about the same rise gave cuts of 1.33 down to 1.04, because the minimum-length device has the kit's highest threshold, and two 28 um feet in series gave 1.98, since both devices work as resistors at this VGND. A 14 um foot at minimum length with the KICK dummy gives a cut of 2.13 at fast_hot with 42.7 mV of VGND rise in a read of 16 ones. Away from fast_hot the cut is smaller (1.82 at typical), which matters little since the leakage there is far below the read current.

Late word lines in the leakage bench
------------------------------------

At the slow_hot crossing the leakage bench showed the read row's VGND at 102 mV in its read window, and at 710 mV with slow devices and fast passives, so the read current came out at 6.1 and 2.3 uA. One kit buffer of the smallest size drove SEL and RPH into 31 row drivers, and RWL rose late. The bench now drives both through the kit's eightfold buffer and prints read_settle_ns, the time from the read row's RWL edge to its read window.

Search shift that follows the code
----------------------------------

The search unit adds one DAC unit to INT_REF while SRCH is high. That is half of the two-unit difference of a code step, and trim_step measures 0.487 to 0.512 steps at code 16 at all five corners. The unit also adds to the common load of the two integrating nodes, so away from code 16 the shift follows the ratio of the nodes' loads, 0.39 steps at code 8 and 0.58 at code 24 at typical (from a copy of trim_step at those codes). The 12 seeds of column_trim end on codes 13 to 18, where the error stays within 0.04 steps. Moving half a unit from one node to the other would keep the common load, but a lone half device at the minimum width has another threshold and overlap share than the units, and splitting every unit in two doubles the overlap load that never switches. This stays open on the pending list.

Column benches slowed by unused controller outputs
--------------------------------------------------

column_trim ran the whole start-up controller for one column, and the 75 kit buffers that drive the other 15 columns' codes took about half of its run time. The bench now copies the controller's netlist without those buffers and fails if it does not find exactly 75. trim_step needs no search and leaves the controller out. A column_trim run now takes 35 to 40 CPU seconds, against about 2 minutes.

Step bracket too narrow for the drawn column
--------------------------------------------

trim_step and column_trim take the trim step as lying between 2.5 and 9 mV when they place their first bisection bracket. With 4 fF of estimated wiring on each integrating node the step at slow_cold fell below 2.5 mV in one sizing, and the bench failed. Both benches now share a bracket of 2 to 11 mV.

Trim window with wiring
-----------------------

The targets for the drawn column are a worst-seed span of 43 mV and a worst-seed residual of 5.3 mV, with three times the rms noise counted in the residual. We judged them with 4 fF of wiring added on each integrating node in a copy of the netlist (about 40 um of Metal1 and Metal2 at about 0.1 fF/um). With an 8u input pair and units of 0.15u x 0.38u the residual at fast_hot came to 4.02 mV plus three times 429 uV, 5.30 mV. A 10u pair with 0.41u units lowered the noise but left a span of 42.2 mV at slow_cold. A 9u pair with 0.40u units gives a span of 43.4 mV at slow_cold and a residual of 2.46 mV plus three times 410 uV, 3.68 mV, at fast_hot, with the StrongARM 3.1% slower. The residual can reach half the local step, about 3.8 mV with wiring, which would still give about 5.1 mV. The step ratio from slow_cold to fast_hot stayed at 2.5 in all three sizings, so the gain came from the noise and the step's size and not from the spread.

Fragile bisections in the trim benches
--------------------------------------

Two sizings that we did not keep broke the trim benches rather than the design. With a 12u pair at fast_hot, trim_search stopped on an inversion of 0.8 uV at its 0.1 mV resolution ("the input does not rise with the bench level"). With units of 0.42u or 0.45u, trim_step at slow_cold stopped with a time step too small at VREF, 62 ps after the bench switched the code from 16 to 15 at once. The resume is now cured (see the entry on a time step too small after a resume), while the inversion at 0.1 mV is still possible in the bisection.

Search that ends one code low
-----------------------------

The first 50-seed record of column_trim (``make mismatch``) missed offset_after_trim once in 100 runs, with -6.395 mV at fast_hot sample 32. That seed's offset at zero trim was -0.83 mV, yet the search ended on code 15, and at slow_cold the residuals leaned negative (mean -0.95 mV over 50 seeds), with sample 13 ending a whole step low. The search was right for the input that it saw. In a calibration cycle SMP and CAL opened on the same edge, and the two switches raced, so the charge that they left put about -0.5 mV on RBL less REF at SAE, with a spread of 0.45 to 0.7 mV over seeds. About 15 ps of skew between the two edges in sample 13 moved that input by 0.8 mV. The search trimmed each column to that input instead of to zero. sram_control now holds CAL closed all through calibration, so each decision sees RBL and REF shorted, and column_trim drives CAL the same way. The first cut's find that the search ended one code off at slow_cold without mismatch had the same cause, and that case now ends on code 16.

Misreads from a loose truncation tolerance
------------------------------------------

To bring the whole-macro decks under 20 CPU minutes we raised trtol and xtrtol from 7 to 10. At fast_hot the macro bench then read 444 of 512 bits, with zeros read as ones in 8 of the 32 reads, mostly reads right after a write of the same word. The same deck at 7 read those words correctly, but took more than 22 CPU minutes at fast_hot. The decks now use 8, which reads all 512 bits at fast_hot in 18.9 CPU minutes. The read of a 0 is the one with the small margin (63 to 87 mV at SAE in read_path), so a coarse time step at the SAE kick is where the solver's error shows first.

Power-up shortcuts in the whole-macro decks
-------------------------------------------

Two ways of shortening the whole-macro decks failed. The trapezoidal rule with a maximum step of 500 ps or 1 ns stopped with a time step too small at VREF during power-up, so the decks keep 200 ps. A 2 ns supply ramp with reset released at 4 ns never raised READY within 100 ns at typical, and we did not find why, so the decks keep the 5 ns ramp and the release at 12 ns.

Trim step bracket at a crossing
-------------------------------

trim_step's first bisection assumed the trip point at code 16 within 6 mV of zero input. Code 16 sits half a step above zero trim, and at the crossing of fast devices with slow passives its trip point lay beyond 5.4 mV, so the bench failed there. The bracket is now 12 mV each side, which the bisection still resolves to 0.1 mV in its nine steps.

Time step too small after a resume
----------------------------------

column_trim and trim_step stop their one transient in the low phase before each trial, alter the code, SRCH and the bench step, and resume. Now and then a resumed transient stopped with a time step too small about 70 ps later, with nothing switching in the circuit, and where ngspice named a node it was VREF. It ended fast_hot sample 38 of the second 50-seed record, trim_step at the fast_hot_low crossing, sf_cold sample 11 in one CI run and fast_hot sample 6 in the next. We first passed each altered level through a 100 ps RC into its kit buffer, which cured sample 38, and then added a 1 TOhm shunt from every node to ground, which cured the next two but not fast_hot sample 6. In the bench VREF came through 1 kOhm with nothing on it but switch junctions, while the macro decouples it with 2 pF of MIM. The benches now carry the same 2 pF on VREF, and fast_hot samples 1 to 6 and trim_step at fast_hot_low run clean. The next CI run still stalled in 2 of 60 column_trim runs (sf_cold sample 8, fs_hot sample 9). The stall repeats on a rerun of the same sample, so we could try settings on it. With the transient's largest step cut from 1 ns to 0.5 ns, both samples and fast_hot samples 1 to 6 run clean, at about the same CPU time, and sf_cold sample 7 moved by 0.004 mV. We have not found why the longer step stalls, and we kept the earlier RC, shunt and decoupling, since we did not have the runs to show each one is no longer needed. The RC and the shunt stay, since the shunt leaks only 1 pA, about 0.2 uV on RBL over a trial. The step at typical moved from 6.40 to 6.47 mV with the decoupling.

Wiring on the integrating nodes
-------------------------------

We sized the DAC units at 0.15u x 0.40u for about 4 fF of wiring on each integrating node, an estimate made before the column was drawn. The first drawn cut put 11.2 fF on INT_RBL and 11.5 fF on INT_REF, about 4 fF of it coupling to the DAC's own drive lines, which lie beside its gates. trim_step on the extracted column gave a step of 2.45 mV at slow_cold, against 3.59 mV on the schematic, so 15.5 steps reach only about 38 mV. We widened the units to 0.27u at the same length. On the extracted column the step is now 3.09 mV at slow_cold and 7.44 mV at fast_hot, and column_trim at 12 seeds gives a span of 46.9 mV or more at slow_cold and residuals within 3.6 mV at fast_hot.

Unmirrored wiring in the drawn StrongARM
----------------------------------------

In the first drawn cut INT_REF coupled 0.705 fF to OUT_REF, while INT_RBL coupled 0.217 fF to OUT_RBL, and REF coupled 0.33 fF to SMP_OFF against 0.26 fF to SMP_ON. The trip point at code 16 moved from 2.5 mV on the schematic to 18.7 mV at typical and 25.6 mV at fast_hot, past the 12 mV bracket of trim_step, which failed. column_read's estimate at the start of regeneration stayed near zero (0.75 mV), so the offset arose while the latch regenerated. We redrew the latch as a mirror about the pair's axis. The two OUT wires share one track and cross on Metal3 at two heights, the INT wires swap at the axis, and the SMP and CAL gate lines now pass RBL and REF at equal distances. The largest mirrored difference left is 0.04 fF, on the INT nodes, and the trip point at code 16 is 2.64 mV at typical and 3.18 mV at fast_hot.

Read access at slow_hot
-----------------------

With the column extracted and its DAC units widened, critical_read at the slow_hot crossing gave 4.06 ns against 4 ns, while slow_cold gave 3.57 ns. The SAE delay chain of three long kit delay cells slows most with slow devices at the hot end, where it alone took 3.25 ns from the clock. We made its last cell the kit's short delay cell. The access is now 3.71 ns at slow_hot, and 3.32 ns at slow_cold in the CI run of commit 98d06e2. The read of a 1 keeps 447 mV at SAE at slow_cold. slow_hot became a corner of signoff/sram16x16.toml with its own row.

Noise bench stalled on the extracted column
-------------------------------------------

In the first CI run with the extracted column, sense_noise at fast_hot stopped 40 fs into its transient with a time step too small at the node between a 1 TOhm hold resistor and its 1 H inductor, which had no capacitance of its own. Each such node now carries 1 fF, which the inductor keeps away from the integrating node, and the bench gives 357 uV at fast_hot and the same 272 uV at typical as before.

Reset pulses that never met a stale decision
--------------------------------------------

The first logic_bench crossed a rising edge with every reset pulse, so each released search began with a fresh SAE, and a controller whose release synchroniser we had removed still gave no failure. Every other pulse now lies within one high phase after SAE, and the same broken controller then gives 215 failures. A one-stage synchroniser still passes, since in RTL it behaves like two stages and the first decision still judges code 16. Only metastability, which Icarus does not model, tells them apart.

Clustered offsets in the logic bench
------------------------------------

The logic bench first drew each column's offset with $random modulo a range, and the far offsets, which must rail a code, kept landing in columns 10 to 15. Column 10 railed in 9 of 33 searches and column 0 never did. The offsets now come from $dist_uniform, and 26 of 528 codes rail, spread over the columns.

Flow time of the start-up logic
-------------------------------

On the platform's own routing tracks the stock flow took 284 CPU seconds for the controller, 60 of them in pin access during global routing. With the tracks on the cells' grid (0.48 um across, 0.42 um up on Metal1 to Metal5) and a layer adjustment of 0.3 it takes 80 to 100 CPU seconds with the same slack.

Time constant of the StrongARM from a raised VREF
-------------------------------------------------

model_compare first took the StrongARM's time constant from two reads of a 0, the second with VREF raised by 40 mV to shrink the input. At slow_cold the second read resolved faster (0.487 ns against 0.497 ns), because the higher common mode sped the latch up more than the smaller input slowed it, and the fit gave a negative time constant. The column deck now pulls RBL down with a bench current pulse at an unchanged VREF. A pulse of 4 uA for 0.3 ns still gave no slowdown, and 12 uA for 0.3 ns gives 42.8 ps at slow_cold.

Block decks of the model out of step with the macro
---------------------------------------------------

The column deck first fired SAE 0.69 ns after RWL, against 0.87 ns in the macro, and the control deck fired SAE 33 ps early, because it left out the 47 fF of extracted SAE wiring of 16 columns. The column deck now times SAE from RPH by the gap that the control deck measures, and the control deck carries the wiring.

Preset read of the critical path
--------------------------------

The transistor read of model_compare starts from .ic presets of every cell and output latch. With a reltol of 1e-3 it moved SAE from 2.492 to 2.553 ns and the access by about 2.5%, so it keeps the 1e-4 of the sign-off header. A .nodeset lost the latch states and source stepping took 216 to 221 s, so the deck uses .ic with noopiter, which takes the read from 149 to 118 CPU seconds. At slow_cold the preset read still gives a rising Q 0.10 ns later than critical_read does. Presetting every VGND to 0 did not change it, and we have not found the cause.

CPU time with the model and the logic
-------------------------------------

With model_compare at six corners, the logic benches, the flow and two more faults, the first clean-clone CI run of the finished set took 219.9 CPU minutes in its two signoff runs, against 220. low_hold wrote every word at VDD before its hold, and critical_read ran 6 ns past its last access. low_hold now starts its cells with the data by .ic, as critical_read does, since the macro bench covers the writes, and critical_read ends at 36 ns. Every figure stayed the same, and the next run took 202.5 CPU minutes.

Layout builds that deleted each other's files
---------------------------------------------

A clean-clone CI run failed at random in signoff's faults check, which rebuilds the layout in several fault copies at once. The kit's PCell library writes its preprocessed modules to fixed names in the temporary folder, so one KLayout process deleted a module that another was importing (`FileNotFoundError` on a file named after the varicap PCell, and then a failed fault build). Six builds at once sharing /tmp failed 5 times in 30, and with a temporary folder each none of 30 failed. The layout rule of the Makefile now gives every KLayout run that draws with the PCells a folder of its own through TMPDIR.

Kick that is not common mode in a read of a 0
---------------------------------------------

The kick rows first took the SAE kick with RBL and REF both at VREF, where it matches by construction (about 1 mV). Taken in the state of a read of a 0, with RBL at its precharge level and REF 150 mV lower, the input device on RBL sits further into inversion, takes more channel charge when the tail turns on, and kicks its node harder. On the extracted column the differential part is 38.7 mV at fast_hot and 58.4 mV at slow_cold on 16 rows, and 30.5 mV at slow_cold on 64 rows, against the own rows' 3 mV. The part scales with RBL less REF and vanishes at the trip point, so it costs the read margin rather than the offset, and read_margin_sae_zero counts it. We tried three fixes on the column (column_read and column_64 through `signoff sim`, read_path, trim_step and column_trim where they bear). A cross-coupled capacitor from each input to the other side's integrating node cancels the kick at one corner only, since the value that cancels it moves from 5.53 fF at slow_cold to 6.44 fF at fast_hot. With 4 fF between RBL and REF added it held 2.95 mV with ideal capacitors, but 5.9 to 7.9 mV once the capacitors follow the kit's MIM corners, and it cut the span at slow_cold to 41.8 mV. Halving the input pair cut the differential part by a third and pushed the trim step past its budget. About 28 fF of MIM on each input cut it by 40% and took 400 mV from the read of a 1 at slow_cold. Meeting 3 mV needs about a twentieth of today's differential charge, out of reach of this input stage, so kick_mismatch and kick_mismatch_64 stand on the pending list with their best figures.

Operating point lost to the row wires' segments
-----------------------------------------------

Once the array carried each row wire as 16 segments of 5.5 or 0.88 ohm, the transient's operating point of the whole-array decks failed. critical_read at slow_cold went through dynamic and true gmin stepping and source stepping, all failed, and ngspice fell back to a transient operating point, 14 minutes into the run. model_compare's preset read stopped on a time step too small after 9 CPU minutes. A plain .op of the same deck converged at once, and so did the transient with the old lumped array, so the cells' .ic on a chain of floating low-ohm segments was the trouble. A shunt of 1 TOhm from every node to ground (`.option rshunt=1e12`) lets both find their operating point at once. It draws 1.3 pA at 1.32 V from a node, against 6.6 nA of leakage on an RBL at fast_hot.

Replica word line ahead of the real one
---------------------------------------

RWLR must never rise before the far cell's RWL, or the replica starts its fall early and SAE fires before a real RBL has moved as far. With RWLR_EN through a buf_2, read_path at the far cell found RWLR 7.1 ps ahead at fast_hot, 5.9 ps at sf_cold and 2.4 ps at typical. A buf_1 put it 34 to 124 ps behind, which cost about 0.12 ns of access at slow_cold (3.023 ns against the 2.9 ns target). A gate load on the buf_2 or a buf_4 with a copy of RPH's fan-out added a delay that followed the corner, 3 to 10 ps at fast_hot against 29 to 30 ps at slow_cold. A poly resistor after the buf_2 adds the flattest delay, 9.5 ps at fast_hot and 15 ps at slow_cold, and RWLR now trails by 5.2 to 24.3 ps over the six corners. We then made the replica k = 5, which brings SAE 29 ps sooner at slow_cold for 23 mV less margin in the read of a 1, and critical_read gives 2.876 ns at slow_cold and 2.993 ns at slow_hot. Figures from read_path and critical_read runs of `signoff sim` and of their generated decks while we worked.

A clean-clone CI run over its budget, with a stale name in the logic bench
---------------------------------------------------------------------------

The first clean-clone CI run with the replica (commit cf2bb3c) failed twice over. logic_bench did not compile, since it read the model's SAE time as a variable after the model had made it a function of the replica, and so the planted fault last_trial_early could catch nothing. The two signoff runs also took 190.5 CPU minutes against 180, with the three macro runs at 23 minutes each where one alone took 17.6. logic_bench now calls the function. cell_margin's write deck took steps of 10 ps through 11.5 ns, where the write is quiet most of the time; steps of up to 100 ps halve it and move write_time by under 1 ps. column_64 gained the same and its kicks moved by 0.1 mV. The same change in column_read moved its quick trim step estimate by 3%, and in model_compare's column deck the leakage fit by 10%, so those two keep their steps. CI now runs six signoff runs at once instead of eight, since eight runs at once on eight cores cost each run about a quarter more CPU time.
