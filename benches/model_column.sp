model_column: one column with its REF load, its 16 cells and the two rows that it reads
* Used by benches/model_compare.py, which adds the corner's header and netlist and sets
* sae_gap, the time from RPH to SAE of sram_control. Four cycles of 8 ns: a floating RBL
* that leaks for 2 ns and then takes a bench current pulse, a read of a 0, a read of a 0
* with RBL pulled lower, and a read of a 1. The StrongARM's time constant comes from the
* two reads of a 0, at one common mode. A VREF raised instead sped the latch up with its
* common mode more than the smaller input slowed it.
.param sae_gap=1.2n

* supplies and reference
VDD VDD 0 {vdd}
VDDB VDDB 0 {vdd}
VREFS VREFS 0 {vdd-vref_drop}
RVREF VREFS VREF 1k

* phases through kit buffers, edges at 0.5, 8.5, 16.5 and 24.5 ns
VSPRE SPRE 0 pwl(0 0 0.8n 0 0.9n {vdd} 5.5n {vdd} 5.6n 0 8.8n 0 8.9n {vdd} 14n {vdd} 14.1n 0 16.8n 0 16.9n {vdd} 22n {vdd} 22.1n 0 24.8n 0 24.9n {vdd})
XBPRE PRE_B SPRE VDDB 0 sg13g2_buf_8
VSSMP SSMP 0 pwl(0 {vdd} 0.8n {vdd} 0.9n 0 5.5n 0 5.6n {vdd} 8.8n {vdd} 8.9n 0 14n 0 14.1n {vdd} 16.8n {vdd} 16.9n 0 22n 0 22.1n {vdd} 24.8n {vdd} 24.9n 0)
XBSMP SMP SSMP VDDB 0 sg13g2_buf_4
VSRPH SRPH 0 pwl(0 0 9n 0 9.1n {vdd} 13n {vdd} 13.1n 0 17n 0 17.1n {vdd} 21n {vdd} 21.1n 0 25n 0 25.1n {vdd})
XBRPH RPH SRPH VDDB 0 sg13g2_buf_4
VSSAE SSAE 0 pwl(0 0 {9n+sae_gap} 0 {9.1n+sae_gap} {vdd} 13.5n {vdd} 13.6n 0 {17n+sae_gap} 0 {17.1n+sae_gap} {vdd} 21.5n {vdd} 21.6n 0 {25n+sae_gap} 0 {25.1n+sae_gap} {vdd})
XBSAE SAE SSAE VDDB 0 sg13g2_buf_8
VSSEL0 SSEL0 0 pwl(0 0 23.5n 0 23.6n {vdd})
XBSEL0 SEL0 SSEL0 VDDB 0 sg13g2_buf_1
VSSEL1 SSEL1 0 pwl(0 {vdd} 23n {vdd} 23.1n 0)
XBSEL1 SEL1 SSEL1 VDDB 0 sg13g2_buf_1

* mid-scale trim, normal mode
XTHI TRIMHI VDDB VDDB 0 sg13g2_buf_1
XTLO TRIMLO 0 VDDB 0 sg13g2_buf_1

* bench current out of RBL, 10 uA for 1 ns while it floats, and 12 uA for 0.3 ns
* before SAE in the second read of a 0
ITEST RBL 0 pwl(0 0 3.3n 0 3.32n 10u 4.32n 10u 4.34n 0 17.05n 0 17.07n 12u 17.37n 12u 17.39n 0)

* column, its REF load and the output loads
XS RBL REF VREF PRE_B SMP TRIMLO TRIMLO SAE TRIMHI TRIMLO TRIMLO TRIMLO TRIMLO DEC Q VDD 0 sram_column_sense
XRL REF VDD 0 sram_ref_load
CWRBL RBL 0 10f
CQ Q 0 20f
CDEC DEC 0 5f
* SAE into the input buffers of the other 15 columns, and their extracted SAE wiring
CWSAE SAE 0 44f
XSN0 SAEN0 SAE 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XSP0 SAEN0 SAE VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2
XSN1 SAEN1 SAE 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XSP1 SAEN1 SAE VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2
XSN2 SAEN2 SAE 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XSP2 SAEN2 SAE VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2
XSN3 SAEN3 SAE 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XSP3 SAEN3 SAE VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2
XSN4 SAEN4 SAE 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XSP4 SAEN4 SAE VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2
XSN5 SAEN5 SAE 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XSP5 SAEN5 SAE VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2
XSN6 SAEN6 SAE 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XSP6 SAEN6 SAE VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2
XSN7 SAEN7 SAE 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XSP7 SAEN7 SAE VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2
XSN8 SAEN8 SAE 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XSP8 SAEN8 SAE VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2
XSN9 SAEN9 SAE 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XSP9 SAEN9 SAE VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2
XSN10 SAEN10 SAE 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XSP10 SAEN10 SAE VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2
XSN11 SAEN11 SAE 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XSP11 SAEN11 SAE VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2
XSN12 SAEN12 SAE 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XSP12 SAEN12 SAE VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2
XSN13 SAEN13 SAE 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XSP13 SAEN13 SAE VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2
XSN14 SAEN14 SAE 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XSP14 SAEN14 SAE VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2

