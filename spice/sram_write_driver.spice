* sram_write_driver: BL and BLB to D and its complement during WPH, both high otherwise
.subckt sram_write_driver D WPH BL BLB VDD VSS
* data, one kit gate on D
XDB DB D VDD VSS sg13g2_inv_1
XDT DT DB VDD VSS sg13g2_inv_1
* bitline drivers, also the BL and BLB restore
* NAND2 of 2x drive: its 1.44u stack pulls BL under 0.1 V against a PG and PU in 0.3 ns at sf_cold
XBL BL WPH DB VDD VSS sg13g2_nand2_2
XBLB BLB WPH DT VDD VSS sg13g2_nand2_2
.ends sram_write_driver
