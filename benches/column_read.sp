* column_read: one column with 16 cells, REF match, SAE kick, trim step and read timing

* supplies and reference
VDD VDD 0 {vdd}
VSS VSS 0 0
VREF_SRC VREF_SRC 0 {vdd-vref_drop}
RVREF VREF_SRC VREF 1k

* Cycles of 10 ns start at 10 ns. Cycles 1 to 10 are calibration cycles, with
* SMP and CAL open from 0.5 ns and SAE at 1.9 ns:
*   1  code 16, equal 1 V steps into RBL and REF through 2 fF (capacitance)
*   2 to 9  codes 16, 15, 31 and 0, each at two inputs stepped into RBL
*   10 code 15 with SRCH, no input
* Cycles 11 to 13 read row 0 (a 1), row 1 (a 0, SAE kick) and row 0 again at code 16.
VCAL CAL_SRC 0 pwl(0n {vdd} 10.5n {vdd} 10.6n 0 15.3n 0 15.4n {vdd} 20.5n {vdd} 20.6n 0 25.3n 0 25.4n {vdd} 30.5n {vdd} 30.6n 0 35.3n 0 35.4n {vdd} 40.5n {vdd} 40.6n 0 45.3n 0 45.4n {vdd} 50.5n {vdd} 50.6n 0 55.3n 0 55.4n {vdd} 60.5n {vdd} 60.6n 0 65.3n 0 65.4n {vdd} 70.5n {vdd} 70.6n 0 75.3n 0 75.4n {vdd} 80.5n {vdd} 80.6n 0 85.3n 0 85.4n {vdd} 90.5n {vdd} 90.6n 0 95.3n 0 95.4n {vdd} 100.5n {vdd} 100.6n 0 105.3n 0 105.4n {vdd} 110.5n {vdd} 110.6n 0)
XBCAL CAL CAL_SRC VDD VSS sg13g2_buf_1
VSMP SMP_SRC 0 pwl(0n {vdd} 10.5n {vdd} 10.6n 0 15.3n 0 15.4n {vdd} 20.5n {vdd} 20.6n 0 25.3n 0 25.4n {vdd} 30.5n {vdd} 30.6n 0 35.3n 0 35.4n {vdd} 40.5n {vdd} 40.6n 0 45.3n 0 45.4n {vdd} 50.5n {vdd} 50.6n 0 55.3n 0 55.4n {vdd} 60.5n {vdd} 60.6n 0 65.3n 0 65.4n {vdd} 70.5n {vdd} 70.6n 0 75.3n 0 75.4n {vdd} 80.5n {vdd} 80.6n 0 85.3n 0 85.4n {vdd} 90.5n {vdd} 90.6n 0 95.3n 0 95.4n {vdd} 100.5n {vdd} 100.6n 0 105.3n 0 105.4n {vdd} 110.5n {vdd} 110.6n 0 115.3n 0 115.4n {vdd} 120.5n {vdd} 120.6n 0 125.3n 0 125.4n {vdd} 130.5n {vdd} 130.6n 0 135.3n 0 135.4n {vdd})
XBSMP SMP SMP_SRC VDD VSS sg13g2_buf_1
VPRE_B PRE_B_SRC 0 pwl(0n {vdd} 105.3n {vdd} 105.4n 0 110.5n 0 110.6n {vdd} 115.3n {vdd} 115.4n 0 120.5n 0 120.6n {vdd} 125.3n {vdd} 125.4n 0 130.5n 0 130.6n {vdd} 135.3n {vdd} 135.4n 0)
XBPRE_B PRE_B PRE_B_SRC VDD VSS sg13g2_buf_1
VSAE SAE_SRC 0 pwl(0n 0 11.9n 0 12n {vdd} 15n {vdd} 15.1n 0 21.9n 0 22n {vdd} 25n {vdd} 25.1n 0 31.9n 0 32n {vdd} 35n {vdd} 35.1n 0 41.9n 0 42n {vdd} 45n {vdd} 45.1n 0 51.9n 0 52n {vdd} 55n {vdd} 55.1n 0 61.9n 0 62n {vdd} 65n {vdd} 65.1n 0 71.9n 0 72n {vdd} 75n {vdd} 75.1n 0 81.9n 0 82n {vdd} 85n {vdd} 85.1n 0 91.9n 0 92n {vdd} 95n {vdd} 95.1n 0 101.9n 0 102n {vdd} 105n {vdd} 105.1n 0 111.9n 0 112n {vdd} 115n {vdd} 115.1n 0 121.9n 0 122n {vdd} 125n {vdd} 125.1n 0 131.9n 0 132n {vdd} 135n {vdd} 135.1n 0)
XBSAE SAE SAE_SRC VDD VSS sg13g2_buf_1
VRPH RPH_SRC 0 pwl(0n 0 110.8n 0 110.9n {vdd} 114.8n {vdd} 114.9n 0 120.8n 0 120.9n {vdd} 124.8n {vdd} 124.9n 0 130.8n 0 130.9n {vdd} 134.8n {vdd} 134.9n 0)
XBRPH RPH RPH_SRC VDD VSS sg13g2_buf_1
VSEL0 SEL0_SRC 0 pwl(0n 0 110.3n 0 110.4n {vdd} 120.3n {vdd} 120.4n 0 130.3n 0 130.4n {vdd})
XBSEL0 SEL0 SEL0_SRC VDD VSS sg13g2_buf_1
VSEL1 SEL1_SRC 0 pwl(0n 0 120.3n 0 120.4n {vdd} 130.3n {vdd} 130.4n 0)
XBSEL1 SEL1 SEL1_SRC VDD VSS sg13g2_buf_1
VSRCH SRCH_SRC 0 pwl(0n 0 95.5n 0 95.6n {vdd} 105.5n {vdd} 105.6n 0)
XBSRCH SRCH SRCH_SRC VDD VSS sg13g2_buf_1
VTRIM4 TRIM4_SRC 0 pwl(0n {vdd} 35.5n {vdd} 35.6n 0 55.5n 0 55.6n {vdd} 75.5n {vdd} 75.6n 0 105.5n 0 105.6n {vdd})
XBTRIM4 TRIM4 TRIM4_SRC VDD VSS sg13g2_buf_1
VTRIM3 TRIM3_SRC 0 pwl(0n 0 35.5n 0 35.6n {vdd} 75.5n {vdd} 75.6n 0 95.5n 0 95.6n {vdd} 105.5n {vdd} 105.6n 0)
XBTRIM3 TRIM3 TRIM3_SRC VDD VSS sg13g2_buf_1
VTRIM2 TRIM2_SRC 0 pwl(0n 0 35.5n 0 35.6n {vdd} 75.5n {vdd} 75.6n 0 95.5n 0 95.6n {vdd} 105.5n {vdd} 105.6n 0)
XBTRIM2 TRIM2 TRIM2_SRC VDD VSS sg13g2_buf_1
VTRIM1 TRIM1_SRC 0 pwl(0n 0 35.5n 0 35.6n {vdd} 75.5n {vdd} 75.6n 0 95.5n 0 95.6n {vdd} 105.5n {vdd} 105.6n 0)
XBTRIM1 TRIM1 TRIM1_SRC VDD VSS sg13g2_buf_1
VTRIM0 TRIM0_SRC 0 pwl(0n 0 35.5n 0 35.6n {vdd} 75.5n {vdd} 75.6n 0 95.5n 0 95.6n {vdd} 105.5n {vdd} 105.6n 0)
XBTRIM0 TRIM0 TRIM0_SRC VDD VSS sg13g2_buf_1
VSTEP_RBL STEP_RBL 0 pwl(0n 0 11n 0 11.1n 1 15.5n 1 15.6n 0 21n 0 21.1n 0.11 25.5n 0.11 25.6n 0 31n 0 31.1n -0.11 35.5n -0.11 35.6n 0 41n 0 41.1n 0.11 45.5n 0.11 45.6n 0 51n 0 51.1n -0.11 55.5n -0.11 55.6n 0 61n 0 61.1n 0.75 65.5n 0.75 65.6n 0 71n 0 71.1n 1.25 75.5n 1.25 75.6n 0 81n 0 81.1n -0.75 85.5n -0.75 85.6n 0 91n 0 91.1n -1.25 95.5n -1.25 95.6n 0)
VSTEP_REF STEP_REF 0 pwl(0n 0 11n 0 11.1n 1 15.5n 1 15.6n 0)
CSTEP_RBL STEP_RBL RBL 2f
CSTEP_REF STEP_REF REF 2f
VWPH WPH_SRC 0 0
XBWPH WPH WPH_SRC VDD VSS sg13g2_buf_1
VSEL_IDLE SEL_IDLE_SRC 0 0
XBSEL_IDLE SEL_IDLE SEL_IDLE_SRC VDD VSS sg13g2_buf_1

