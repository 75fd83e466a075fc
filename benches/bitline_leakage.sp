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

* word line and VGND wire loads
CWWL0 wwl0 0 32f
CRWL0 rwl0 0 32f
CVGND0 vgnd0 0 40f
CWWL1 wwl1 0 32f
CRWL1 rwl1 0 32f
CVGND1 vgnd1 0 40f
CWWL2 wwl2 0 32f
CRWL2 rwl2 0 32f
CVGND2 vgnd2 0 40f
CWWL3 wwl3 0 32f
CRWL3 rwl3 0 32f
CVGND3 vgnd3 0 40f
CWWL4 wwl4 0 32f
CRWL4 rwl4 0 32f
CVGND4 vgnd4 0 40f
CWWL5 wwl5 0 32f
CRWL5 rwl5 0 32f
CVGND5 vgnd5 0 40f
CWWL6 wwl6 0 32f
CRWL6 rwl6 0 32f
CVGND6 vgnd6 0 40f
CWWL7 wwl7 0 32f
CRWL7 rwl7 0 32f
CVGND7 vgnd7 0 40f
CWWL8 wwl8 0 32f
CRWL8 rwl8 0 32f
CVGND8 vgnd8 0 40f
CWWL9 wwl9 0 32f
CRWL9 rwl9 0 32f
CVGND9 vgnd9 0 40f
CWWL10 wwl10 0 32f
CRWL10 rwl10 0 32f
CVGND10 vgnd10 0 40f
CWWL11 wwl11 0 32f
CRWL11 rwl11 0 32f
CVGND11 vgnd11 0 40f
CWWL12 wwl12 0 32f
CRWL12 rwl12 0 32f
CVGND12 vgnd12 0 40f
CWWL13 wwl13 0 32f
CRWL13 rwl13 0 32f
CVGND13 vgnd13 0 40f
CWWL14 wwl14 0 32f
CRWL14 rwl14 0 32f
CVGND14 vgnd14 0 40f
CWWL15 wwl15 0 32f
CRWL15 rwl15 0 32f
CVGND15 vgnd15 0 40f
CWWL16 wwl16 0 32f
CRWL16 rwl16 0 32f
CVGND16 vgnd16 0 40f
CWWL17 wwl17 0 32f
CRWL17 rwl17 0 32f
CVGND17 vgnd17 0 40f
CWWL18 wwl18 0 32f
CRWL18 rwl18 0 32f
CVGND18 vgnd18 0 40f
CWWL19 wwl19 0 32f
CRWL19 rwl19 0 32f
CVGND19 vgnd19 0 40f
CWWL20 wwl20 0 32f
CRWL20 rwl20 0 32f
CVGND20 vgnd20 0 40f
CWWL21 wwl21 0 32f
CRWL21 rwl21 0 32f
CVGND21 vgnd21 0 40f
CWWL22 wwl22 0 32f
CRWL22 rwl22 0 32f
CVGND22 vgnd22 0 40f
CWWL23 wwl23 0 32f
CRWL23 rwl23 0 32f
CVGND23 vgnd23 0 40f
CWWL24 wwl24 0 32f
CRWL24 rwl24 0 32f
CVGND24 vgnd24 0 40f
CWWL25 wwl25 0 32f
CRWL25 rwl25 0 32f
CVGND25 vgnd25 0 40f
CWWL26 wwl26 0 32f
CRWL26 rwl26 0 32f
CVGND26 vgnd26 0 40f
CWWL27 wwl27 0 32f
CRWL27 rwl27 0 32f
CVGND27 vgnd27 0 40f
CWWL28 wwl28 0 32f
CRWL28 rwl28 0 32f
CVGND28 vgnd28 0 40f
CWWL29 wwl29 0 32f
CRWL29 rwl29 0 32f
CVGND29 vgnd29 0 40f
CWWL30 wwl30 0 32f
CRWL30 rwl30 0 32f
CVGND30 vgnd30 0 40f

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
XC0_0 wwl0 rwl0 bl blb rbl_selected vgnd0 vdd 0 sram_bitcell
* unselected cells storing 1, RD on and RA alone holding off RBL
XC1_0 wwl1 rwl1 bl blb rbl_ones vgnd1 vdd 0 sram_bitcell
XC2_0 wwl2 rwl2 bl blb rbl_ones vgnd2 vdd 0 sram_bitcell
XC3_0 wwl3 rwl3 bl blb rbl_ones vgnd3 vdd 0 sram_bitcell
XC4_0 wwl4 rwl4 bl blb rbl_ones vgnd4 vdd 0 sram_bitcell
XC5_0 wwl5 rwl5 bl blb rbl_ones vgnd5 vdd 0 sram_bitcell
XC6_0 wwl6 rwl6 bl blb rbl_ones vgnd6 vdd 0 sram_bitcell
XC7_0 wwl7 rwl7 bl blb rbl_ones vgnd7 vdd 0 sram_bitcell
XC8_0 wwl8 rwl8 bl blb rbl_ones vgnd8 vdd 0 sram_bitcell
XC9_0 wwl9 rwl9 bl blb rbl_ones vgnd9 vdd 0 sram_bitcell
XC10_0 wwl10 rwl10 bl blb rbl_ones vgnd10 vdd 0 sram_bitcell
XC11_0 wwl11 rwl11 bl blb rbl_ones vgnd11 vdd 0 sram_bitcell
XC12_0 wwl12 rwl12 bl blb rbl_ones vgnd12 vdd 0 sram_bitcell
XC13_0 wwl13 rwl13 bl blb rbl_ones vgnd13 vdd 0 sram_bitcell
XC14_0 wwl14 rwl14 bl blb rbl_ones vgnd14 vdd 0 sram_bitcell
XC15_0 wwl15 rwl15 bl blb rbl_ones vgnd15 vdd 0 sram_bitcell
* unselected cells storing 0, RA and RD both off
XC16_0 wwl16 rwl16 bl blb rbl_zeros vgnd16 vdd 0 sram_bitcell
XC17_0 wwl17 rwl17 bl blb rbl_zeros vgnd17 vdd 0 sram_bitcell
XC18_0 wwl18 rwl18 bl blb rbl_zeros vgnd18 vdd 0 sram_bitcell
XC19_0 wwl19 rwl19 bl blb rbl_zeros vgnd19 vdd 0 sram_bitcell
XC20_0 wwl20 rwl20 bl blb rbl_zeros vgnd20 vdd 0 sram_bitcell
XC21_0 wwl21 rwl21 bl blb rbl_zeros vgnd21 vdd 0 sram_bitcell
XC22_0 wwl22 rwl22 bl blb rbl_zeros vgnd22 vdd 0 sram_bitcell
XC23_0 wwl23 rwl23 bl blb rbl_zeros vgnd23 vdd 0 sram_bitcell
XC24_0 wwl24 rwl24 bl blb rbl_zeros vgnd24 vdd 0 sram_bitcell
XC25_0 wwl25 rwl25 bl blb rbl_zeros vgnd25 vdd 0 sram_bitcell
XC26_0 wwl26 rwl26 bl blb rbl_zeros vgnd26 vdd 0 sram_bitcell
XC27_0 wwl27 rwl27 bl blb rbl_zeros vgnd27 vdd 0 sram_bitcell
XC28_0 wwl28 rwl28 bl blb rbl_zeros vgnd28 vdd 0 sram_bitcell
XC29_0 wwl29 rwl29 bl blb rbl_zeros vgnd29 vdd 0 sram_bitcell
XC30_0 wwl30 rwl30 bl blb rbl_zeros vgnd30 vdd 0 sram_bitcell

