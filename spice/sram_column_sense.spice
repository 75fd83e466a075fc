* sram_column_sense: read precharge, REF sampling, trimmed StrongARM latch and output latch of one column
.subckt sram_column_sense RBL REF VREF PRE_B SMP CAL SRCH SAE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 DEC Q VDD VSS

* RBL precharge, small to keep its turn-off kick on RBL low
XPRE RBL PRE_B VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
* REF twin of the precharge, held off
XPRE_REF REF VDD VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1

* switch gate drives, one inverter size for all
XSMP_OFF_N SMP_OFF SMP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XSMP_OFF_P SMP_OFF SMP VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XSMP_ON_N SMP_ON SMP_OFF VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XSMP_ON_P SMP_ON SMP_OFF VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XCAL_OFF_N CAL_OFF CAL VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XCAL_OFF_P CAL_OFF CAL VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XCAL_ON_N CAL_ON CAL_OFF VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XCAL_ON_P CAL_ON CAL_OFF VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1

* SMP switch VREF to REF with half-size dummies
XSMP REF SMP_OFF VREF VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XSMP_DUM_REF REF SMP_ON REF VDD sg13_lv_pmos w=0.25u l=0.13u ng=1
XSMP_DUM_VREF VREF SMP_ON VREF VDD sg13_lv_pmos w=0.25u l=0.13u ng=1
* RBL twin of the SMP switch and its REF dummy, so both inputs carry the same junctions
XSMP_RBL RBL VDD VREF VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XSMP_DUM_RBL RBL VSS RBL VDD sg13_lv_pmos w=0.25u l=0.13u ng=1

* CAL switch RBL to REF with half-size dummies
XCAL REF CAL_OFF RBL VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XCAL_DUM_REF REF CAL_ON REF VDD sg13_lv_pmos w=0.25u l=0.13u ng=1
XCAL_DUM_RBL RBL CAL_ON RBL VDD sg13_lv_pmos w=0.25u l=0.13u ng=1

* local SAE buffer, two stages of fanout 2
XSAE_N_N SAE_N SAE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XSAE_N_P SAE_N SAE VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2
XSAE_I_N SAE_I SAE_N VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XSAE_I_P SAE_I SAE_N VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2

* StrongARM tail, sized for 0.3 ns from SAE at slow_cold with REF kicked down
XTAIL TAIL SAE_I VSS VSS sg13_lv_nmos w=3u l=0.13u ng=3
* Input pair at W/L of 69 and minimum length, so that it integrates in moderate
* inversion and the trim step follows kT/q. It is 9u wide rather than 8u for its
* noise, 430 uV rms at fast_hot against 452 uV on the schematic with the earlier
* 0.15u DAC units, which adds to the residual after trim. This costs 3% of StrongARM delay at slow_cold. The area of 1.17 um2 sets
* a pair offset of 5.1 mV sigma, and its channel charge sets the SAE kick on RBL
* and REF. Each side is drawn as two halves of four fingers in a common-centroid
* quad, so a gradient across the pair cancels.
XIN_RBL_A INT_RBL RBL TAIL VSS sg13_lv_nmos w=4.5u l=0.13u ng=4
XIN_RBL_B INT_RBL RBL TAIL VSS sg13_lv_nmos w=4.5u l=0.13u ng=4
XIN_REF_A INT_REF REF TAIL VSS sg13_lv_nmos w=4.5u l=0.13u ng=4
XIN_REF_B INT_REF REF TAIL VSS sg13_lv_nmos w=4.5u l=0.13u ng=4
* cross-coupled pairs, 0.2u long so that their mismatch stays under the pair's
XLN_RBL OUT_RBL OUT_REF INT_RBL VSS sg13_lv_nmos w=1u l=0.2u ng=1
XLN_REF OUT_REF OUT_RBL INT_REF VSS sg13_lv_nmos w=1u l=0.2u ng=1
XLP_RBL OUT_RBL OUT_REF VDD VDD sg13_lv_pmos w=1u l=0.2u ng=1
XLP_REF OUT_REF OUT_RBL VDD VDD sg13_lv_pmos w=1u l=0.2u ng=1
* reset, small since the integrating nodes recharge in the low half of SAE
XRS_OUT_RBL OUT_RBL SAE_I VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XRS_OUT_REF OUT_REF SAE_I VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XRS_INT_RBL INT_RBL SAE_I VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XRS_INT_REF INT_REF SAE_I VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1

