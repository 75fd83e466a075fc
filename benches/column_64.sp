* column_64: the column on a 64-word read bitline, SAE kick on RBL and REF in the read of a 0

* supplies and reference
VDD VDD 0 {vdd}
VSS VSS 0 0
VREF_SRC VREF_SRC 0 {vdd-vref_drop}
RVREF VREF_SRC VREF 1k

* One read of a 0 from 10 ns at code 16 with SRCH, so both integrating nodes
* carry equal DAC loads. CAL stays open. PRE_B rises and SMP opens at 10.5 ns,
* so RBL floats at its precharge level and REF at VREF, and SAE fires at 11.9 ns.
* Equal 1 V pulses reach RBL and REF through 2 fF from 11 to 11.5 ns for their
* capacitance, and leave both nodes where they were before SAE.
VCAL CAL_SRC 0 0
XBCAL CAL CAL_SRC VDD VSS sg13g2_buf_1
VSMP SMP_SRC 0 pwl(0n {vdd} 10.5n {vdd} 10.6n 0 15.3n 0 15.4n {vdd})
XBSMP SMP SMP_SRC VDD VSS sg13g2_buf_1
VPRE_B PRE_B_SRC 0 pwl(0n 0 10.5n 0 10.6n {vdd} 15.6n {vdd} 15.7n 0)
XBPRE_B PRE_B PRE_B_SRC VDD VSS sg13g2_buf_1
VSAE SAE_SRC 0 pwl(0n 0 11.9n 0 12n {vdd} 15n {vdd} 15.1n 0)
XBSAE SAE SAE_SRC VDD VSS sg13g2_buf_1
VSRCH SRCH_SRC 0 {vdd}
XBSRCH SRCH SRCH_SRC VDD VSS sg13g2_buf_1
VTRIM_HIGH TRIM_HIGH_SRC 0 {vdd}
XBTRIM_HIGH TRIM_HIGH TRIM_HIGH_SRC VDD VSS sg13g2_buf_1
VTRIM_LOW TRIM_LOW_SRC 0 0
XBTRIM_LOW TRIM_LOW TRIM_LOW_SRC VDD VSS sg13g2_buf_1
VSTEP STEP 0 pwl(0n 0 11n 0 11.1n 1 11.5n 1 11.6n 0)
CSTEP_RBL STEP RBL 2f
CSTEP_REF STEP REF 2f
VIDLE IDLE_SRC 0 0
XBWPH WPH IDLE_SRC VDD VSS sg13g2_buf_1
XBRPH RPH IDLE_SRC VDD VSS sg13g2_buf_1
XBSEL_IDLE SEL_IDLE IDLE_SRC VDD VSS sg13g2_buf_1

* column under test, four REF tiles for 64 rows
XS RBL REF VREF PRE_B SMP CAL SRCH SAE TRIM_HIGH TRIM_LOW TRIM_LOW TRIM_LOW TRIM_LOW DEC Q VDD VSS sram_column_sense
XREF0 REF VDD VSS sram_ref_load
XREF1 REF VDD VSS sram_ref_load
XREF2 REF VDD VSS sram_ref_load
XREF3 REF VDD VSS sram_ref_load
CQ Q 0 20f
CDEC DEC 0 20f