* the same cells on the same word lines with VGND grounded, for the foot's cut
XG1 wwl1 rwl1 bl blb rbl_ones_grounded 0 vdd 0 sram_bitcell
XG2 wwl2 rwl2 bl blb rbl_ones_grounded 0 vdd 0 sram_bitcell
XG3 wwl3 rwl3 bl blb rbl_ones_grounded 0 vdd 0 sram_bitcell
XG4 wwl4 rwl4 bl blb rbl_ones_grounded 0 vdd 0 sram_bitcell
XG5 wwl5 rwl5 bl blb rbl_ones_grounded 0 vdd 0 sram_bitcell
XG6 wwl6 rwl6 bl blb rbl_ones_grounded 0 vdd 0 sram_bitcell
XG7 wwl7 rwl7 bl blb rbl_ones_grounded 0 vdd 0 sram_bitcell
XG8 wwl8 rwl8 bl blb rbl_ones_grounded 0 vdd 0 sram_bitcell
XG9 wwl9 rwl9 bl blb rbl_ones_grounded 0 vdd 0 sram_bitcell
XG10 wwl10 rwl10 bl blb rbl_ones_grounded 0 vdd 0 sram_bitcell
XG11 wwl11 rwl11 bl blb rbl_ones_grounded 0 vdd 0 sram_bitcell
XG12 wwl12 rwl12 bl blb rbl_ones_grounded 0 vdd 0 sram_bitcell
XG13 wwl13 rwl13 bl blb rbl_ones_grounded 0 vdd 0 sram_bitcell
XG14 wwl14 rwl14 bl blb rbl_ones_grounded 0 vdd 0 sram_bitcell
XG15 wwl15 rwl15 bl blb rbl_ones_grounded 0 vdd 0 sram_bitcell
XG16 wwl16 rwl16 bl blb rbl_zeros_grounded 0 vdd 0 sram_bitcell
XG17 wwl17 rwl17 bl blb rbl_zeros_grounded 0 vdd 0 sram_bitcell
XG18 wwl18 rwl18 bl blb rbl_zeros_grounded 0 vdd 0 sram_bitcell
XG19 wwl19 rwl19 bl blb rbl_zeros_grounded 0 vdd 0 sram_bitcell
XG20 wwl20 rwl20 bl blb rbl_zeros_grounded 0 vdd 0 sram_bitcell
XG21 wwl21 rwl21 bl blb rbl_zeros_grounded 0 vdd 0 sram_bitcell
XG22 wwl22 rwl22 bl blb rbl_zeros_grounded 0 vdd 0 sram_bitcell
XG23 wwl23 rwl23 bl blb rbl_zeros_grounded 0 vdd 0 sram_bitcell
XG24 wwl24 rwl24 bl blb rbl_zeros_grounded 0 vdd 0 sram_bitcell
XG25 wwl25 rwl25 bl blb rbl_zeros_grounded 0 vdd 0 sram_bitcell
XG26 wwl26 rwl26 bl blb rbl_zeros_grounded 0 vdd 0 sram_bitcell
XG27 wwl27 rwl27 bl blb rbl_zeros_grounded 0 vdd 0 sram_bitcell
XG28 wwl28 rwl28 bl blb rbl_zeros_grounded 0 vdd 0 sram_bitcell
XG29 wwl29 rwl29 bl blb rbl_zeros_grounded 0 vdd 0 sram_bitcell
XG30 wwl30 rwl30 bl blb rbl_zeros_grounded 0 vdd 0 sram_bitcell

