* sram_replica: replica bitline, its word line and the detector that times SAE
.subckt sram_replica RWLR_EN RBLR DONE VDD VSS
* A dummy row of 20 read stacks, all reading a 1 into RBLR, which carries four columns'
* share of a read bitline (m = 4). RBLR therefore falls k = 5 times as fast as RBL under
* one cell, and DONE rises when it crosses the detector's trip. The four tiles of
* sram_ref_load per 16 rows sit outside, beside the replica, as REF's tiles do.

* Word line through a copy of the row driver. Its own foot and a quarter more carry the
* 20 stacks at a row foot's current density, so the replica VGND rises as a real row's does
* when all 16 cells read a 1, and RWLR carries at least a real row's load: 20 RA gates, the
* feet, the kick inverter and the wire.
XDRV VDD VSS RWLR_EN WWLR RWLR VGNDR VDD VSS sram_row_driver
XFOOT VGNDR RWLR VSS VSS sg13_lv_nmos w=3.5u l=0.13u ng=2

* Precharge gate of its own, off while RWLR_EN is high. PRE_B stays high all through
* calibration, and RBLR must still be restored in every low phase.
XPREB PRER_B RWLR_EN VDD VSS sg13g2_buf_1

* 20 active stacks, copies of the cell's read stack with RD gated by VDD, one a cell pitch
* along RWLR and VGNDR and four more at every fourth pitch. The row wires carry the
* array's estimates (5.5 and 0.88 ohm, 2 and 2.5 fF a pitch), so the last stack sits as
* far out as the far cell. k = 5 fires SAE 29 ps sooner than k = 4 at slow_cold.
XRA0 RBLR RWLR0 MID0 VSS sg13_lv_nmos w=0.25u l=0.13u ng=1
XRD0 MID0 VDD VGNDR0 VSS sg13_lv_nmos w=0.4u l=0.5u ng=1
XRA1 RBLR RWLR1 MID1 VSS sg13_lv_nmos w=0.25u l=0.13u ng=1
XRD1 MID1 VDD VGNDR1 VSS sg13_lv_nmos w=0.4u l=0.5u ng=1
XRA2 RBLR RWLR2 MID2 VSS sg13_lv_nmos w=0.25u l=0.13u ng=1
XRD2 MID2 VDD VGNDR2 VSS sg13_lv_nmos w=0.4u l=0.5u ng=1
XRA3 RBLR RWLR3 MID3 VSS sg13_lv_nmos w=0.25u l=0.13u ng=1
XRD3 MID3 VDD VGNDR3 VSS sg13_lv_nmos w=0.4u l=0.5u ng=1
XRA4 RBLR RWLR4 MID4 VSS sg13_lv_nmos w=0.25u l=0.13u ng=1
XRD4 MID4 VDD VGNDR4 VSS sg13_lv_nmos w=0.4u l=0.5u ng=1
XRA5 RBLR RWLR5 MID5 VSS sg13_lv_nmos w=0.25u l=0.13u ng=1
XRD5 MID5 VDD VGNDR5 VSS sg13_lv_nmos w=0.4u l=0.5u ng=1
XRA6 RBLR RWLR6 MID6 VSS sg13_lv_nmos w=0.25u l=0.13u ng=1
XRD6 MID6 VDD VGNDR6 VSS sg13_lv_nmos w=0.4u l=0.5u ng=1
XRA7 RBLR RWLR7 MID7 VSS sg13_lv_nmos w=0.25u l=0.13u ng=1
XRD7 MID7 VDD VGNDR7 VSS sg13_lv_nmos w=0.4u l=0.5u ng=1
XRA8 RBLR RWLR8 MID8 VSS sg13_lv_nmos w=0.25u l=0.13u ng=1
XRD8 MID8 VDD VGNDR8 VSS sg13_lv_nmos w=0.4u l=0.5u ng=1
XRA9 RBLR RWLR9 MID9 VSS sg13_lv_nmos w=0.25u l=0.13u ng=1
XRD9 MID9 VDD VGNDR9 VSS sg13_lv_nmos w=0.4u l=0.5u ng=1
XRA10 RBLR RWLR10 MID10 VSS sg13_lv_nmos w=0.25u l=0.13u ng=1
XRD10 MID10 VDD VGNDR10 VSS sg13_lv_nmos w=0.4u l=0.5u ng=1
XRA11 RBLR RWLR11 MID11 VSS sg13_lv_nmos w=0.25u l=0.13u ng=1
XRD11 MID11 VDD VGNDR11 VSS sg13_lv_nmos w=0.4u l=0.5u ng=1
XRA12 RBLR RWLR12 MID12 VSS sg13_lv_nmos w=0.25u l=0.13u ng=1
XRD12 MID12 VDD VGNDR12 VSS sg13_lv_nmos w=0.4u l=0.5u ng=1
XRA13 RBLR RWLR13 MID13 VSS sg13_lv_nmos w=0.25u l=0.13u ng=1
XRD13 MID13 VDD VGNDR13 VSS sg13_lv_nmos w=0.4u l=0.5u ng=1
XRA14 RBLR RWLR14 MID14 VSS sg13_lv_nmos w=0.25u l=0.13u ng=1
XRD14 MID14 VDD VGNDR14 VSS sg13_lv_nmos w=0.4u l=0.5u ng=1
XRA15 RBLR RWLR15 MID15 VSS sg13_lv_nmos w=0.25u l=0.13u ng=1
XRD15 MID15 VDD VGNDR15 VSS sg13_lv_nmos w=0.4u l=0.5u ng=1
XRA16 RBLR RWLR3 MID16 VSS sg13_lv_nmos w=0.25u l=0.13u ng=1
XRD16 MID16 VDD VGNDR3 VSS sg13_lv_nmos w=0.4u l=0.5u ng=1
XRA17 RBLR RWLR7 MID17 VSS sg13_lv_nmos w=0.25u l=0.13u ng=1
XRD17 MID17 VDD VGNDR7 VSS sg13_lv_nmos w=0.4u l=0.5u ng=1
XRA18 RBLR RWLR11 MID18 VSS sg13_lv_nmos w=0.25u l=0.13u ng=1
XRD18 MID18 VDD VGNDR11 VSS sg13_lv_nmos w=0.4u l=0.5u ng=1
XRA19 RBLR RWLR15 MID19 VSS sg13_lv_nmos w=0.25u l=0.13u ng=1
XRD19 MID19 VDD VGNDR15 VSS sg13_lv_nmos w=0.4u l=0.5u ng=1
RRWL0 RWLR RWLR0 5.5
RVGND0 VGNDR VGNDR0 0.88
CRWL0 RWLR0 VSS 2f
CVGND0 VGNDR0 VSS 2.5f
RRWL1 RWLR0 RWLR1 5.5
RVGND1 VGNDR0 VGNDR1 0.88
CRWL1 RWLR1 VSS 2f
CVGND1 VGNDR1 VSS 2.5f
RRWL2 RWLR1 RWLR2 5.5
RVGND2 VGNDR1 VGNDR2 0.88
CRWL2 RWLR2 VSS 2f
CVGND2 VGNDR2 VSS 2.5f
RRWL3 RWLR2 RWLR3 5.5
RVGND3 VGNDR2 VGNDR3 0.88
CRWL3 RWLR3 VSS 2f
CVGND3 VGNDR3 VSS 2.5f
RRWL4 RWLR3 RWLR4 5.5
RVGND4 VGNDR3 VGNDR4 0.88
CRWL4 RWLR4 VSS 2f
CVGND4 VGNDR4 VSS 2.5f
RRWL5 RWLR4 RWLR5 5.5
RVGND5 VGNDR4 VGNDR5 0.88
CRWL5 RWLR5 VSS 2f
CVGND5 VGNDR5 VSS 2.5f
RRWL6 RWLR5 RWLR6 5.5
RVGND6 VGNDR5 VGNDR6 0.88
CRWL6 RWLR6 VSS 2f
CVGND6 VGNDR6 VSS 2.5f
RRWL7 RWLR6 RWLR7 5.5
RVGND7 VGNDR6 VGNDR7 0.88
CRWL7 RWLR7 VSS 2f
CVGND7 VGNDR7 VSS 2.5f
RRWL8 RWLR7 RWLR8 5.5
RVGND8 VGNDR7 VGNDR8 0.88
CRWL8 RWLR8 VSS 2f
CVGND8 VGNDR8 VSS 2.5f
RRWL9 RWLR8 RWLR9 5.5
RVGND9 VGNDR8 VGNDR9 0.88
CRWL9 RWLR9 VSS 2f
CVGND9 VGNDR9 VSS 2.5f
RRWL10 RWLR9 RWLR10 5.5
RVGND10 VGNDR9 VGNDR10 0.88
CRWL10 RWLR10 VSS 2f
CVGND10 VGNDR10 VSS 2.5f
RRWL11 RWLR10 RWLR11 5.5
RVGND11 VGNDR10 VGNDR11 0.88
CRWL11 RWLR11 VSS 2f
CVGND11 VGNDR11 VSS 2.5f
RRWL12 RWLR11 RWLR12 5.5
RVGND12 VGNDR11 VGNDR12 0.88
CRWL12 RWLR12 VSS 2f
CVGND12 VGNDR12 VSS 2.5f
RRWL13 RWLR12 RWLR13 5.5
RVGND13 VGNDR12 VGNDR13 0.88
CRWL13 RWLR13 VSS 2f
CVGND13 VGNDR13 VSS 2.5f
RRWL14 RWLR13 RWLR14 5.5
RVGND14 VGNDR13 VGNDR14 0.88
CRWL14 RWLR14 VSS 2f
CVGND14 VGNDR14 VSS 2.5f
RRWL15 RWLR14 RWLR15 5.5
RVGND15 VGNDR14 VGNDR15 0.88
CRWL15 RWLR15 VSS 2f
CVGND15 VGNDR15 VSS 2.5f