* 64 idle cells holding a 1, and the RBL wire of 64 cell heights. The word-line
* wires are left out, since every row stays idle.
CRBL RBL 0 40f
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
XC16 WWL16 RWL16 VDD VDD RBL VGND16 VDD VSS sram_bitcell
XC17 WWL17 RWL17 VDD VDD RBL VGND17 VDD VSS sram_bitcell
XC18 WWL18 RWL18 VDD VDD RBL VGND18 VDD VSS sram_bitcell
XC19 WWL19 RWL19 VDD VDD RBL VGND19 VDD VSS sram_bitcell
XC20 WWL20 RWL20 VDD VDD RBL VGND20 VDD VSS sram_bitcell
XC21 WWL21 RWL21 VDD VDD RBL VGND21 VDD VSS sram_bitcell
XC22 WWL22 RWL22 VDD VDD RBL VGND22 VDD VSS sram_bitcell
XC23 WWL23 RWL23 VDD VDD RBL VGND23 VDD VSS sram_bitcell
XC24 WWL24 RWL24 VDD VDD RBL VGND24 VDD VSS sram_bitcell
XC25 WWL25 RWL25 VDD VDD RBL VGND25 VDD VSS sram_bitcell
XC26 WWL26 RWL26 VDD VDD RBL VGND26 VDD VSS sram_bitcell
XC27 WWL27 RWL27 VDD VDD RBL VGND27 VDD VSS sram_bitcell
XC28 WWL28 RWL28 VDD VDD RBL VGND28 VDD VSS sram_bitcell
XC29 WWL29 RWL29 VDD VDD RBL VGND29 VDD VSS sram_bitcell
XC30 WWL30 RWL30 VDD VDD RBL VGND30 VDD VSS sram_bitcell
XC31 WWL31 RWL31 VDD VDD RBL VGND31 VDD VSS sram_bitcell
XC32 WWL32 RWL32 VDD VDD RBL VGND32 VDD VSS sram_bitcell
XC33 WWL33 RWL33 VDD VDD RBL VGND33 VDD VSS sram_bitcell
XC34 WWL34 RWL34 VDD VDD RBL VGND34 VDD VSS sram_bitcell
XC35 WWL35 RWL35 VDD VDD RBL VGND35 VDD VSS sram_bitcell
XC36 WWL36 RWL36 VDD VDD RBL VGND36 VDD VSS sram_bitcell
XC37 WWL37 RWL37 VDD VDD RBL VGND37 VDD VSS sram_bitcell
XC38 WWL38 RWL38 VDD VDD RBL VGND38 VDD VSS sram_bitcell
XC39 WWL39 RWL39 VDD VDD RBL VGND39 VDD VSS sram_bitcell
XC40 WWL40 RWL40 VDD VDD RBL VGND40 VDD VSS sram_bitcell
XC41 WWL41 RWL41 VDD VDD RBL VGND41 VDD VSS sram_bitcell
XC42 WWL42 RWL42 VDD VDD RBL VGND42 VDD VSS sram_bitcell
XC43 WWL43 RWL43 VDD VDD RBL VGND43 VDD VSS sram_bitcell
XC44 WWL44 RWL44 VDD VDD RBL VGND44 VDD VSS sram_bitcell
XC45 WWL45 RWL45 VDD VDD RBL VGND45 VDD VSS sram_bitcell
XC46 WWL46 RWL46 VDD VDD RBL VGND46 VDD VSS sram_bitcell
XC47 WWL47 RWL47 VDD VDD RBL VGND47 VDD VSS sram_bitcell
XC48 WWL48 RWL48 VDD VDD RBL VGND48 VDD VSS sram_bitcell
XC49 WWL49 RWL49 VDD VDD RBL VGND49 VDD VSS sram_bitcell
XC50 WWL50 RWL50 VDD VDD RBL VGND50 VDD VSS sram_bitcell
XC51 WWL51 RWL51 VDD VDD RBL VGND51 VDD VSS sram_bitcell
XC52 WWL52 RWL52 VDD VDD RBL VGND52 VDD VSS sram_bitcell
XC53 WWL53 RWL53 VDD VDD RBL VGND53 VDD VSS sram_bitcell
XC54 WWL54 RWL54 VDD VDD RBL VGND54 VDD VSS sram_bitcell
XC55 WWL55 RWL55 VDD VDD RBL VGND55 VDD VSS sram_bitcell
XC56 WWL56 RWL56 VDD VDD RBL VGND56 VDD VSS sram_bitcell
XC57 WWL57 RWL57 VDD VDD RBL VGND57 VDD VSS sram_bitcell
XC58 WWL58 RWL58 VDD VDD RBL VGND58 VDD VSS sram_bitcell
XC59 WWL59 RWL59 VDD VDD RBL VGND59 VDD VSS sram_bitcell
XC60 WWL60 RWL60 VDD VDD RBL VGND60 VDD VSS sram_bitcell
XC61 WWL61 RWL61 VDD VDD RBL VGND61 VDD VSS sram_bitcell
XC62 WWL62 RWL62 VDD VDD RBL VGND62 VDD VSS sram_bitcell
XC63 WWL63 RWL63 VDD VDD RBL VGND63 VDD VSS sram_bitcell