* Rows 0 and 1 are read, each a full row with its driver, its foot and 15 more cells
* storing 1 on precharged bitlines. Row 0 stores 1 in the column and row 1 stores 0.
XRD0 SEL0 0 RPH WWL0 RWL0 VGND0 VDD 0 sram_row_driver
CWWWL0 WWL0 0 32f
CWRWL0 RWL0 0 32f
CWVGND0 VGND0 0 40f
XC0 WWL0 RWL0 VDD VDD RBL VGND0 VDD 0 sram_bitcell
XC0_1 WWL0 RWL0 VDD VDD VDD VGND0 VDD 0 sram_bitcell
XC0_2 WWL0 RWL0 VDD VDD VDD VGND0 VDD 0 sram_bitcell
XC0_3 WWL0 RWL0 VDD VDD VDD VGND0 VDD 0 sram_bitcell
XC0_4 WWL0 RWL0 VDD VDD VDD VGND0 VDD 0 sram_bitcell
XC0_5 WWL0 RWL0 VDD VDD VDD VGND0 VDD 0 sram_bitcell
XC0_6 WWL0 RWL0 VDD VDD VDD VGND0 VDD 0 sram_bitcell
XC0_7 WWL0 RWL0 VDD VDD VDD VGND0 VDD 0 sram_bitcell
XC0_8 WWL0 RWL0 VDD VDD VDD VGND0 VDD 0 sram_bitcell
XC0_9 WWL0 RWL0 VDD VDD VDD VGND0 VDD 0 sram_bitcell
XC0_10 WWL0 RWL0 VDD VDD VDD VGND0 VDD 0 sram_bitcell
XC0_11 WWL0 RWL0 VDD VDD VDD VGND0 VDD 0 sram_bitcell
XC0_12 WWL0 RWL0 VDD VDD VDD VGND0 VDD 0 sram_bitcell
XC0_13 WWL0 RWL0 VDD VDD VDD VGND0 VDD 0 sram_bitcell
XC0_14 WWL0 RWL0 VDD VDD VDD VGND0 VDD 0 sram_bitcell
XC0_15 WWL0 RWL0 VDD VDD VDD VGND0 VDD 0 sram_bitcell
XRD1 SEL1 0 RPH WWL1 RWL1 VGND1 VDD 0 sram_row_driver
CWWWL1 WWL1 0 32f
CWRWL1 RWL1 0 32f
CWVGND1 VGND1 0 40f
XC1 WWL1 RWL1 VDD VDD RBL VGND1 VDD 0 sram_bitcell
XC1_1 WWL1 RWL1 VDD VDD VDD VGND1 VDD 0 sram_bitcell
XC1_2 WWL1 RWL1 VDD VDD VDD VGND1 VDD 0 sram_bitcell
XC1_3 WWL1 RWL1 VDD VDD VDD VGND1 VDD 0 sram_bitcell
XC1_4 WWL1 RWL1 VDD VDD VDD VGND1 VDD 0 sram_bitcell
XC1_5 WWL1 RWL1 VDD VDD VDD VGND1 VDD 0 sram_bitcell
XC1_6 WWL1 RWL1 VDD VDD VDD VGND1 VDD 0 sram_bitcell
XC1_7 WWL1 RWL1 VDD VDD VDD VGND1 VDD 0 sram_bitcell
XC1_8 WWL1 RWL1 VDD VDD VDD VGND1 VDD 0 sram_bitcell
XC1_9 WWL1 RWL1 VDD VDD VDD VGND1 VDD 0 sram_bitcell
XC1_10 WWL1 RWL1 VDD VDD VDD VGND1 VDD 0 sram_bitcell
XC1_11 WWL1 RWL1 VDD VDD VDD VGND1 VDD 0 sram_bitcell
XC1_12 WWL1 RWL1 VDD VDD VDD VGND1 VDD 0 sram_bitcell
XC1_13 WWL1 RWL1 VDD VDD VDD VGND1 VDD 0 sram_bitcell
XC1_14 WWL1 RWL1 VDD VDD VDD VGND1 VDD 0 sram_bitcell
XC1_15 WWL1 RWL1 VDD VDD VDD VGND1 VDD 0 sram_bitcell