* the other 15 columns of the read row store 1 too, the largest VGND rise
VRBLOTHER rbl_other 0 {vdd}
XC0_1 wwl0 rwl0 vdd vdd rbl_other vgnd0 vdd 0 sram_bitcell
XC0_2 wwl0 rwl0 vdd vdd rbl_other vgnd0 vdd 0 sram_bitcell
XC0_3 wwl0 rwl0 vdd vdd rbl_other vgnd0 vdd 0 sram_bitcell
XC0_4 wwl0 rwl0 vdd vdd rbl_other vgnd0 vdd 0 sram_bitcell
XC0_5 wwl0 rwl0 vdd vdd rbl_other vgnd0 vdd 0 sram_bitcell
XC0_6 wwl0 rwl0 vdd vdd rbl_other vgnd0 vdd 0 sram_bitcell
XC0_7 wwl0 rwl0 vdd vdd rbl_other vgnd0 vdd 0 sram_bitcell
XC0_8 wwl0 rwl0 vdd vdd rbl_other vgnd0 vdd 0 sram_bitcell
XC0_9 wwl0 rwl0 vdd vdd rbl_other vgnd0 vdd 0 sram_bitcell
XC0_10 wwl0 rwl0 vdd vdd rbl_other vgnd0 vdd 0 sram_bitcell
XC0_11 wwl0 rwl0 vdd vdd rbl_other vgnd0 vdd 0 sram_bitcell
XC0_12 wwl0 rwl0 vdd vdd rbl_other vgnd0 vdd 0 sram_bitcell
XC0_13 wwl0 rwl0 vdd vdd rbl_other vgnd0 vdd 0 sram_bitcell
XC0_14 wwl0 rwl0 vdd vdd rbl_other vgnd0 vdd 0 sram_bitcell
XC0_15 wwl0 rwl0 vdd vdd rbl_other vgnd0 vdd 0 sram_bitcell

