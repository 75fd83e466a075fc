bitline_leakage: read current against the leakage of 15 unselected cells
VDD vdd 0 {vdd}

* One read of every row. The leakage is taken in the DC state before it (0.3 to 0.8 ns)
* and 2 ns after RWL falls (5 to 6 ns), earlier than the next read could sense. VGND then
* climbs from the kick to its DC level, or past it for a while, so the worse of the two
* windows bounds the leakage through the hold.
* SEL and RPH each drive 31 row drivers. Behind a buf_1 the read row's VGND was still
* falling in the read window at slow_hot.
VSELIN sel_in 0 pwl(0 0 0.9n 0 1n {vdd})
XBSEL sel sel_in vdd 0 sg13g2_buf_8
VRPHIN rph_in 0 pwl(0 0 1n 0 1.1n {vdd} 2.6n {vdd} 2.7n 0)
XBRPH rph rph_in vdd 0 sg13g2_buf_8
VWPHIN wph_in 0 pwl(0 0)
XBWPH wph wph_in vdd 0 sg13g2_buf_1
VDIN d_in 0 pwl(0 {vdd})
XBD d d_in vdd 0 sg13g2_buf_1

* row 0 is read. Rows 1 to 15 hold the measured cells that store 1, rows 16 to 30 those that store 0
XROW0 sel wph rph wwl0 rwl0 vgnd0 vdd 0 sram_row_driver
XROW1 sel wph rph wwl1 rwl1 vgnd1 vdd 0 sram_row_driver
XROW2 sel wph rph wwl2 rwl2 vgnd2 vdd 0 sram_row_driver
XROW3 sel wph rph wwl3 rwl3 vgnd3 vdd 0 sram_row_driver
XROW4 sel wph rph wwl4 rwl4 vgnd4 vdd 0 sram_row_driver
XROW5 sel wph rph wwl5 rwl5 vgnd5 vdd 0 sram_row_driver
XROW6 sel wph rph wwl6 rwl6 vgnd6 vdd 0 sram_row_driver
XROW7 sel wph rph wwl7 rwl7 vgnd7 vdd 0 sram_row_driver
XROW8 sel wph rph wwl8 rwl8 vgnd8 vdd 0 sram_row_driver
XROW9 sel wph rph wwl9 rwl9 vgnd9 vdd 0 sram_row_driver
XROW10 sel wph rph wwl10 rwl10 vgnd10 vdd 0 sram_row_driver
XROW11 sel wph rph wwl11 rwl11 vgnd11 vdd 0 sram_row_driver
XROW12 sel wph rph wwl12 rwl12 vgnd12 vdd 0 sram_row_driver
XROW13 sel wph rph wwl13 rwl13 vgnd13 vdd 0 sram_row_driver
XROW14 sel wph rph wwl14 rwl14 vgnd14 vdd 0 sram_row_driver
XROW15 sel wph rph wwl15 rwl15 vgnd15 vdd 0 sram_row_driver
XROW16 sel wph rph wwl16 rwl16 vgnd16 vdd 0 sram_row_driver
XROW17 sel wph rph wwl17 rwl17 vgnd17 vdd 0 sram_row_driver
XROW18 sel wph rph wwl18 rwl18 vgnd18 vdd 0 sram_row_driver
XROW19 sel wph rph wwl19 rwl19 vgnd19 vdd 0 sram_row_driver
XROW20 sel wph rph wwl20 rwl20 vgnd20 vdd 0 sram_row_driver
XROW21 sel wph rph wwl21 rwl21 vgnd21 vdd 0 sram_row_driver
XROW22 sel wph rph wwl22 rwl22 vgnd22 vdd 0 sram_row_driver
XROW23 sel wph rph wwl23 rwl23 vgnd23 vdd 0 sram_row_driver
XROW24 sel wph rph wwl24 rwl24 vgnd24 vdd 0 sram_row_driver
XROW25 sel wph rph wwl25 rwl25 vgnd25 vdd 0 sram_row_driver
XROW26 sel wph rph wwl26 rwl26 vgnd26 vdd 0 sram_row_driver
XROW27 sel wph rph wwl27 rwl27 vgnd27 vdd 0 sram_row_driver
XROW28 sel wph rph wwl28 rwl28 vgnd28 vdd 0 sram_row_driver
XROW29 sel wph rph wwl29 rwl29 vgnd29 vdd 0 sram_row_driver
XROW30 sel wph rph wwl30 rwl30 vgnd30 vdd 0 sram_row_driver