* Rows 2 to 15 unselected and storing 1, each cell on a sixteenth of a row's foot and VGND wire
XC2 0 0 VDD VDD RBL VGND2 VDD 0 sram_bitcell
XF2 VGND2 0 0 0 sg13_lv_nmos w=0.875u l=0.13u ng=1
CV2 VGND2 0 2.5f
XC3 0 0 VDD VDD RBL VGND3 VDD 0 sram_bitcell
XF3 VGND3 0 0 0 sg13_lv_nmos w=0.875u l=0.13u ng=1
CV3 VGND3 0 2.5f
XC4 0 0 VDD VDD RBL VGND4 VDD 0 sram_bitcell
XF4 VGND4 0 0 0 sg13_lv_nmos w=0.875u l=0.13u ng=1
CV4 VGND4 0 2.5f
XC5 0 0 VDD VDD RBL VGND5 VDD 0 sram_bitcell
XF5 VGND5 0 0 0 sg13_lv_nmos w=0.875u l=0.13u ng=1
CV5 VGND5 0 2.5f
XC6 0 0 VDD VDD RBL VGND6 VDD 0 sram_bitcell
XF6 VGND6 0 0 0 sg13_lv_nmos w=0.875u l=0.13u ng=1
CV6 VGND6 0 2.5f
XC7 0 0 VDD VDD RBL VGND7 VDD 0 sram_bitcell
XF7 VGND7 0 0 0 sg13_lv_nmos w=0.875u l=0.13u ng=1
CV7 VGND7 0 2.5f
XC8 0 0 VDD VDD RBL VGND8 VDD 0 sram_bitcell
XF8 VGND8 0 0 0 sg13_lv_nmos w=0.875u l=0.13u ng=1
CV8 VGND8 0 2.5f
XC9 0 0 VDD VDD RBL VGND9 VDD 0 sram_bitcell
XF9 VGND9 0 0 0 sg13_lv_nmos w=0.875u l=0.13u ng=1
CV9 VGND9 0 2.5f
XC10 0 0 VDD VDD RBL VGND10 VDD 0 sram_bitcell
XF10 VGND10 0 0 0 sg13_lv_nmos w=0.875u l=0.13u ng=1
CV10 VGND10 0 2.5f
XC11 0 0 VDD VDD RBL VGND11 VDD 0 sram_bitcell
XF11 VGND11 0 0 0 sg13_lv_nmos w=0.875u l=0.13u ng=1
CV11 VGND11 0 2.5f
XC12 0 0 VDD VDD RBL VGND12 VDD 0 sram_bitcell
XF12 VGND12 0 0 0 sg13_lv_nmos w=0.875u l=0.13u ng=1
CV12 VGND12 0 2.5f
XC13 0 0 VDD VDD RBL VGND13 VDD 0 sram_bitcell
XF13 VGND13 0 0 0 sg13_lv_nmos w=0.875u l=0.13u ng=1
CV13 VGND13 0 2.5f
XC14 0 0 VDD VDD RBL VGND14 VDD 0 sram_bitcell
XF14 VGND14 0 0 0 sg13_lv_nmos w=0.875u l=0.13u ng=1
CV14 VGND14 0 2.5f
XC15 0 0 VDD VDD RBL VGND15 VDD 0 sram_bitcell
XF15 VGND15 0 0 0 sg13_lv_nmos w=0.875u l=0.13u ng=1
CV15 VGND15 0 2.5f