* Four copies of RBL's share of sram_column_sense: precharge, the SMP switch's twin and
* dummy, the CAL switch and its dummy, and the RBL input device of the StrongARM (drawn
* as two halves of 4.5u, 9u in all) over an idle tail. Gates and far terminals sit at
* the levels that a read gives them.
* column share 0
XPRE0 RBLR PRER_B VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XSMP0 RBLR VDD VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XSMP_DUM0 RBLR VSS RBLR VDD sg13_lv_pmos w=0.25u l=0.13u ng=1
XCAL0 RBLR VDD VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XCAL_DUM0 RBLR VSS RBLR VDD sg13_lv_pmos w=0.25u l=0.13u ng=1
XIN0_A VDD RBLR TAILR0 VSS sg13_lv_nmos w=4.5u l=0.13u ng=4
XIN0_B VDD RBLR TAILR0 VSS sg13_lv_nmos w=4.5u l=0.13u ng=4
XTAIL0 TAILR0 VSS VSS VSS sg13_lv_nmos w=3u l=0.13u ng=3
* column share 1
XPRE1 RBLR PRER_B VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XSMP1 RBLR VDD VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XSMP_DUM1 RBLR VSS RBLR VDD sg13_lv_pmos w=0.25u l=0.13u ng=1
XCAL1 RBLR VDD VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XCAL_DUM1 RBLR VSS RBLR VDD sg13_lv_pmos w=0.25u l=0.13u ng=1
XIN1_A VDD RBLR TAILR1 VSS sg13_lv_nmos w=4.5u l=0.13u ng=4
XIN1_B VDD RBLR TAILR1 VSS sg13_lv_nmos w=4.5u l=0.13u ng=4
XTAIL1 TAILR1 VSS VSS VSS sg13_lv_nmos w=3u l=0.13u ng=3
* column share 2
XPRE2 RBLR PRER_B VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XSMP2 RBLR VDD VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XSMP_DUM2 RBLR VSS RBLR VDD sg13_lv_pmos w=0.25u l=0.13u ng=1
XCAL2 RBLR VDD VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XCAL_DUM2 RBLR VSS RBLR VDD sg13_lv_pmos w=0.25u l=0.13u ng=1
XIN2_A VDD RBLR TAILR2 VSS sg13_lv_nmos w=4.5u l=0.13u ng=4
XIN2_B VDD RBLR TAILR2 VSS sg13_lv_nmos w=4.5u l=0.13u ng=4
XTAIL2 TAILR2 VSS VSS VSS sg13_lv_nmos w=3u l=0.13u ng=3
* column share 3
XPRE3 RBLR PRER_B VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XSMP3 RBLR VDD VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XSMP_DUM3 RBLR VSS RBLR VDD sg13_lv_pmos w=0.25u l=0.13u ng=1
XCAL3 RBLR VDD VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XCAL_DUM3 RBLR VSS RBLR VDD sg13_lv_pmos w=0.25u l=0.13u ng=1
XIN3_A VDD RBLR TAILR3 VSS sg13_lv_nmos w=4.5u l=0.13u ng=4
XIN3_B VDD RBLR TAILR3 VSS sg13_lv_nmos w=4.5u l=0.13u ng=4
XTAIL3 TAILR3 VSS VSS VSS sg13_lv_nmos w=3u l=0.13u ng=3
* RBL's wiring in the extracted column, 5.9 fF a share
CWIRE RBLR VSS 23.6f

* Detector, 1.43 um2 of gate, 37 times an inverter of minimum devices, so that its trip
* spreads under 3 mV sigma. The PMOS at 4.5 times the NMOS raises the trip and fires SAE
* about 8 ps sooner at slow_cold than at 3 times. A wider PMOS loads RBLR and gains nothing.
XDETP DONE RBLR VDD VDD sg13_lv_pmos w=4.5u l=0.26u ng=3
XDETN DONE RBLR VSS VSS sg13_lv_nmos w=1u l=0.26u ng=1
.ends sram_replica
