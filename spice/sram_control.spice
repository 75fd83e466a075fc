* sram_control: input flops, self-timed phases and calibration mode
.subckt sram_control CLK CE WE A3 A2 A1 A0 D15 D14 D13 D12 D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 CAL_EN READY AR3 AR2 AR1 AR0 DR15 DR14 DR13 DR12 DR11 DR10 DR9 DR8 DR7 DR6 DR5 DR4 DR3 DR2 DR1 DR0 WPH RPH PRE_B SMP CAL SRCH SAE RWLR_EN DONE VDD VSS
* clock tree, 22 flops
XCK CK CLK VDD VSS sg13g2_buf_8

* access flops; CE is taken only once READY is high
XCEG CEG CE READY VDD VSS sg13g2_and2_1
XFCE CEQ CEQ_N CK CEG VDD VDD VSS sg13g2_dfrbp_1
XFWE WEQ WEQ_N CK WE VDD VDD VSS sg13g2_dfrbp_1
XFA3 AR3 AR3_N CK A3 VDD VDD VSS sg13g2_dfrbp_1
XFA2 AR2 AR2_N CK A2 VDD VDD VSS sg13g2_dfrbp_1
XFA1 AR1 AR1_N CK A1 VDD VDD VSS sg13g2_dfrbp_1
XFA0 AR0 AR0_N CK A0 VDD VDD VSS sg13g2_dfrbp_1
XFD15 DR15 DR15_N CK D15 VDD VDD VSS sg13g2_dfrbp_1
XFD14 DR14 DR14_N CK D14 VDD VDD VSS sg13g2_dfrbp_1
XFD13 DR13 DR13_N CK D13 VDD VDD VSS sg13g2_dfrbp_1
XFD12 DR12 DR12_N CK D12 VDD VDD VSS sg13g2_dfrbp_1
XFD11 DR11 DR11_N CK D11 VDD VDD VSS sg13g2_dfrbp_1
XFD10 DR10 DR10_N CK D10 VDD VDD VSS sg13g2_dfrbp_1
XFD9 DR9 DR9_N CK D9 VDD VDD VSS sg13g2_dfrbp_1
XFD8 DR8 DR8_N CK D8 VDD VDD VSS sg13g2_dfrbp_1
XFD7 DR7 DR7_N CK D7 VDD VDD VSS sg13g2_dfrbp_1
XFD6 DR6 DR6_N CK D6 VDD VDD VSS sg13g2_dfrbp_1
XFD5 DR5 DR5_N CK D5 VDD VDD VSS sg13g2_dfrbp_1
XFD4 DR4 DR4_N CK D4 VDD VDD VSS sg13g2_dfrbp_1
XFD3 DR3 DR3_N CK D3 VDD VDD VSS sg13g2_dfrbp_1
XFD2 DR2 DR2_N CK D2 VDD VDD VSS sg13g2_dfrbp_1
XFD1 DR1 DR1_N CK D1 VDD VDD VSS sg13g2_dfrbp_1
XFD0 DR0 DR0_N CK D0 VDD VDD VSS sg13g2_dfrbp_1

* cycle kind
XREAD READ CEQ WEQ_N VDD VSS sg13g2_and2_1
XWRITE WRITE CEQ WEQ VDD VSS sg13g2_and2_1
XCALB CALB CAL_EN VDD VSS sg13g2_buf_2
XMODE MODE READ CALB VDD VSS sg13g2_or2_1

* Word-line phases start two delay cells after the edge, so that the flops and the
* decoder have settled and no row sees a glitch from the previous cycle.
XDW1 CKW1 CK VDD VSS sg13g2_dlygate4sd3_1
XDW2 CKW CKW1 VDD VSS sg13g2_dlygate4sd1_1
XRPH RPH_I CKW READ VDD VSS sg13g2_and2_1
XRPHB RPH RPH_I VDD VSS sg13g2_buf_4
XWPH WPH_I CKW WRITE VDD VSS sg13g2_and2_1
XWPHB WPH WPH_I VDD VSS sg13g2_buf_8

* Replica word line in read and calibration cycles, never in writes. A buf_2 alone let RWLR
* lead the far cell's RWL by up to 7.1 ps at fast_hot, and a buf_1 trailed it by 124 ps at
* slow_cold. The poly resistor into RWLR_EN's wire adds 9.5 ps at fast_hot and 15 ps at
* slow_cold, where a gate load of the same delay at fast_hot added 24 ps, so RWLR trails
* at every corner at little cost to the access.
XRWLR RWLR_I CKW MODE VDD VSS sg13g2_and2_1
XRWLRB RWLR_D RWLR_I VDD VSS sg13g2_buf_2
XRWLRR RWLR_D RWLR_EN VSS rppd w=0.5e-6 l=0.6e-6

* SAE when the replica has fallen to the detector's trip. DONE takes the and3's
* input nearest the output, since it arrives last.
XSAE SAE_I DONE CK MODE VDD VSS sg13g2_and3_1
XSAEB SAE SAE_I VDD VSS sg13g2_buf_8

* precharge off from the edge until RWL has fallen, and all through calibration
XPA PA CK READ VDD VSS sg13g2_and2_1
XPRE PRE_I PA RPH_I CALB VDD VSS sg13g2_or3_1
XPREB PRE_B PRE_I VDD VSS sg13g2_buf_8

* sample switch, closed in the low phase
XSMP SMP_I CK MODE VDD VSS sg13g2_nand2_1
XSMPB SMP SMP_I VDD VSS sg13g2_buf_4
* CAL stays closed all through calibration, so that each decision sees RBL and REF
* shorted. Opened on the edge with SMP, the two switches race, and the charge left
* moved the search's input by about 1 mV from seed to seed.
XCALBF CAL CALB VDD VSS sg13g2_buf_4
XSRCH SRCH CALB VDD VSS sg13g2_buf_2
.ends sram_control