* cells, and Q high before the read of a 0
.ic v(xc0.q)={vdd} v(xc0.qb)=0 v(xc1.q)=0 v(xc1.qb)={vdd} v(xc2.q)={vdd} v(xc2.qb)=0 v(xc3.q)={vdd} v(xc3.qb)=0
.ic v(xc4.q)={vdd} v(xc4.qb)=0 v(xc5.q)={vdd} v(xc5.qb)=0 v(xc6.q)={vdd} v(xc6.qb)=0 v(xc7.q)={vdd} v(xc7.qb)=0
.ic v(xc8.q)={vdd} v(xc8.qb)=0 v(xc9.q)={vdd} v(xc9.qb)=0 v(xc10.q)={vdd} v(xc10.qb)=0 v(xc11.q)={vdd} v(xc11.qb)=0
.ic v(xc12.q)={vdd} v(xc12.qb)=0 v(xc13.q)={vdd} v(xc13.qb)=0 v(xc14.q)={vdd} v(xc14.qb)=0 v(xc15.q)={vdd} v(xc15.qb)=0
.ic v(xc0_1.q)={vdd} v(xc0_1.qb)=0 v(xc0_2.q)={vdd} v(xc0_2.qb)=0 v(xc0_3.q)={vdd} v(xc0_3.qb)=0 v(xc0_4.q)={vdd} v(xc0_4.qb)=0
.ic v(xc0_5.q)={vdd} v(xc0_5.qb)=0 v(xc0_6.q)={vdd} v(xc0_6.qb)=0 v(xc0_7.q)={vdd} v(xc0_7.qb)=0 v(xc0_8.q)={vdd} v(xc0_8.qb)=0
.ic v(xc0_9.q)={vdd} v(xc0_9.qb)=0 v(xc0_10.q)={vdd} v(xc0_10.qb)=0 v(xc0_11.q)={vdd} v(xc0_11.qb)=0 v(xc0_12.q)={vdd} v(xc0_12.qb)=0
.ic v(xc0_13.q)={vdd} v(xc0_13.qb)=0 v(xc0_14.q)={vdd} v(xc0_14.qb)=0 v(xc0_15.q)={vdd} v(xc0_15.qb)=0 v(xc1_1.q)={vdd} v(xc1_1.qb)=0
.ic v(xc1_2.q)={vdd} v(xc1_2.qb)=0 v(xc1_3.q)={vdd} v(xc1_3.qb)=0 v(xc1_4.q)={vdd} v(xc1_4.qb)=0 v(xc1_5.q)={vdd} v(xc1_5.qb)=0
.ic v(xc1_6.q)={vdd} v(xc1_6.qb)=0 v(xc1_7.q)={vdd} v(xc1_7.qb)=0 v(xc1_8.q)={vdd} v(xc1_8.qb)=0 v(xc1_9.q)={vdd} v(xc1_9.qb)=0
.ic v(xc1_10.q)={vdd} v(xc1_10.qb)=0 v(xc1_11.q)={vdd} v(xc1_11.qb)=0 v(xc1_12.q)={vdd} v(xc1_12.qb)=0 v(xc1_13.q)={vdd} v(xc1_13.qb)=0
.ic v(xc1_14.q)={vdd} v(xc1_14.qb)=0 v(xc1_15.q)={vdd} v(xc1_15.qb)=0
.ic v(xs.dec_set)=0 v(xs.dec_reset)={vdd}
.option noopiter

.control
tran 20p 29n
let half = v(VDD)[0] / 2
let low = v(VDD)[0] / 5
let high = v(VDD)[0] * 4 / 5
* floating RBL
meas tran rbl_leak_start find v(RBL) at=1.2n
meas tran rbl_leak_end find v(RBL) at=3.2n
meas tran rbl_pulse_start find v(RBL) at=3.2n
meas tran rbl_pulse_end find v(RBL) at=4.4n
* read of a 0
meas tran vref_zero find v(VREF) at=8.5n
meas tran sae_zero when v(SAE)=$&half rise=1 td=8.5n
let before = sae_zero - 10p
let early = sae_zero - 100p
let after = sae_zero + 300p
meas tran rbl_zero find v(RBL) at=$&before
meas tran ref_zero find v(REF) at=$&before
meas tran rbl_zero_early find v(RBL) at=$&early
meas tran ref_zero_early find v(REF) at=$&early
meas tran rbl_zero_kicked min v(RBL) from=$&sae_zero to=$&after
meas tran ref_zero_kicked min v(REF) from=$&sae_zero to=$&after
meas tran set_zero when v(xs.set)=$&half rise=1 td=8.5n
meas tran q_zero when v(Q)=$&half fall=1 td=8.5n
meas tran q_zero_high when v(Q)=$&high fall=1 td=8.5n
meas tran q_zero_low when v(Q)=$&low fall=1 td=8.5n
* read of a 0 with RBL pulled lower
meas tran vref_near find v(VREF) at=16.5n
meas tran sae_near when v(SAE)=$&half rise=1 td=16.5n
let before = sae_near - 10p
meas tran rbl_near find v(RBL) at=$&before
meas tran ref_near find v(REF) at=$&before
meas tran set_near when v(xs.set)=$&half rise=1 td=16.5n
* read of a 1
meas tran vref_one find v(VREF) at=24.5n
meas tran rwl_one when v(RWL0)=$&half rise=1 td=24.5n
meas tran sae_one when v(SAE)=$&half rise=1 td=24.5n
let before = sae_one - 10p
meas tran rbl_one_rwl find v(RBL) at=$&rwl_one
meas tran rbl_one find v(RBL) at=$&before
meas tran ref_one find v(REF) at=$&before
meas tran reset_one when v(xs.reset)=$&half rise=1 td=24.5n
meas tran q_one when v(Q)=$&half rise=1 td=24.5n
meas tran q_one_low when v(Q)=$&low rise=1 td=24.5n
meas tran q_one_high when v(Q)=$&high rise=1 td=24.5n
print half
.endc
.end