* column under test and its outputs' loads
XS RBL REF VREF PRE_B SMP CAL SRCH SAE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 DEC Q VDD VSS sram_column_sense
XREF REF VDD VSS sram_ref_load
CQ Q 0 20f
CDEC DEC 0 20f

* 16 cells on RBL, row 0 holds a 1, row 1 a 0, the idle rows a 1 for the most leakage
* RBL wire
CRBL RBL 0 10f
XC0 WWL0 RWL0 VDD VDD RBL VGND0 VDD VSS sram_bitcell
XC1 WWL1 RWL1 VDD VDD RBL VGND1 VDD VSS sram_bitcell
XC2 WWL2 RWL2 VDD VDD RBL VGND2 VDD VSS sram_bitcell
XC3 WWL3 RWL3 VDD VDD RBL VGND3 VDD VSS sram_bitcell
XC4 WWL4 RWL4 VDD VDD RBL VGND4 VDD VSS sram_bitcell
XC5 WWL5 RWL5 VDD VDD RBL VGND5 VDD VSS sram_bitcell
XC6 WWL6 RWL6 VDD VDD RBL VGND6 VDD VSS sram_bitcell
XC7 WWL7 RWL7 VDD VDD RBL VGND7 VDD VSS sram_bitcell
XC8 WWL8 RWL8 VDD VDD RBL VGND8 VDD VSS sram_bitcell
XC9 WWL9 RWL9 VDD VDD RBL VGND9 VDD VSS sram_bitcell
XC10 WWL10 RWL10 VDD VDD RBL VGND10 VDD VSS sram_bitcell
XC11 WWL11 RWL11 VDD VDD RBL VGND11 VDD VSS sram_bitcell
XC12 WWL12 RWL12 VDD VDD RBL VGND12 VDD VSS sram_bitcell
XC13 WWL13 RWL13 VDD VDD RBL VGND13 VDD VSS sram_bitcell
XC14 WWL14 RWL14 VDD VDD RBL VGND14 VDD VSS sram_bitcell
XC15 WWL15 RWL15 VDD VDD RBL VGND15 VDD VSS sram_bitcell