* Row wires as sram_array carries them, one segment a cell pitch from the row driver to
* column 15, the far end. The read cell sits there, where VGND rises most. The resistances are ROW_WIRE_OHMS
* and the capacitances the row wires' WIRE_FF over 16 in spice/make_netlists.py.
.param word_line_ohms=5.5 vgnd_ohms=0.88 word_line_ff=2 vgnd_ff=2.5
.subckt row_wire NEAR T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 ohms=1 ff=1
R0 NEAR T0 {ohms}
C0 T0 0 {ff*1e-15}
R1 T0 T1 {ohms}
C1 T1 0 {ff*1e-15}
R2 T1 T2 {ohms}
C2 T2 0 {ff*1e-15}
R3 T2 T3 {ohms}
C3 T3 0 {ff*1e-15}
R4 T3 T4 {ohms}
C4 T4 0 {ff*1e-15}
R5 T4 T5 {ohms}
C5 T5 0 {ff*1e-15}
R6 T5 T6 {ohms}
C6 T6 0 {ff*1e-15}
R7 T6 T7 {ohms}
C7 T7 0 {ff*1e-15}
R8 T7 T8 {ohms}
C8 T8 0 {ff*1e-15}
R9 T8 T9 {ohms}
C9 T9 0 {ff*1e-15}
R10 T9 T10 {ohms}
C10 T10 0 {ff*1e-15}
R11 T10 T11 {ohms}
C11 T11 0 {ff*1e-15}
R12 T11 T12 {ohms}
C12 T12 0 {ff*1e-15}
R13 T12 T13 {ohms}
C13 T13 0 {ff*1e-15}
R14 T13 T14 {ohms}
C14 T14 0 {ff*1e-15}
R15 T14 T15 {ohms}
C15 T15 0 {ff*1e-15}
.ends row_wire

* Columns 0 to 14 of the read row store 1 on RBLs held at VDD, the largest VGND rise.
.subckt read_row WWL RWL VGND WWL_FAR RWL_FAR VGND_FAR RBL VDD VSS
XWWL WWL W0 W1 W2 W3 W4 W5 W6 W7 W8 W9 W10 W11 W12 W13 W14 WWL_FAR row_wire ohms={word_line_ohms} ff={word_line_ff}
XRWL RWL R0 R1 R2 R3 R4 R5 R6 R7 R8 R9 R10 R11 R12 R13 R14 RWL_FAR row_wire ohms={word_line_ohms} ff={word_line_ff}
XVGND VGND G0 G1 G2 G3 G4 G5 G6 G7 G8 G9 G10 G11 G12 G13 G14 VGND_FAR row_wire ohms={vgnd_ohms} ff={vgnd_ff}
XC0 W0 R0 VDD VDD RBL G0 VDD VSS sram_bitcell
XC1 W1 R1 VDD VDD RBL G1 VDD VSS sram_bitcell
XC2 W2 R2 VDD VDD RBL G2 VDD VSS sram_bitcell
XC3 W3 R3 VDD VDD RBL G3 VDD VSS sram_bitcell
XC4 W4 R4 VDD VDD RBL G4 VDD VSS sram_bitcell
XC5 W5 R5 VDD VDD RBL G5 VDD VSS sram_bitcell
XC6 W6 R6 VDD VDD RBL G6 VDD VSS sram_bitcell
XC7 W7 R7 VDD VDD RBL G7 VDD VSS sram_bitcell
XC8 W8 R8 VDD VDD RBL G8 VDD VSS sram_bitcell
XC9 W9 R9 VDD VDD RBL G9 VDD VSS sram_bitcell
XC10 W10 R10 VDD VDD RBL G10 VDD VSS sram_bitcell
XC11 W11 R11 VDD VDD RBL G11 VDD VSS sram_bitcell
XC12 W12 R12 VDD VDD RBL G12 VDD VSS sram_bitcell
XC13 W13 R13 VDD VDD RBL G13 VDD VSS sram_bitcell
XC14 W14 R14 VDD VDD RBL G14 VDD VSS sram_bitcell
.ic v(xc0.q)={vdd} v(xc0.qb)=0 v(xc1.q)={vdd} v(xc1.qb)=0 v(xc2.q)={vdd} v(xc2.qb)=0 v(xc3.q)={vdd} v(xc3.qb)=0 v(xc4.q)={vdd} v(xc4.qb)=0
.ic v(xc5.q)={vdd} v(xc5.qb)=0 v(xc6.q)={vdd} v(xc6.qb)=0 v(xc7.q)={vdd} v(xc7.qb)=0 v(xc8.q)={vdd} v(xc8.qb)=0 v(xc9.q)={vdd} v(xc9.qb)=0
.ic v(xc10.q)={vdd} v(xc10.qb)=0 v(xc11.q)={vdd} v(xc11.qb)=0 v(xc12.q)={vdd} v(xc12.qb)=0 v(xc13.q)={vdd} v(xc13.qb)=0 v(xc14.q)={vdd} v(xc14.qb)=0
.ends read_row

