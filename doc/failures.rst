Design failures
===============

Each entry is a failure that we met while building the macro, with its cause and the fix that is now in the design. The figures come from `signoff sim signoff/sram16x16.toml BENCH --corner CORNER` runs of the bench that each entry names, on the schematic, at the time of the fix.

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

Any XSPICE device makes ngspice drop trtol to 1 for the whole circuit, which doubled the run time of the macro and column_trim benches. Both now set xtrtol to 7, the value that the plain analog benches run with.

Singular first attempt at the operating point
---------------------------------------------

One column_trim seed at fast_hot stopped on "singular matrix" at the floating MID node of an idle cell, whose RA and RD devices are both off. ngspice then found the operating point by gmin stepping, but the bench treats any such line as a failed run. The bench now goes straight to gmin stepping, and all 12 seeds at fast_hot run.