* The other 15 columns of an unselected row store 0, on precharged RBLs. Storing 1, their
* RA devices would feed the row's VGND from RBL and float it higher, so 0 is the worst data.
.subckt unselected_columns WWL RWL RBL VGND VDD VSS
XC1 WWL RWL VDD VDD RBL VGND VDD VSS sram_bitcell
XC2 WWL RWL VDD VDD RBL VGND VDD VSS sram_bitcell
XC3 WWL RWL VDD VDD RBL VGND VDD VSS sram_bitcell
XC4 WWL RWL VDD VDD RBL VGND VDD VSS sram_bitcell
XC5 WWL RWL VDD VDD RBL VGND VDD VSS sram_bitcell
XC6 WWL RWL VDD VDD RBL VGND VDD VSS sram_bitcell
XC7 WWL RWL VDD VDD RBL VGND VDD VSS sram_bitcell
XC8 WWL RWL VDD VDD RBL VGND VDD VSS sram_bitcell
XC9 WWL RWL VDD VDD RBL VGND VDD VSS sram_bitcell
XC10 WWL RWL VDD VDD RBL VGND VDD VSS sram_bitcell
XC11 WWL RWL VDD VDD RBL VGND VDD VSS sram_bitcell
XC12 WWL RWL VDD VDD RBL VGND VDD VSS sram_bitcell
XC13 WWL RWL VDD VDD RBL VGND VDD VSS sram_bitcell
XC14 WWL RWL VDD VDD RBL VGND VDD VSS sram_bitcell
XC15 WWL RWL VDD VDD RBL VGND VDD VSS sram_bitcell
.ic v(xc1.q)=0 v(xc1.qb)={vdd} v(xc2.q)=0 v(xc2.qb)={vdd} v(xc3.q)=0 v(xc3.qb)={vdd} v(xc4.q)=0 v(xc4.qb)={vdd} v(xc5.q)=0 v(xc5.qb)={vdd}
.ic v(xc6.q)=0 v(xc6.qb)={vdd} v(xc7.q)=0 v(xc7.qb)={vdd} v(xc8.q)=0 v(xc8.qb)={vdd} v(xc9.q)=0 v(xc9.qb)={vdd} v(xc10.q)=0 v(xc10.qb)={vdd}
.ic v(xc11.q)=0 v(xc11.qb)={vdd} v(xc12.q)=0 v(xc12.qb)={vdd} v(xc13.q)=0 v(xc13.qb)={vdd} v(xc14.q)=0 v(xc14.qb)={vdd} v(xc15.q)=0 v(xc15.qb)={vdd}
.ends unselected_columns
XREST1 wwl1 rwl1 rbl_other vgnd1 vdd 0 unselected_columns
XREST2 wwl2 rwl2 rbl_other vgnd2 vdd 0 unselected_columns
XREST3 wwl3 rwl3 rbl_other vgnd3 vdd 0 unselected_columns
XREST4 wwl4 rwl4 rbl_other vgnd4 vdd 0 unselected_columns
XREST5 wwl5 rwl5 rbl_other vgnd5 vdd 0 unselected_columns
XREST6 wwl6 rwl6 rbl_other vgnd6 vdd 0 unselected_columns
XREST7 wwl7 rwl7 rbl_other vgnd7 vdd 0 unselected_columns
XREST8 wwl8 rwl8 rbl_other vgnd8 vdd 0 unselected_columns
XREST9 wwl9 rwl9 rbl_other vgnd9 vdd 0 unselected_columns
XREST10 wwl10 rwl10 rbl_other vgnd10 vdd 0 unselected_columns
XREST11 wwl11 rwl11 rbl_other vgnd11 vdd 0 unselected_columns
XREST12 wwl12 rwl12 rbl_other vgnd12 vdd 0 unselected_columns
XREST13 wwl13 rwl13 rbl_other vgnd13 vdd 0 unselected_columns
XREST14 wwl14 rwl14 rbl_other vgnd14 vdd 0 unselected_columns
XREST15 wwl15 rwl15 rbl_other vgnd15 vdd 0 unselected_columns
XREST16 wwl16 rwl16 rbl_other vgnd16 vdd 0 unselected_columns
XREST17 wwl17 rwl17 rbl_other vgnd17 vdd 0 unselected_columns
XREST18 wwl18 rwl18 rbl_other vgnd18 vdd 0 unselected_columns
XREST19 wwl19 rwl19 rbl_other vgnd19 vdd 0 unselected_columns
XREST20 wwl20 rwl20 rbl_other vgnd20 vdd 0 unselected_columns
XREST21 wwl21 rwl21 rbl_other vgnd21 vdd 0 unselected_columns
XREST22 wwl22 rwl22 rbl_other vgnd22 vdd 0 unselected_columns
XREST23 wwl23 rwl23 rbl_other vgnd23 vdd 0 unselected_columns
XREST24 wwl24 rwl24 rbl_other vgnd24 vdd 0 unselected_columns
XREST25 wwl25 rwl25 rbl_other vgnd25 vdd 0 unselected_columns
XREST26 wwl26 rwl26 rbl_other vgnd26 vdd 0 unselected_columns
XREST27 wwl27 rwl27 rbl_other vgnd27 vdd 0 unselected_columns
XREST28 wwl28 rwl28 rbl_other vgnd28 vdd 0 unselected_columns
XREST29 wwl29 rwl29 rbl_other vgnd29 vdd 0 unselected_columns
XREST30 wwl30 rwl30 rbl_other vgnd30 vdd 0 unselected_columns