* Columns 1 to 15 of an unselected row store 0, on precharged RBLs. Storing 1, their
* RA devices would feed the row's VGND from RBL and float it higher, so 0 is the worst data.
* The measured cell taps column 0, beside the row driver, where RWL's fall kicks VGND
* hardest. Its 15 cells storing 1 leaked 5.46 nA after the read there against 5.41 nA at
* column 15, and 6.64 nA in the DC state at both (bitline_leakage at fast_hot, signoff sim
* run while working).
.subckt unselected_row WWL RWL VGND WWL_NEAR RWL_NEAR VGND_NEAR RBL VDD VSS
XWWL WWL WWL_NEAR W1 W2 W3 W4 W5 W6 W7 W8 W9 W10 W11 W12 W13 W14 W15 row_wire ohms={word_line_ohms} ff={word_line_ff}
XRWL RWL RWL_NEAR R1 R2 R3 R4 R5 R6 R7 R8 R9 R10 R11 R12 R13 R14 R15 row_wire ohms={word_line_ohms} ff={word_line_ff}
XVGND VGND VGND_NEAR G1 G2 G3 G4 G5 G6 G7 G8 G9 G10 G11 G12 G13 G14 G15 row_wire ohms={vgnd_ohms} ff={vgnd_ff}
XC1 W1 R1 VDD VDD RBL G1 VDD VSS sram_bitcell
XC2 W2 R2 VDD VDD RBL G2 VDD VSS sram_bitcell
XC3 W3 R3 VDD VDD RBL G3 VDD VSS sram_bitcell
XC4 W4 R4 VDD VDD RBL G4 VDD VSS sram_bitcell
XC5 W5 R5 VDD VDD RBL G5 VDD VSS sram_bitcell
XC6 W6 R6 VDD VDD RBL G6 VDD VSS sram_bitcell
XC7 W7 R7 VDD VDD RBL G7 VDD VSS sram_bitcell
XC8 W8 R8 VDD VDD RBL G8 VDD VSS sram_bitcell
XC9 W9 R9 VDD VDD RBL G9 VDD VSS sram_bitcell
XC10 W10 R10 VDD VDD RBL G10 VDD VSS sram_bitcell
XC11 W11 R11 VDD VDD RBL G11 VDD VSS sram_bitcell
XC12 W12 R12 VDD VDD RBL G12 VDD VSS sram_bitcell
XC13 W13 R13 VDD VDD RBL G13 VDD VSS sram_bitcell
XC14 W14 R14 VDD VDD RBL G14 VDD VSS sram_bitcell
XC15 W15 R15 VDD VDD RBL G15 VDD VSS sram_bitcell
.ic v(xc1.q)=0 v(xc1.qb)={vdd} v(xc2.q)=0 v(xc2.qb)={vdd} v(xc3.q)=0 v(xc3.qb)={vdd} v(xc4.q)=0 v(xc4.qb)={vdd} v(xc5.q)=0 v(xc5.qb)={vdd}
.ic v(xc6.q)=0 v(xc6.qb)={vdd} v(xc7.q)=0 v(xc7.qb)={vdd} v(xc8.q)=0 v(xc8.qb)={vdd} v(xc9.q)=0 v(xc9.qb)={vdd} v(xc10.q)=0 v(xc10.qb)={vdd}
.ic v(xc11.q)=0 v(xc11.qb)={vdd} v(xc12.q)=0 v(xc12.qb)={vdd} v(xc13.q)=0 v(xc13.qb)={vdd} v(xc14.q)=0 v(xc14.qb)={vdd} v(xc15.q)=0 v(xc15.qb)={vdd}
.ends unselected_row