* row drivers and word-line wires
XR0 SEL0 WPH RPH WWL0 RWL0 VGND0 VDD VSS sram_row_driver
XR1 SEL1 WPH RPH WWL1 RWL1 VGND1 VDD VSS sram_row_driver
XR2 SEL_IDLE WPH RPH WWL2 RWL2 VGND2 VDD VSS sram_row_driver
XR3 SEL_IDLE WPH RPH WWL3 RWL3 VGND3 VDD VSS sram_row_driver
XR4 SEL_IDLE WPH RPH WWL4 RWL4 VGND4 VDD VSS sram_row_driver
XR5 SEL_IDLE WPH RPH WWL5 RWL5 VGND5 VDD VSS sram_row_driver
XR6 SEL_IDLE WPH RPH WWL6 RWL6 VGND6 VDD VSS sram_row_driver
XR7 SEL_IDLE WPH RPH WWL7 RWL7 VGND7 VDD VSS sram_row_driver
XR8 SEL_IDLE WPH RPH WWL8 RWL8 VGND8 VDD VSS sram_row_driver
XR9 SEL_IDLE WPH RPH WWL9 RWL9 VGND9 VDD VSS sram_row_driver
XR10 SEL_IDLE WPH RPH WWL10 RWL10 VGND10 VDD VSS sram_row_driver
XR11 SEL_IDLE WPH RPH WWL11 RWL11 VGND11 VDD VSS sram_row_driver
XR12 SEL_IDLE WPH RPH WWL12 RWL12 VGND12 VDD VSS sram_row_driver
XR13 SEL_IDLE WPH RPH WWL13 RWL13 VGND13 VDD VSS sram_row_driver
XR14 SEL_IDLE WPH RPH WWL14 RWL14 VGND14 VDD VSS sram_row_driver
XR15 SEL_IDLE WPH RPH WWL15 RWL15 VGND15 VDD VSS sram_row_driver
CWWL0 WWL0 0 32f
CRWL0 RWL0 0 32f
CWWL1 WWL1 0 32f
CRWL1 RWL1 0 32f
CWWL2 WWL2 0 32f
CRWL2 RWL2 0 32f
CWWL3 WWL3 0 32f
CRWL3 RWL3 0 32f
CWWL4 WWL4 0 32f
CRWL4 RWL4 0 32f
CWWL5 WWL5 0 32f
CRWL5 RWL5 0 32f
CWWL6 WWL6 0 32f
CRWL6 RWL6 0 32f
CWWL7 WWL7 0 32f
CRWL7 RWL7 0 32f
CWWL8 WWL8 0 32f
CRWL8 RWL8 0 32f
CWWL9 WWL9 0 32f
CRWL9 RWL9 0 32f
CWWL10 WWL10 0 32f
CRWL10 RWL10 0 32f
CWWL11 WWL11 0 32f
CRWL11 RWL11 0 32f
CWWL12 WWL12 0 32f
CRWL12 RWL12 0 32f
CWWL13 WWL13 0 32f
CRWL13 RWL13 0 32f
CWWL14 WWL14 0 32f
CRWL14 RWL14 0 32f
CWWL15 WWL15 0 32f
CRWL15 RWL15 0 32f

