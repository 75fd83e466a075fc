model_control: clock to RPH, RWL, RWLR, DONE, SAE, PRE_B and SMP through sram_control, sram_decoder and sram_replica, read of row 15
* Used by benches/model_compare.py, which adds the corner's header and netlist.
.include ../spice/sram_decoder.spice

* supplies
VDD VDD 0 {vdd}
VDDB VDDB 0 {vdd}

* clock through a kit buffer, edge at 1 ns
VSCLK SCLK 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
XBCLK CLK SCLK VDDB 0 sg13g2_buf_2

* read of row 15 with calibration done
XBCE CE VDDB VDDB 0 sg13g2_buf_1
XBWE WE 0 VDDB 0 sg13g2_buf_1
XBA3 A3 VDDB VDDB 0 sg13g2_buf_1
XBA2 A2 VDDB VDDB 0 sg13g2_buf_1
XBA1 A1 VDDB VDDB 0 sg13g2_buf_1
XBA0 A0 VDDB VDDB 0 sg13g2_buf_1
XRDY READY VDDB VDDB 0 sg13g2_buf_1
XCEN CAL_EN 0 VDDB 0 sg13g2_buf_1

XCTL CLK CE WE A3 A2 A1 A0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 CAL_EN READY AR3 AR2 AR1 AR0 DR15 DR14 DR13 DR12 DR11 DR10 DR9 DR8 DR7 DR6 DR5 DR4 DR3 DR2 DR1 DR0 WPH RPH PRE_B SMP CAL SRCH SAE RWLR_EN DONE VDD 0 sram_control
XDEC AR3 AR2 AR1 AR0 WPH RPH WWL15 WWL14 WWL13 WWL12 WWL11 WWL10 WWL9 WWL8 WWL7 WWL6 WWL5 WWL4 WWL3 WWL2 WWL1 WWL0 RWL15 RWL14 RWL13 RWL12 RWL11 RWL10 RWL9 RWL8 RWL7 RWL6 RWL5 RWL4 RWL3 RWL2 RWL1 RWL0 VGND15 VGND14 VGND13 VGND12 VGND11 VGND10 VGND9 VGND8 VGND7 VGND6 VGND5 VGND4 VGND3 VGND2 VGND1 VGND0 VDD 0 sram_decoder

* replica and its four tiles, as in sram16x16_core
XREP RWLR_EN RBLR DONE VDD 0 sram_replica
XRR0 RBLR VDD 0 sram_ref_load
XRR1 RBLR VDD 0 sram_ref_load
XRR2 RBLR VDD 0 sram_ref_load
XRR3 RBLR VDD 0 sram_ref_load
CWRWLR_EN RWLR_EN 0 32f

* Row 15, 16 cells storing 1 on precharged read bitlines, with its wires lumped. The
* array's 88 ohm of RWL add about 1.4 ps at the far cell, which the deck leaves out.
CWWWL15 WWL15 0 32f
CWRWL15 RWL15 0 32f
CWVGND15 VGND15 0 40f
XC15_0 WWL15 RWL15 VDD VDD VDD VGND15 VDD 0 sram_bitcell
XC15_1 WWL15 RWL15 VDD VDD VDD VGND15 VDD 0 sram_bitcell
XC15_2 WWL15 RWL15 VDD VDD VDD VGND15 VDD 0 sram_bitcell
XC15_3 WWL15 RWL15 VDD VDD VDD VGND15 VDD 0 sram_bitcell
XC15_4 WWL15 RWL15 VDD VDD VDD VGND15 VDD 0 sram_bitcell
XC15_5 WWL15 RWL15 VDD VDD VDD VGND15 VDD 0 sram_bitcell
XC15_6 WWL15 RWL15 VDD VDD VDD VGND15 VDD 0 sram_bitcell
XC15_7 WWL15 RWL15 VDD VDD VDD VGND15 VDD 0 sram_bitcell
XC15_8 WWL15 RWL15 VDD VDD VDD VGND15 VDD 0 sram_bitcell
XC15_9 WWL15 RWL15 VDD VDD VDD VGND15 VDD 0 sram_bitcell
XC15_10 WWL15 RWL15 VDD VDD VDD VGND15 VDD 0 sram_bitcell
XC15_11 WWL15 RWL15 VDD VDD VDD VGND15 VDD 0 sram_bitcell
XC15_12 WWL15 RWL15 VDD VDD VDD VGND15 VDD 0 sram_bitcell
XC15_13 WWL15 RWL15 VDD VDD VDD VGND15 VDD 0 sram_bitcell
XC15_14 WWL15 RWL15 VDD VDD VDD VGND15 VDD 0 sram_bitcell
XC15_15 WWL15 RWL15 VDD VDD VDD VGND15 VDD 0 sram_bitcell