XREADROW wwl0 rwl0 vgnd0 wwl0_far rwl0_far vgnd0_far rbl_other vdd 0 read_row
XREST1 wwl1 rwl1 vgnd1 wwl1_near rwl1_near vgnd1_near rbl_other vdd 0 unselected_row
XREST2 wwl2 rwl2 vgnd2 wwl2_near rwl2_near vgnd2_near rbl_other vdd 0 unselected_row
XREST3 wwl3 rwl3 vgnd3 wwl3_near rwl3_near vgnd3_near rbl_other vdd 0 unselected_row
XREST4 wwl4 rwl4 vgnd4 wwl4_near rwl4_near vgnd4_near rbl_other vdd 0 unselected_row
XREST5 wwl5 rwl5 vgnd5 wwl5_near rwl5_near vgnd5_near rbl_other vdd 0 unselected_row
XREST6 wwl6 rwl6 vgnd6 wwl6_near rwl6_near vgnd6_near rbl_other vdd 0 unselected_row
XREST7 wwl7 rwl7 vgnd7 wwl7_near rwl7_near vgnd7_near rbl_other vdd 0 unselected_row
XREST8 wwl8 rwl8 vgnd8 wwl8_near rwl8_near vgnd8_near rbl_other vdd 0 unselected_row
XREST9 wwl9 rwl9 vgnd9 wwl9_near rwl9_near vgnd9_near rbl_other vdd 0 unselected_row
XREST10 wwl10 rwl10 vgnd10 wwl10_near rwl10_near vgnd10_near rbl_other vdd 0 unselected_row
XREST11 wwl11 rwl11 vgnd11 wwl11_near rwl11_near vgnd11_near rbl_other vdd 0 unselected_row
XREST12 wwl12 rwl12 vgnd12 wwl12_near rwl12_near vgnd12_near rbl_other vdd 0 unselected_row
XREST13 wwl13 rwl13 vgnd13 wwl13_near rwl13_near vgnd13_near rbl_other vdd 0 unselected_row
XREST14 wwl14 rwl14 vgnd14 wwl14_near rwl14_near vgnd14_near rbl_other vdd 0 unselected_row
XREST15 wwl15 rwl15 vgnd15 wwl15_near rwl15_near vgnd15_near rbl_other vdd 0 unselected_row
XREST16 wwl16 rwl16 vgnd16 wwl16_near rwl16_near vgnd16_near rbl_other vdd 0 unselected_row
XREST17 wwl17 rwl17 vgnd17 wwl17_near rwl17_near vgnd17_near rbl_other vdd 0 unselected_row
XREST18 wwl18 rwl18 vgnd18 wwl18_near rwl18_near vgnd18_near rbl_other vdd 0 unselected_row
XREST19 wwl19 rwl19 vgnd19 wwl19_near rwl19_near vgnd19_near rbl_other vdd 0 unselected_row
XREST20 wwl20 rwl20 vgnd20 wwl20_near rwl20_near vgnd20_near rbl_other vdd 0 unselected_row
XREST21 wwl21 rwl21 vgnd21 wwl21_near rwl21_near vgnd21_near rbl_other vdd 0 unselected_row
XREST22 wwl22 rwl22 vgnd22 wwl22_near rwl22_near vgnd22_near rbl_other vdd 0 unselected_row
XREST23 wwl23 rwl23 vgnd23 wwl23_near rwl23_near vgnd23_near rbl_other vdd 0 unselected_row
XREST24 wwl24 rwl24 vgnd24 wwl24_near rwl24_near vgnd24_near rbl_other vdd 0 unselected_row
XREST25 wwl25 rwl25 vgnd25 wwl25_near rwl25_near vgnd25_near rbl_other vdd 0 unselected_row
XREST26 wwl26 rwl26 vgnd26 wwl26_near rwl26_near vgnd26_near rbl_other vdd 0 unselected_row
XREST27 wwl27 rwl27 vgnd27 wwl27_near rwl27_near vgnd27_near rbl_other vdd 0 unselected_row
XREST28 wwl28 rwl28 vgnd28 wwl28_near rwl28_near vgnd28_near rbl_other vdd 0 unselected_row
XREST29 wwl29 rwl29 vgnd29 wwl29_near rwl29_near vgnd29_near rbl_other vdd 0 unselected_row
XREST30 wwl30 rwl30 vgnd30 wwl30_near rwl30_near vgnd30_near rbl_other vdd 0 unselected_row