* initial state
.ic v(xc0.q)={vdd} v(xc0.qb)=0 v(xc1.q)=0 v(xc1.qb)={vdd}
.ic v(xc2.q)={vdd} v(xc2.qb)=0 v(xc3.q)={vdd} v(xc3.qb)=0 v(xc4.q)={vdd} v(xc4.qb)=0
.ic v(xc5.q)={vdd} v(xc5.qb)=0 v(xc6.q)={vdd} v(xc6.qb)=0 v(xc7.q)={vdd} v(xc7.qb)=0
.ic v(xc8.q)={vdd} v(xc8.qb)=0 v(xc9.q)={vdd} v(xc9.qb)=0 v(xc10.q)={vdd} v(xc10.qb)=0
.ic v(xc11.q)={vdd} v(xc11.qb)=0 v(xc12.q)={vdd} v(xc12.qb)=0 v(xc13.q)={vdd} v(xc13.qb)=0
.ic v(xc14.q)={vdd} v(xc14.qb)=0 v(xc15.q)={vdd} v(xc15.qb)=0
.ic v(xs.dec_set)=0 v(xs.dec_reset)={vdd}

.save v(vdd) v(rbl) v(ref) v(sae) v(q) v(xs.int_rbl) v(xs.int_ref) v(xs.out_rbl) v(xs.out_ref)

.control
tran 10p 140n

meas tran vsup find v(vdd) at=5n
let half = vsup / 2
let level = vsup - 0.4
let vin = v(rbl) - v(ref)
let cm = (v(xs.int_rbl) + v(xs.int_ref)) / 2
let y = v(xs.int_ref) - v(xs.int_rbl)