* SAE into the input buffer of each of the 16 columns (1u NMOS, 2u PMOS), and the
* extracted column's SAE wiring, 2.96 fF a column
CWSAE SAE 0 47f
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
XSN15 SAEN15 SAE 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XSP15 SAEN15 SAE VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2

.ic v(xc15_0.q)={vdd} v(xc15_0.qb)=0 v(xc15_1.q)={vdd} v(xc15_1.qb)=0 v(xc15_2.q)={vdd} v(xc15_2.qb)=0 v(xc15_3.q)={vdd} v(xc15_3.qb)=0 v(xc15_4.q)={vdd} v(xc15_4.qb)=0 v(xc15_5.q)={vdd} v(xc15_5.qb)=0 v(xc15_6.q)={vdd} v(xc15_6.qb)=0 v(xc15_7.q)={vdd} v(xc15_7.qb)=0 v(xc15_8.q)={vdd} v(xc15_8.qb)=0 v(xc15_9.q)={vdd} v(xc15_9.qb)=0 v(xc15_10.q)={vdd} v(xc15_10.qb)=0 v(xc15_11.q)={vdd} v(xc15_11.qb)=0 v(xc15_12.q)={vdd} v(xc15_12.qb)=0 v(xc15_13.q)={vdd} v(xc15_13.qb)=0 v(xc15_14.q)={vdd} v(xc15_14.qb)=0 v(xc15_15.q)={vdd} v(xc15_15.qb)=0
.option noopiter

.control
tran 20p 5n
let half = v(VDD)[0] / 2
meas tran t_rwl_ns trig v(CLK) val=$&half rise=1 targ v(RWL15) val=$&half rise=1
meas tran t_sae_ns trig v(CLK) val=$&half rise=1 targ v(SAE) val=$&half rise=1
meas tran t_pre_ns trig v(CLK) val=$&half rise=1 targ v(PRE_B) val=$&half rise=1
meas tran t_smp_ns trig v(CLK) val=$&half rise=1 targ v(SMP) val=$&half fall=1
meas tran t_rph_ns trig v(CLK) val=$&half rise=1 targ v(RPH) val=$&half rise=1
meas tran t_rwlr_ns trig v(CLK) val=$&half rise=1 targ v(xrep.rwlr15) val=$&half rise=1
meas tran t_done_ns trig v(CLK) val=$&half rise=1 targ v(DONE) val=$&half rise=1
meas tran rblr_done_v find v(RBLR) when v(DONE)=$&half rise=1
let t_rwl_ns = t_rwl_ns * 1e9
let t_sae_ns = t_sae_ns * 1e9
let t_pre_ns = t_pre_ns * 1e9
let t_smp_ns = t_smp_ns * 1e9
let t_rph_ns = t_rph_ns * 1e9
let t_rwlr_ns = t_rwlr_ns * 1e9
let t_done_ns = t_done_ns * 1e9
print t_rwl_ns t_sae_ns t_pre_ns t_smp_ns t_rph_ns t_rwlr_ns t_done_ns rblr_done_v
.endc
.end