* measured column, BL and BLB held high by its write driver
XWRITE d wph bl blb vdd 0 sram_write_driver
CBL bl 0 10f
CBLB blb 0 10f

* RBL held at its precharge level, each group of cells behind its own ammeter
VRBL rbl 0 {vdd}
CRBL rbl 0 10f
VSELECTED rbl rbl_selected 0
VONES rbl rbl_ones 0
VZEROS rbl rbl_zeros 0
VONESGROUNDED rbl rbl_ones_grounded 0
VZEROSGROUNDED rbl rbl_zeros_grounded 0

* the read cell stores 1 and discharges RBL
XC0_0 wwl0_far rwl0_far bl blb rbl_selected vgnd0_far vdd 0 sram_bitcell
* unselected cells storing 1, RD on and RA alone holding off RBL
XC1_0 wwl1_near rwl1_near bl blb rbl_ones vgnd1_near vdd 0 sram_bitcell
XC2_0 wwl2_near rwl2_near bl blb rbl_ones vgnd2_near vdd 0 sram_bitcell
XC3_0 wwl3_near rwl3_near bl blb rbl_ones vgnd3_near vdd 0 sram_bitcell
XC4_0 wwl4_near rwl4_near bl blb rbl_ones vgnd4_near vdd 0 sram_bitcell
XC5_0 wwl5_near rwl5_near bl blb rbl_ones vgnd5_near vdd 0 sram_bitcell
XC6_0 wwl6_near rwl6_near bl blb rbl_ones vgnd6_near vdd 0 sram_bitcell
XC7_0 wwl7_near rwl7_near bl blb rbl_ones vgnd7_near vdd 0 sram_bitcell
XC8_0 wwl8_near rwl8_near bl blb rbl_ones vgnd8_near vdd 0 sram_bitcell
XC9_0 wwl9_near rwl9_near bl blb rbl_ones vgnd9_near vdd 0 sram_bitcell
XC10_0 wwl10_near rwl10_near bl blb rbl_ones vgnd10_near vdd 0 sram_bitcell
XC11_0 wwl11_near rwl11_near bl blb rbl_ones vgnd11_near vdd 0 sram_bitcell
XC12_0 wwl12_near rwl12_near bl blb rbl_ones vgnd12_near vdd 0 sram_bitcell
XC13_0 wwl13_near rwl13_near bl blb rbl_ones vgnd13_near vdd 0 sram_bitcell
XC14_0 wwl14_near rwl14_near bl blb rbl_ones vgnd14_near vdd 0 sram_bitcell
XC15_0 wwl15_near rwl15_near bl blb rbl_ones vgnd15_near vdd 0 sram_bitcell
* unselected cells storing 0, RA and RD both off
XC16_0 wwl16_near rwl16_near bl blb rbl_zeros vgnd16_near vdd 0 sram_bitcell
XC17_0 wwl17_near rwl17_near bl blb rbl_zeros vgnd17_near vdd 0 sram_bitcell
XC18_0 wwl18_near rwl18_near bl blb rbl_zeros vgnd18_near vdd 0 sram_bitcell
XC19_0 wwl19_near rwl19_near bl blb rbl_zeros vgnd19_near vdd 0 sram_bitcell
XC20_0 wwl20_near rwl20_near bl blb rbl_zeros vgnd20_near vdd 0 sram_bitcell
XC21_0 wwl21_near rwl21_near bl blb rbl_zeros vgnd21_near vdd 0 sram_bitcell
XC22_0 wwl22_near rwl22_near bl blb rbl_zeros vgnd22_near vdd 0 sram_bitcell
XC23_0 wwl23_near rwl23_near bl blb rbl_zeros vgnd23_near vdd 0 sram_bitcell
XC24_0 wwl24_near rwl24_near bl blb rbl_zeros vgnd24_near vdd 0 sram_bitcell
XC25_0 wwl25_near rwl25_near bl blb rbl_zeros vgnd25_near vdd 0 sram_bitcell
XC26_0 wwl26_near rwl26_near bl blb rbl_zeros vgnd26_near vdd 0 sram_bitcell
XC27_0 wwl27_near rwl27_near bl blb rbl_zeros vgnd27_near vdd 0 sram_bitcell
XC28_0 wwl28_near rwl28_near bl blb rbl_zeros vgnd28_near vdd 0 sram_bitcell
XC29_0 wwl29_near rwl29_near bl blb rbl_zeros vgnd29_near vdd 0 sram_bitcell
XC30_0 wwl30_near rwl30_near bl blb rbl_zeros vgnd30_near vdd 0 sram_bitcell