* row drivers
XR0 SEL_IDLE WPH RPH WWL0 RWL0 VGND0 VDD VSS sram_row_driver
XR1 SEL_IDLE WPH RPH WWL1 RWL1 VGND1 VDD VSS sram_row_driver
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
XR16 SEL_IDLE WPH RPH WWL16 RWL16 VGND16 VDD VSS sram_row_driver
XR17 SEL_IDLE WPH RPH WWL17 RWL17 VGND17 VDD VSS sram_row_driver
XR18 SEL_IDLE WPH RPH WWL18 RWL18 VGND18 VDD VSS sram_row_driver
XR19 SEL_IDLE WPH RPH WWL19 RWL19 VGND19 VDD VSS sram_row_driver
XR20 SEL_IDLE WPH RPH WWL20 RWL20 VGND20 VDD VSS sram_row_driver
XR21 SEL_IDLE WPH RPH WWL21 RWL21 VGND21 VDD VSS sram_row_driver
XR22 SEL_IDLE WPH RPH WWL22 RWL22 VGND22 VDD VSS sram_row_driver
XR23 SEL_IDLE WPH RPH WWL23 RWL23 VGND23 VDD VSS sram_row_driver
XR24 SEL_IDLE WPH RPH WWL24 RWL24 VGND24 VDD VSS sram_row_driver
XR25 SEL_IDLE WPH RPH WWL25 RWL25 VGND25 VDD VSS sram_row_driver
XR26 SEL_IDLE WPH RPH WWL26 RWL26 VGND26 VDD VSS sram_row_driver
XR27 SEL_IDLE WPH RPH WWL27 RWL27 VGND27 VDD VSS sram_row_driver
XR28 SEL_IDLE WPH RPH WWL28 RWL28 VGND28 VDD VSS sram_row_driver
XR29 SEL_IDLE WPH RPH WWL29 RWL29 VGND29 VDD VSS sram_row_driver
XR30 SEL_IDLE WPH RPH WWL30 RWL30 VGND30 VDD VSS sram_row_driver
XR31 SEL_IDLE WPH RPH WWL31 RWL31 VGND31 VDD VSS sram_row_driver
XR32 SEL_IDLE WPH RPH WWL32 RWL32 VGND32 VDD VSS sram_row_driver
XR33 SEL_IDLE WPH RPH WWL33 RWL33 VGND33 VDD VSS sram_row_driver
XR34 SEL_IDLE WPH RPH WWL34 RWL34 VGND34 VDD VSS sram_row_driver
XR35 SEL_IDLE WPH RPH WWL35 RWL35 VGND35 VDD VSS sram_row_driver
XR36 SEL_IDLE WPH RPH WWL36 RWL36 VGND36 VDD VSS sram_row_driver
XR37 SEL_IDLE WPH RPH WWL37 RWL37 VGND37 VDD VSS sram_row_driver
XR38 SEL_IDLE WPH RPH WWL38 RWL38 VGND38 VDD VSS sram_row_driver
XR39 SEL_IDLE WPH RPH WWL39 RWL39 VGND39 VDD VSS sram_row_driver
XR40 SEL_IDLE WPH RPH WWL40 RWL40 VGND40 VDD VSS sram_row_driver
XR41 SEL_IDLE WPH RPH WWL41 RWL41 VGND41 VDD VSS sram_row_driver
XR42 SEL_IDLE WPH RPH WWL42 RWL42 VGND42 VDD VSS sram_row_driver
XR43 SEL_IDLE WPH RPH WWL43 RWL43 VGND43 VDD VSS sram_row_driver
XR44 SEL_IDLE WPH RPH WWL44 RWL44 VGND44 VDD VSS sram_row_driver
XR45 SEL_IDLE WPH RPH WWL45 RWL45 VGND45 VDD VSS sram_row_driver
XR46 SEL_IDLE WPH RPH WWL46 RWL46 VGND46 VDD VSS sram_row_driver
XR47 SEL_IDLE WPH RPH WWL47 RWL47 VGND47 VDD VSS sram_row_driver
XR48 SEL_IDLE WPH RPH WWL48 RWL48 VGND48 VDD VSS sram_row_driver
XR49 SEL_IDLE WPH RPH WWL49 RWL49 VGND49 VDD VSS sram_row_driver
XR50 SEL_IDLE WPH RPH WWL50 RWL50 VGND50 VDD VSS sram_row_driver
XR51 SEL_IDLE WPH RPH WWL51 RWL51 VGND51 VDD VSS sram_row_driver
XR52 SEL_IDLE WPH RPH WWL52 RWL52 VGND52 VDD VSS sram_row_driver
XR53 SEL_IDLE WPH RPH WWL53 RWL53 VGND53 VDD VSS sram_row_driver
XR54 SEL_IDLE WPH RPH WWL54 RWL54 VGND54 VDD VSS sram_row_driver
XR55 SEL_IDLE WPH RPH WWL55 RWL55 VGND55 VDD VSS sram_row_driver
XR56 SEL_IDLE WPH RPH WWL56 RWL56 VGND56 VDD VSS sram_row_driver
XR57 SEL_IDLE WPH RPH WWL57 RWL57 VGND57 VDD VSS sram_row_driver
XR58 SEL_IDLE WPH RPH WWL58 RWL58 VGND58 VDD VSS sram_row_driver
XR59 SEL_IDLE WPH RPH WWL59 RWL59 VGND59 VDD VSS sram_row_driver
XR60 SEL_IDLE WPH RPH WWL60 RWL60 VGND60 VDD VSS sram_row_driver
XR61 SEL_IDLE WPH RPH WWL61 RWL61 VGND61 VDD VSS sram_row_driver
XR62 SEL_IDLE WPH RPH WWL62 RWL62 VGND62 VDD VSS sram_row_driver
XR63 SEL_IDLE WPH RPH WWL63 RWL63 VGND63 VDD VSS sram_row_driver

