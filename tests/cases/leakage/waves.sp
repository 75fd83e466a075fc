* Stand-in for the bitline_leakage circuit: its ammeters carry known currents and its nodes known voltages.
* Each leakage holds its DC-state value to 1 ns, a decoy of 1 uA through the read, and its after-read value from 4.5 ns.
VRBL rbl 0 {vdd}
VSELECTED rbl n_selected 0
ISELECTED n_selected 0 pwl(0 1e-9 1.5n 1e-9 1.6n {read} 2.7n {read} 2.8n 1e-9)
VONES rbl n_ones 0
IONES n_ones 0 pwl(0 {ones_dc} 1n {ones_dc} 1.1n 1u 4.4n 1u 4.5n {ones})
VZEROS rbl n_zeros 0
IZEROS n_zeros 0 pwl(0 {zeros_dc} 1n {zeros_dc} 1.1n 1u 4.4n 1u 4.5n {zeros})
VONESGROUNDED rbl n_ones_grounded 0
IONESGROUNDED n_ones_grounded 0 pwl(0 {ones_grounded_dc} 1n {ones_grounded_dc} 1.1n 1u 4.4n 1u 4.5n {ones_grounded})
VZEROSGROUNDED rbl n_zeros_grounded 0
IZEROSGROUNDED n_zeros_grounded 0 pwl(0 {zeros_grounded_dc} 1n {zeros_grounded_dc} 1.1n 1u 4.4n 1u 4.5n {zeros_grounded})
VRBLREF rbl_ref 0 {vdd-0.15}
IRBLREF rbl_ref 0 pwl(0 1e-9 1.5n 1e-9 1.6n {read_vref} 2.7n {read_vref} 2.8n 1e-9)

* RWL of the read row at its far cell rises through vdd/2 at word_line_rise, and RWL of an unselected row
* rises at 1.2 ns and falls through vdd/2 at word_line_fall
VRWL0 rwl0_far 0 pwl(0 0 {word_line_rise-50p} 0 {word_line_rise+50p} {vdd})
VRWL1 rwl1_near 0 pwl(0 0 1.2n 0 1.3n {vdd} {word_line_fall-50p} {vdd} {word_line_fall+50p} 0)
* VGND of the read row at 80 and 90 mV outside the read window, so a misplaced window shows,
* at the far cell and at the foot
VVGND0 vgnd0_far 0 pwl(0 0.08 1.5n 0.08 1.6n 0 2.1n 0 2.2n {vgnd_rise} 2.3n 0 2.6n 0 2.7n 0.09)
VVGNDFOOT vgnd0 0 pwl(0 0.08 1.5n 0.08 1.6n 0 2.1n 0 2.2n {vgnd_rise_foot} 2.3n 0 2.6n 0 2.7n 0.09)
VVGND1 vgnd1_near 0 pwl(0 {vgnd_ones_dc} 2.9n {vgnd_ones_dc} 3n {vgnd_kick} 3.2n {vgnd_kick} 4.5n {vgnd_ones})
VVGND16 vgnd16_near 0 pwl(0 {vgnd_zeros_dc} 1n {vgnd_zeros_dc} 4.5n {vgnd_zeros})
RLOAD0 vgnd0_far 0
RLOADFOOT vgnd0 0 1meg
RLOAD1 vgnd1_near 0 1meg
RLOAD16 vgnd16_near 0 1meg
RLOADRWL rwl1_near 0 1meg
RLOADRWL0 rwl0_far 0 1meg