* SAE and the start of regeneration in every cycle
meas tran ts1 when v(sae)=$&half rise=1 from=11.8n to=12.6n
meas tran ts2 when v(sae)=$&half rise=1 from=21.8n to=22.6n
meas tran ts3 when v(sae)=$&half rise=1 from=31.8n to=32.6n
meas tran ts4 when v(sae)=$&half rise=1 from=41.8n to=42.6n
meas tran ts5 when v(sae)=$&half rise=1 from=51.8n to=52.6n
meas tran ts6 when v(sae)=$&half rise=1 from=61.8n to=62.6n
meas tran ts7 when v(sae)=$&half rise=1 from=71.8n to=72.6n
meas tran ts8 when v(sae)=$&half rise=1 from=81.8n to=82.6n
meas tran ts9 when v(sae)=$&half rise=1 from=91.8n to=92.6n
meas tran ts10 when v(sae)=$&half rise=1 from=101.8n to=102.6n
meas tran ts11 when v(sae)=$&half rise=1 from=111.8n to=112.6n
meas tran ts12 when v(sae)=$&half rise=1 from=121.8n to=122.6n
meas tran ts13 when v(sae)=$&half rise=1 from=131.8n to=132.6n
meas tran vin1 find vin at=$&ts1
meas tran tx1 when cm=$&level fall=1 from=$&ts1 to=14.5n
meas tran y1 find y at=$&tx1
meas tran vin2 find vin at=$&ts2
meas tran tx2 when cm=$&level fall=1 from=$&ts2 to=24.5n
meas tran y2 find y at=$&tx2
meas tran vin3 find vin at=$&ts3
meas tran tx3 when cm=$&level fall=1 from=$&ts3 to=34.5n
meas tran y3 find y at=$&tx3
meas tran vin4 find vin at=$&ts4
meas tran tx4 when cm=$&level fall=1 from=$&ts4 to=44.5n
meas tran y4 find y at=$&tx4
meas tran vin5 find vin at=$&ts5
meas tran tx5 when cm=$&level fall=1 from=$&ts5 to=54.5n
meas tran y5 find y at=$&tx5
meas tran vin6 find vin at=$&ts6
meas tran tx6 when cm=$&level fall=1 from=$&ts6 to=64.5n
meas tran y6 find y at=$&tx6
meas tran vin7 find vin at=$&ts7
meas tran tx7 when cm=$&level fall=1 from=$&ts7 to=74.5n
meas tran y7 find y at=$&tx7
meas tran vin8 find vin at=$&ts8
meas tran tx8 when cm=$&level fall=1 from=$&ts8 to=84.5n
meas tran y8 find y at=$&tx8
meas tran vin9 find vin at=$&ts9
meas tran tx9 when cm=$&level fall=1 from=$&ts9 to=94.5n
meas tran y9 find y at=$&tx9
meas tran vin10 find vin at=$&ts10
meas tran tx10 when cm=$&level fall=1 from=$&ts10 to=104.5n
meas tran y10 find y at=$&tx10

* REF against RBL from equal steps through 2 fF
meas tran rbl_before_step find v(rbl) at=10.95n
meas tran rbl_after_step find v(rbl) at=11.8n
meas tran ref_before_step find v(ref) at=10.95n
meas tran ref_after_step find v(ref) at=11.8n
let cap_rbl = 2 / (rbl_after_step - rbl_before_step) - 2
let cap_ref = 2 / (ref_after_step - ref_before_step) - 2
let cap_ref_minus_rbl = 100 * (cap_ref - cap_rbl) / cap_rbl

* SAE kick in the read of a 0 (cycle 12), from SAE until the latch regenerates.
* RBL sits at its precharge level and REF at VREF as SMP left it, both floating,
* so the input with the larger gate drive takes the larger kick. A fall counts
* positive.
meas tran tx12 when cm=$&level fall=1 from=$&ts12 to=124.5n
meas tran rbl_at_sae find v(rbl) at=$&ts12
meas tran rbl_at_decision find v(rbl) at=$&tx12
meas tran ref_at_sae find v(ref) at=$&ts12
meas tran ref_at_decision find v(ref) at=$&tx12
let kick_rbl = 1000 * (rbl_at_sae - rbl_at_decision)
let kick_ref = 1000 * (ref_at_sae - ref_at_decision)
let kick_common = (kick_rbl + kick_ref) / 2
let kick_differential = kick_rbl - kick_ref
let kick_mismatch = abs(kick_differential)

* the same kick with RBL and REF both at VREF (cycle 1), for comparison
meas tran rbl_equal_at_sae find v(rbl) at=$&ts1
meas tran rbl_equal_at_decision find v(rbl) at=$&tx1
meas tran ref_equal_at_sae find v(ref) at=$&ts1
meas tran ref_equal_at_decision find v(ref) at=$&tx1
let kick_mismatch_equal = 1000 * abs(rbl_equal_at_sae - rbl_equal_at_decision - ref_equal_at_sae + ref_equal_at_decision)