* initial state
.ic v(xc0.q)={vdd} v(xc0.qb)=0 v(xc1.q)={vdd} v(xc1.qb)=0 v(xc2.q)={vdd} v(xc2.qb)=0 v(xc3.q)={vdd} v(xc3.qb)=0
.ic v(xc4.q)={vdd} v(xc4.qb)=0 v(xc5.q)={vdd} v(xc5.qb)=0 v(xc6.q)={vdd} v(xc6.qb)=0 v(xc7.q)={vdd} v(xc7.qb)=0
.ic v(xc8.q)={vdd} v(xc8.qb)=0 v(xc9.q)={vdd} v(xc9.qb)=0 v(xc10.q)={vdd} v(xc10.qb)=0 v(xc11.q)={vdd} v(xc11.qb)=0
.ic v(xc12.q)={vdd} v(xc12.qb)=0 v(xc13.q)={vdd} v(xc13.qb)=0 v(xc14.q)={vdd} v(xc14.qb)=0 v(xc15.q)={vdd} v(xc15.qb)=0
.ic v(xc16.q)={vdd} v(xc16.qb)=0 v(xc17.q)={vdd} v(xc17.qb)=0 v(xc18.q)={vdd} v(xc18.qb)=0 v(xc19.q)={vdd} v(xc19.qb)=0
.ic v(xc20.q)={vdd} v(xc20.qb)=0 v(xc21.q)={vdd} v(xc21.qb)=0 v(xc22.q)={vdd} v(xc22.qb)=0 v(xc23.q)={vdd} v(xc23.qb)=0
.ic v(xc24.q)={vdd} v(xc24.qb)=0 v(xc25.q)={vdd} v(xc25.qb)=0 v(xc26.q)={vdd} v(xc26.qb)=0 v(xc27.q)={vdd} v(xc27.qb)=0
.ic v(xc28.q)={vdd} v(xc28.qb)=0 v(xc29.q)={vdd} v(xc29.qb)=0 v(xc30.q)={vdd} v(xc30.qb)=0 v(xc31.q)={vdd} v(xc31.qb)=0
.ic v(xc32.q)={vdd} v(xc32.qb)=0 v(xc33.q)={vdd} v(xc33.qb)=0 v(xc34.q)={vdd} v(xc34.qb)=0 v(xc35.q)={vdd} v(xc35.qb)=0
.ic v(xc36.q)={vdd} v(xc36.qb)=0 v(xc37.q)={vdd} v(xc37.qb)=0 v(xc38.q)={vdd} v(xc38.qb)=0 v(xc39.q)={vdd} v(xc39.qb)=0
.ic v(xc40.q)={vdd} v(xc40.qb)=0 v(xc41.q)={vdd} v(xc41.qb)=0 v(xc42.q)={vdd} v(xc42.qb)=0 v(xc43.q)={vdd} v(xc43.qb)=0
.ic v(xc44.q)={vdd} v(xc44.qb)=0 v(xc45.q)={vdd} v(xc45.qb)=0 v(xc46.q)={vdd} v(xc46.qb)=0 v(xc47.q)={vdd} v(xc47.qb)=0
.ic v(xc48.q)={vdd} v(xc48.qb)=0 v(xc49.q)={vdd} v(xc49.qb)=0 v(xc50.q)={vdd} v(xc50.qb)=0 v(xc51.q)={vdd} v(xc51.qb)=0
.ic v(xc52.q)={vdd} v(xc52.qb)=0 v(xc53.q)={vdd} v(xc53.qb)=0 v(xc54.q)={vdd} v(xc54.qb)=0 v(xc55.q)={vdd} v(xc55.qb)=0
.ic v(xc56.q)={vdd} v(xc56.qb)=0 v(xc57.q)={vdd} v(xc57.qb)=0 v(xc58.q)={vdd} v(xc58.qb)=0 v(xc59.q)={vdd} v(xc59.qb)=0
.ic v(xc60.q)={vdd} v(xc60.qb)=0 v(xc61.q)={vdd} v(xc61.qb)=0 v(xc62.q)={vdd} v(xc62.qb)=0 v(xc63.q)={vdd} v(xc63.qb)=0
.ic v(xs.dec_set)=0 v(xs.dec_reset)={vdd}