* the same cells on the same word lines with VGND grounded, for the foot's cut
XG1 wwl1_near rwl1_near bl blb rbl_ones_grounded 0 vdd 0 sram_bitcell
XG2 wwl2_near rwl2_near bl blb rbl_ones_grounded 0 vdd 0 sram_bitcell
XG3 wwl3_near rwl3_near bl blb rbl_ones_grounded 0 vdd 0 sram_bitcell
XG4 wwl4_near rwl4_near bl blb rbl_ones_grounded 0 vdd 0 sram_bitcell
XG5 wwl5_near rwl5_near bl blb rbl_ones_grounded 0 vdd 0 sram_bitcell
XG6 wwl6_near rwl6_near bl blb rbl_ones_grounded 0 vdd 0 sram_bitcell
XG7 wwl7_near rwl7_near bl blb rbl_ones_grounded 0 vdd 0 sram_bitcell
XG8 wwl8_near rwl8_near bl blb rbl_ones_grounded 0 vdd 0 sram_bitcell
XG9 wwl9_near rwl9_near bl blb rbl_ones_grounded 0 vdd 0 sram_bitcell
XG10 wwl10_near rwl10_near bl blb rbl_ones_grounded 0 vdd 0 sram_bitcell
XG11 wwl11_near rwl11_near bl blb rbl_ones_grounded 0 vdd 0 sram_bitcell
XG12 wwl12_near rwl12_near bl blb rbl_ones_grounded 0 vdd 0 sram_bitcell
XG13 wwl13_near rwl13_near bl blb rbl_ones_grounded 0 vdd 0 sram_bitcell
XG14 wwl14_near rwl14_near bl blb rbl_ones_grounded 0 vdd 0 sram_bitcell
XG15 wwl15_near rwl15_near bl blb rbl_ones_grounded 0 vdd 0 sram_bitcell
XG16 wwl16_near rwl16_near bl blb rbl_zeros_grounded 0 vdd 0 sram_bitcell
XG17 wwl17_near rwl17_near bl blb rbl_zeros_grounded 0 vdd 0 sram_bitcell
XG18 wwl18_near rwl18_near bl blb rbl_zeros_grounded 0 vdd 0 sram_bitcell
XG19 wwl19_near rwl19_near bl blb rbl_zeros_grounded 0 vdd 0 sram_bitcell
XG20 wwl20_near rwl20_near bl blb rbl_zeros_grounded 0 vdd 0 sram_bitcell
XG21 wwl21_near rwl21_near bl blb rbl_zeros_grounded 0 vdd 0 sram_bitcell
XG22 wwl22_near rwl22_near bl blb rbl_zeros_grounded 0 vdd 0 sram_bitcell
XG23 wwl23_near rwl23_near bl blb rbl_zeros_grounded 0 vdd 0 sram_bitcell
XG24 wwl24_near rwl24_near bl blb rbl_zeros_grounded 0 vdd 0 sram_bitcell
XG25 wwl25_near rwl25_near bl blb rbl_zeros_grounded 0 vdd 0 sram_bitcell
XG26 wwl26_near rwl26_near bl blb rbl_zeros_grounded 0 vdd 0 sram_bitcell
XG27 wwl27_near rwl27_near bl blb rbl_zeros_grounded 0 vdd 0 sram_bitcell
XG28 wwl28_near rwl28_near bl blb rbl_zeros_grounded 0 vdd 0 sram_bitcell
XG29 wwl29_near rwl29_near bl blb rbl_zeros_grounded 0 vdd 0 sram_bitcell
XG30 wwl30_near rwl30_near bl blb rbl_zeros_grounded 0 vdd 0 sram_bitcell

VRBLOTHER rbl_other 0 {vdd}