* Thresholds, where y at the start of regeneration crosses zero. y is linear
* in the input over a few steps, so two inputs per code give the crossing. This
* is a quick estimate. It reads the step 40% high at slow_cold, since the DAC
* units lose inversion after that instant, so column_trim's bisection is the
* measure of record.
let gain16 = (y2 - y3) / (vin2 - vin3)
let gain15 = (y4 - y5) / (vin4 - vin5)
let gain31 = (y6 - y7) / (vin6 - vin7)
let gain0 = (y8 - y9) / (vin8 - vin9)
let th16 = 1000 * (vin2 - y2 / gain16)
let th15 = 1000 * (vin4 - y4 / gain15)
let th31 = 1000 * (vin6 - y6 / gain31)
let th0 = 1000 * (vin8 - y8 / gain0)
let th15_search = 1000 * (vin10 - y10 / gain15)
let zero_trim = (th15 + th16) / 2
let trim_step = th16 - th15
let trim_step_mean = (th31 - th0) / 31
let span_up = th31 - zero_trim
let span_down = zero_trim - th0
let trim_span = span_up
if span_down lt span_up
  let trim_span = span_down
end
let search_step = th15 - th15_search

* reads
meas tran q_one find v(q) at=114.7n
meas tran q_zero find v(q) at=124.7n
meas tran q_one_again find v(q) at=134.7n
let reads_correct = (q_one gt half) + (q_zero lt half) + (q_one_again gt half)
meas tran rbl_precharged find v(rbl) at=110.75n
meas tran rbl_read_one find v(rbl) at=$&ts11
meas tran ref_read_one find v(ref) at=$&ts11
let rbl_swing = 1000 * (rbl_precharged - rbl_read_one)
let read_signal = 1000 * (ref_read_one - rbl_read_one)

* SAE to Q, Q falling in cycle 12 and rising in cycle 13
meas tran strongarm_fall when v(xs.out_rbl)=$&half fall=1 from=$&ts12 to=125n
meas tran q_fall when v(q)=$&half fall=1 from=$&ts12 to=125n
meas tran strongarm_rise when v(xs.out_ref)=$&half fall=1 from=$&ts13 to=135n
meas tran q_rise when v(q)=$&half rise=1 from=$&ts13 to=135n
let strongarm = 1e9 * (strongarm_fall - ts12)
if strongarm_rise - ts13 gt strongarm_fall - ts12
  let strongarm = 1e9 * (strongarm_rise - ts13)
end
let latch_driver = 1e9 * (q_fall - strongarm_fall)
if q_rise - strongarm_rise gt q_fall - strongarm_fall
  let latch_driver = 1e9 * (q_rise - strongarm_rise)
end
let sense_to_q = 1e9 * (q_fall - ts12)
if q_rise - ts13 gt q_fall - ts12
  let sense_to_q = 1e9 * (q_rise - ts13)
end

echo "reads_correct = $&reads_correct"
echo "rbl_swing_mv = $&rbl_swing"
echo "read_signal_mv = $&read_signal"
echo "strongarm_ns = $&strongarm"
echo "latch_driver_ns = $&latch_driver"
echo "sense_to_q_ns = $&sense_to_q"
echo "cap_rbl_ff = $&cap_rbl"
echo "cap_ref_ff = $&cap_ref"
echo "cap_ref_minus_rbl_pct = $&cap_ref_minus_rbl"
echo "kick_rbl_mv = $&kick_rbl"
echo "kick_ref_mv = $&kick_ref"
echo "kick_common_mv = $&kick_common"
echo "kick_differential_mv = $&kick_differential"
echo "kick_mismatch_mv = $&kick_mismatch"
echo "kick_mismatch_equal_mv = $&kick_mismatch_equal"
echo "trim_step_mv = $&trim_step"
echo "trim_step_mean_mv = $&trim_step_mean"
echo "trim_span_mv = $&trim_span"
echo "search_step_mv = $&search_step"
echo "offset_zero_trim_mv = $&zero_trim"
.endc

.end