.save v(vdd) v(rbl) v(ref) v(sae) v(xs.int_rbl) v(xs.int_ref)

.control
* Steps of up to 100 ps where nothing switches, less than half the run; the kicks
* moved by 0.1 mV at slow_cold.
tran 10p 16n 0 100p

meas tran vsup find v(vdd) at=5n
let half = vsup / 2
let level = vsup - 0.4
let cm = (v(xs.int_rbl) + v(xs.int_ref)) / 2

* REF against RBL from the rising edges of the pulses, each at its read level
meas tran rbl_before_step find v(rbl) at=10.95n
meas tran rbl_after_step find v(rbl) at=11.45n
meas tran ref_before_step find v(ref) at=10.95n
meas tran ref_after_step find v(ref) at=11.45n
let cap_rbl = 2 / (rbl_after_step - rbl_before_step) - 2
let cap_ref = 2 / (ref_after_step - ref_before_step) - 2
let cap_ref_minus_rbl = 100 * (cap_ref - cap_rbl) / cap_rbl

* SAE kick from SAE until the latch regenerates, a fall counting positive
meas tran sae_rise when v(sae)=$&half rise=1 from=11.8n to=12.6n
meas tran decision when cm=$&level fall=1 from=$&sae_rise to=14.5n
meas tran rbl_at_sae find v(rbl) at=$&sae_rise
meas tran rbl_at_decision find v(rbl) at=$&decision
meas tran ref_at_sae find v(ref) at=$&sae_rise
meas tran ref_at_decision find v(ref) at=$&decision
let kick_rbl = 1000 * (rbl_at_sae - rbl_at_decision)
let kick_ref = 1000 * (ref_at_sae - ref_at_decision)
let kick_common = (kick_rbl + kick_ref) / 2
let kick_differential = kick_rbl - kick_ref
let kick_mismatch = abs(kick_differential)
let input_at_sae = 1000 * (rbl_at_sae - ref_at_sae)

echo "cap_rbl_ff = $&cap_rbl"
echo "cap_ref_ff = $&cap_ref"
echo "cap_ref_minus_rbl_pct = $&cap_ref_minus_rbl"
echo "kick_rbl_mv = $&kick_rbl"
echo "kick_ref_mv = $&kick_ref"
echo "kick_common_mv = $&kick_common"
echo "kick_differential_mv = $&kick_differential"
echo "kick_mismatch_mv = $&kick_mismatch"
echo "input_at_sae_mv = $&input_at_sae"
.endc

.end