* one more cell of the read row at the foot's design point, RBL at VREF and VGND at 50 mV
VRBLREF rbl_ref 0 {vdd-vref_drop}
VVGNDREF vgnd_ref 0 0.05
XCREF wwl0_far rwl0_far vdd vdd rbl_ref vgnd_ref vdd 0 sram_bitcell

.ic v(xc0_0.q)={vdd} v(xc0_0.qb)=0 v(xc1_0.q)={vdd} v(xc1_0.qb)=0 v(xc2_0.q)={vdd} v(xc2_0.qb)=0 v(xc3_0.q)={vdd} v(xc3_0.qb)=0
.ic v(xc4_0.q)={vdd} v(xc4_0.qb)=0 v(xc5_0.q)={vdd} v(xc5_0.qb)=0 v(xc6_0.q)={vdd} v(xc6_0.qb)=0 v(xc7_0.q)={vdd} v(xc7_0.qb)=0
.ic v(xc8_0.q)={vdd} v(xc8_0.qb)=0 v(xc9_0.q)={vdd} v(xc9_0.qb)=0 v(xc10_0.q)={vdd} v(xc10_0.qb)=0 v(xc11_0.q)={vdd} v(xc11_0.qb)=0
.ic v(xc12_0.q)={vdd} v(xc12_0.qb)=0 v(xc13_0.q)={vdd} v(xc13_0.qb)=0 v(xc14_0.q)={vdd} v(xc14_0.qb)=0 v(xc15_0.q)={vdd} v(xc15_0.qb)=0
.ic v(xcref.q)={vdd} v(xcref.qb)=0
.ic v(xg1.q)={vdd} v(xg1.qb)=0 v(xg2.q)={vdd} v(xg2.qb)=0 v(xg3.q)={vdd} v(xg3.qb)=0 v(xg4.q)={vdd} v(xg4.qb)=0
.ic v(xg5.q)={vdd} v(xg5.qb)=0 v(xg6.q)={vdd} v(xg6.qb)=0 v(xg7.q)={vdd} v(xg7.qb)=0 v(xg8.q)={vdd} v(xg8.qb)=0
.ic v(xg9.q)={vdd} v(xg9.qb)=0 v(xg10.q)={vdd} v(xg10.qb)=0 v(xg11.q)={vdd} v(xg11.qb)=0 v(xg12.q)={vdd} v(xg12.qb)=0
.ic v(xg13.q)={vdd} v(xg13.qb)=0 v(xg14.q)={vdd} v(xg14.qb)=0 v(xg15.q)={vdd} v(xg15.qb)=0 v(xc16_0.q)=0 v(xc16_0.qb)={vdd}
.ic v(xc17_0.q)=0 v(xc17_0.qb)={vdd} v(xc18_0.q)=0 v(xc18_0.qb)={vdd} v(xc19_0.q)=0 v(xc19_0.qb)={vdd} v(xc20_0.q)=0 v(xc20_0.qb)={vdd}
.ic v(xc21_0.q)=0 v(xc21_0.qb)={vdd} v(xc22_0.q)=0 v(xc22_0.qb)={vdd} v(xc23_0.q)=0 v(xc23_0.qb)={vdd} v(xc24_0.q)=0 v(xc24_0.qb)={vdd}
.ic v(xc25_0.q)=0 v(xc25_0.qb)={vdd} v(xc26_0.q)=0 v(xc26_0.qb)={vdd} v(xc27_0.q)=0 v(xc27_0.qb)={vdd} v(xc28_0.q)=0 v(xc28_0.qb)={vdd}
.ic v(xc29_0.q)=0 v(xc29_0.qb)={vdd} v(xc30_0.q)=0 v(xc30_0.qb)={vdd} v(xg16.q)=0 v(xg16.qb)={vdd} v(xg17.q)=0 v(xg17.qb)={vdd}
.ic v(xg18.q)=0 v(xg18.qb)={vdd} v(xg19.q)=0 v(xg19.qb)={vdd} v(xg20.q)=0 v(xg20.qb)={vdd} v(xg21.q)=0 v(xg21.qb)={vdd}
.ic v(xg22.q)=0 v(xg22.qb)={vdd} v(xg23.q)=0 v(xg23.qb)={vdd} v(xg24.q)=0 v(xg24.qb)={vdd} v(xg25.q)=0 v(xg25.qb)={vdd}
.ic v(xg26.q)=0 v(xg26.qb)={vdd} v(xg27.q)=0 v(xg27.qb)={vdd} v(xg28.q)=0 v(xg28.qb)={vdd} v(xg29.q)=0 v(xg29.qb)={vdd}
.ic v(xg30.q)=0 v(xg30.qb)={vdd}