* trim code drives
XT0_OFF_N T0_OFF TRIM0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XT0_OFF_P T0_OFF TRIM0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XT0_ON_N T0_ON T0_OFF VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XT0_ON_P T0_ON T0_OFF VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XT1_OFF_N T1_OFF TRIM1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XT1_OFF_P T1_OFF TRIM1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XT1_ON_N T1_ON T1_OFF VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XT1_ON_P T1_ON T1_OFF VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XT2_OFF_N T2_OFF TRIM2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XT2_OFF_P T2_OFF TRIM2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XT2_ON_N T2_ON T2_OFF VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XT2_ON_P T2_ON T2_OFF VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XT3_OFF_N T3_OFF TRIM3 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=2
XT3_OFF_P T3_OFF TRIM3 VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=2
XT3_ON_N T3_ON T3_OFF VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=2
XT3_ON_P T3_ON T3_OFF VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=2
XT4_OFF_N T4_OFF TRIM4 VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=4
XT4_OFF_P T4_OFF TRIM4 VDD VDD sg13_lv_pmos w=4.8u l=0.13u ng=4
XT4_ON_N T4_ON T4_OFF VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=4
XT4_ON_P T4_ON T4_OFF VDD VDD sg13_lv_pmos w=4.8u l=0.13u ng=4
XS_OFF_N S_OFF SRCH VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XS_OFF_P S_OFF SRCH VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1

* Trim DAC of NMOS gate capacitors on the integrating nodes. A unit is inverted,
* so it loads its node, while its source and drain sit at VSS, and it is depleted
* while they sit at VDD. Bit k moves 2^k units from INT_REF to INT_RBL, which
* raises the threshold, so one code is two units of difference. The unit of
* 0.27u x 0.40u is sized on the extracted column, whose wiring adds about
* 10.7 fF to each integrating node. There it sets a step of 3.09 mV at
* slow_cold, 5.48 mV at typical (the design value of the step at code 15 to 16)
* and 7.44 mV at fast_hot, and 12 seeds give a span of 46.9 mV or more at
* slow_cold. It is long because the overlap part never switches, and because a
* long device has the lower threshold and stays inverted while the integrating
* nodes fall.
XD0_RBL T0_OFF INT_RBL T0_OFF VSS sg13_lv_nmos w=0.27u l=0.40u ng=1
XD0_REF T0_ON INT_REF T0_ON VSS sg13_lv_nmos w=0.27u l=0.40u ng=1
XD1_RBL T1_OFF INT_RBL T1_OFF VSS sg13_lv_nmos w=0.54u l=0.40u ng=2
XD1_REF T1_ON INT_REF T1_ON VSS sg13_lv_nmos w=0.54u l=0.40u ng=2
XD2_RBL T2_OFF INT_RBL T2_OFF VSS sg13_lv_nmos w=1.08u l=0.40u ng=4
XD2_REF T2_ON INT_REF T2_ON VSS sg13_lv_nmos w=1.08u l=0.40u ng=4
XD3_RBL T3_OFF INT_RBL T3_OFF VSS sg13_lv_nmos w=2.16u l=0.40u ng=8
XD3_REF T3_ON INT_REF T3_ON VSS sg13_lv_nmos w=2.16u l=0.40u ng=8
XD4_RBL T4_OFF INT_RBL T4_OFF VSS sg13_lv_nmos w=4.32u l=0.40u ng=16
XD4_REF T4_ON INT_REF T4_ON VSS sg13_lv_nmos w=4.32u l=0.40u ng=16
* Search unit on INT_REF, with an idle twin on INT_RBL. One unit on one node is
* half of the two-unit difference that a code step makes, so SRCH moves the
* threshold by half a step at code 16. It also adds to the common load, so away
* from code 16 the shift follows the ratio of the two nodes' loads, 0.39 steps at
* code 8 and 0.58 at code 24 at typical, on the schematic with 0.15u units.
XDS_REF S_OFF INT_REF S_OFF VSS sg13_lv_nmos w=0.27u l=0.40u ng=1
XDS_RBL VDD INT_RBL VDD VSS sg13_lv_nmos w=0.27u l=0.40u ng=1

* StrongARM output buffers, both low in reset whatever the latch holds, so
* the latch state never loads one output more than the other. The PMOS is
* wide for a fast rising SET or RESET.
XOB_RBL_N SET OUT_RBL VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XOB_RBL_P SET OUT_RBL VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XOB_REF_N RESET OUT_REF VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XOB_REF_P RESET OUT_REF VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1

* NOR set-reset latch, DEC_SET high when RBL is above REF, sized with the
* output inverters for 0.45 ns from the StrongARM to Q at slow_cold
XLA_N1 DEC_SET RESET VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XLA_N2 DEC_SET DEC_RESET VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XLA_P1 LA_M RESET VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2
XLA_P2 DEC_SET DEC_RESET LA_M VDD sg13_lv_pmos w=3u l=0.13u ng=2
XLB_N1 DEC_RESET SET VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XLB_N2 DEC_RESET DEC_SET VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XLB_P1 LB_M SET VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2
XLB_P2 DEC_RESET DEC_SET LB_M VDD sg13_lv_pmos w=3u l=0.13u ng=2

* output drivers, equal on both latch nodes
XDEC_N DEC DEC_RESET VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XDEC_P DEC DEC_RESET VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2
XQ_N Q DEC_SET VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XQ_P Q DEC_SET VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2
.ends sram_column_sense