* one more cell of the read row at the foot's design point, RBL at VREF and VGND at 50 mV
VRBLREF rbl_ref 0 {vdd-vref_drop}
VVGNDREF vgnd_ref 0 0.05
XCREF wwl0 rwl0 vdd vdd rbl_ref vgnd_ref vdd 0 sram_bitcell

.ic v(xc0_0.q)={vdd} v(xc0_0.qb)=0 v(xc1_0.q)={vdd} v(xc1_0.qb)=0 v(xc2_0.q)={vdd} v(xc2_0.qb)=0 v(xc3_0.q)={vdd} v(xc3_0.qb)=0
.ic v(xc4_0.q)={vdd} v(xc4_0.qb)=0 v(xc5_0.q)={vdd} v(xc5_0.qb)=0 v(xc6_0.q)={vdd} v(xc6_0.qb)=0 v(xc7_0.q)={vdd} v(xc7_0.qb)=0
.ic v(xc8_0.q)={vdd} v(xc8_0.qb)=0 v(xc9_0.q)={vdd} v(xc9_0.qb)=0 v(xc10_0.q)={vdd} v(xc10_0.qb)=0 v(xc11_0.q)={vdd} v(xc11_0.qb)=0
.ic v(xc12_0.q)={vdd} v(xc12_0.qb)=0 v(xc13_0.q)={vdd} v(xc13_0.qb)=0 v(xc14_0.q)={vdd} v(xc14_0.qb)=0 v(xc15_0.q)={vdd} v(xc15_0.qb)=0
.ic v(xc0_1.q)={vdd} v(xc0_1.qb)=0 v(xc0_2.q)={vdd} v(xc0_2.qb)=0 v(xc0_3.q)={vdd} v(xc0_3.qb)=0 v(xc0_4.q)={vdd} v(xc0_4.qb)=0
.ic v(xc0_5.q)={vdd} v(xc0_5.qb)=0 v(xc0_6.q)={vdd} v(xc0_6.qb)=0 v(xc0_7.q)={vdd} v(xc0_7.qb)=0 v(xc0_8.q)={vdd} v(xc0_8.qb)=0
.ic v(xc0_9.q)={vdd} v(xc0_9.qb)=0 v(xc0_10.q)={vdd} v(xc0_10.qb)=0 v(xc0_11.q)={vdd} v(xc0_11.qb)=0 v(xc0_12.q)={vdd} v(xc0_12.qb)=0
.ic v(xc0_13.q)={vdd} v(xc0_13.qb)=0 v(xc0_14.q)={vdd} v(xc0_14.qb)=0 v(xc0_15.q)={vdd} v(xc0_15.qb)=0 v(xcref.q)={vdd} v(xcref.qb)=0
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
.save v(rwl0) v(rwl1) v(rwl16) v(vgnd0) v(vgnd1) v(vgnd16)
.save v(xc0_0.q) v(xc1_0.q) v(xc16_0.q)
.tran 100p 6n