* Straight to gmin stepping, since the direct attempt at the operating point fails on the
* floating MID nodes of this many idle cells and takes half the run.
.option noopiter
.save i(vselected) i(vones) i(vzeros) i(vonesgrounded) i(vzerosgrounded) i(vrblref)
.save v(rwl0_far) v(rwl1_near) v(rwl16_near) v(vgnd0) v(vgnd0_far) v(vgnd1_near) v(vgnd16_near)
.save v(xc0_0.q) v(xc1_0.q) v(xc16_0.q)
.tran 100p 6n

* read window of row 0, and the leakage that the read leaves
.meas tran read_current avg i(vselected) from=2n to=2.5n
.meas tran leakage_ones avg i(vones) from=5n to=6n
.meas tran leakage_zeros avg i(vzeros) from=5n to=6n
.meas tran leakage_ones_grounded avg i(vonesgrounded) from=5n to=6n
.meas tran leakage_zeros_grounded avg i(vzerosgrounded) from=5n to=6n
.meas tran vgnd_ones avg v(vgnd1_near) from=5n to=6n
.meas tran vgnd_zeros avg v(vgnd16_near) from=5n to=6n
.meas tran rwl_fall when v(rwl1_near)='vdd/2' fall=1
.meas tran rwl_rise when v(rwl0_far)='vdd/2' rise=1
.meas tran vgnd_kick min v(vgnd1_near) from=2.5n to=5n

* DC state, before any read
.meas tran leakage_ones_dc avg i(vones) from=0.3n to=0.8n
.meas tran leakage_zeros_dc avg i(vzeros) from=0.3n to=0.8n
.meas tran leakage_ones_grounded_dc avg i(vonesgrounded) from=0.3n to=0.8n
.meas tran leakage_zeros_grounded_dc avg i(vzerosgrounded) from=0.3n to=0.8n
.meas tran vgnd_ones_dc avg v(vgnd1_near) from=0.3n to=0.8n
.meas tran vgnd_zeros_dc avg v(vgnd16_near) from=0.3n to=0.8n

.meas tran read_current_vref avg par('-i(vrblref)') from=2n to=2.5n
.meas tran vgnd_rise max v(vgnd0_far) from=2n to=2.5n
.meas tran vgnd_rise_foot max v(vgnd0) from=2n to=2.5n

* worst of both data and both states
.meas tran leakage param='max(max(leakage_ones, leakage_zeros), max(leakage_ones_dc, leakage_zeros_dc))'
.meas tran leakage_grounded param='max(max(leakage_ones_grounded, leakage_zeros_grounded), max(leakage_ones_grounded_dc, leakage_zeros_grounded_dc))'
.meas tran read_current_ua param='read_current*1e6'
.meas tran read_current_vref_ua param='read_current_vref*1e6'
.meas tran leakage_na param='leakage*1e9'
.meas tran leakage_ones_na param='leakage_ones*1e9'
.meas tran leakage_zeros_na param='leakage_zeros*1e9'
.meas tran leakage_ones_dc_na param='leakage_ones_dc*1e9'
.meas tran leakage_zeros_dc_na param='leakage_zeros_dc*1e9'
.meas tran leakage_grounded_na param='leakage_grounded*1e9'
.meas tran vgnd_ones_mv param='vgnd_ones*1e3'
.meas tran vgnd_zeros_mv param='vgnd_zeros*1e3'
.meas tran vgnd_ones_dc_mv param='vgnd_ones_dc*1e3'
.meas tran vgnd_zeros_dc_mv param='vgnd_zeros_dc*1e3'
.meas tran vgnd_kick_mv param='vgnd_kick*1e3'
.meas tran vgnd_rise_mv param='vgnd_rise*1e3'
.meas tran vgnd_rise_foot_mv param='vgnd_rise_foot*1e3'
.meas tran settle_ns param='(5e-9-rwl_fall)*1e9'
.meas tran read_settle_ns param='(2e-9-rwl_rise)*1e9'
.meas tran foot_leakage_cut param='leakage_grounded/leakage'
.meas tran current_ratio param='read_current/leakage'
.end