* read window of row 0, and the leakage that the read leaves
.meas tran read_current avg i(vselected) from=2n to=2.5n
.meas tran leakage_ones avg i(vones) from=5n to=6n
.meas tran leakage_zeros avg i(vzeros) from=5n to=6n
.meas tran leakage_ones_grounded avg i(vonesgrounded) from=5n to=6n
.meas tran leakage_zeros_grounded avg i(vzerosgrounded) from=5n to=6n
.meas tran vgnd_ones avg v(vgnd1) from=5n to=6n
.meas tran vgnd_zeros avg v(vgnd16) from=5n to=6n
.meas tran rwl_fall when v(rwl1)='vdd/2' fall=1
.meas tran rwl_rise when v(rwl0)='vdd/2' rise=1
.meas tran vgnd_kick min v(vgnd1) from=2.5n to=5n

* DC state, before any read
.meas tran leakage_ones_dc avg i(vones) from=0.3n to=0.8n
.meas tran leakage_zeros_dc avg i(vzeros) from=0.3n to=0.8n
.meas tran leakage_ones_grounded_dc avg i(vonesgrounded) from=0.3n to=0.8n
.meas tran leakage_zeros_grounded_dc avg i(vzerosgrounded) from=0.3n to=0.8n
.meas tran vgnd_ones_dc avg v(vgnd1) from=0.3n to=0.8n
.meas tran vgnd_zeros_dc avg v(vgnd16) from=0.3n to=0.8n

.meas tran read_current_vref avg par('-i(vrblref)') from=2n to=2.5n
.meas tran vgnd_rise max v(vgnd0) from=2n to=2.5n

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
.meas tran settle_ns param='(5e-9-rwl_fall)*1e9'
.meas tran read_settle_ns param='(2e-9-rwl_rise)*1e9'
.meas tran foot_leakage_cut param='leakage_grounded/leakage'
.meas tran current_ratio param='read_current/leakage'
.end
