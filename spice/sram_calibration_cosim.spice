* sram_calibration_cosim: the start-up logic in Icarus through d_cosim, with kit buffers on its outputs
* Supplies come first. ngspice turns a node named like a parameter (vdd) into that parameter
* from the 100th node of a subcircuit call on, which would cut the supply off.
.subckt sram_calibration_cosim VDD VSS CLK RST_N DEC15 DEC14 DEC13 DEC12 DEC11 DEC10 DEC9 DEC8
+ DEC7 DEC6 DEC5 DEC4 DEC3 DEC2 DEC1 DEC0 CAL_EN READY
+ TRIM79 TRIM78 TRIM77 TRIM76 TRIM75 TRIM74 TRIM73 TRIM72 TRIM71 TRIM70
+ TRIM69 TRIM68 TRIM67 TRIM66 TRIM65 TRIM64 TRIM63 TRIM62 TRIM61 TRIM60
+ TRIM59 TRIM58 TRIM57 TRIM56 TRIM55 TRIM54 TRIM53 TRIM52 TRIM51 TRIM50
+ TRIM49 TRIM48 TRIM47 TRIM46 TRIM45 TRIM44 TRIM43 TRIM42 TRIM41 TRIM40
+ TRIM39 TRIM38 TRIM37 TRIM36 TRIM35 TRIM34 TRIM33 TRIM32 TRIM31 TRIM30
+ TRIM29 TRIM28 TRIM27 TRIM26 TRIM25 TRIM24 TRIM23 TRIM22 TRIM21 TRIM20
+ TRIM19 TRIM18 TRIM17 TRIM16 TRIM15 TRIM14 TRIM13 TRIM12 TRIM11 TRIM10
+ TRIM9 TRIM8 TRIM7 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0

* input thresholds at half the supply
AIN [CLK RST_N DEC15 DEC14 DEC13 DEC12 DEC11 DEC10 DEC9 DEC8 DEC7 DEC6 DEC5 DEC4 DEC3 DEC2 DEC1 DEC0]
+ [clk_d rst_n_d dec15_d dec14_d dec13_d dec12_d dec11_d dec10_d dec9_d dec8_d dec7_d dec6_d dec5_d dec4_d dec3_d dec2_d dec1_d dec0_d] calibration_input
.model calibration_input adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p

* Port order is the module's, inputs then outputs, each vector MSB first.
ALOGIC [clk_d rst_n_d dec15_d dec14_d dec13_d dec12_d dec11_d dec10_d dec9_d dec8_d dec7_d dec6_d dec5_d dec4_d dec3_d dec2_d dec1_d dec0_d]
+ [cal_en_d trim79_d trim78_d trim77_d trim76_d trim75_d trim74_d trim73_d trim72_d trim71_d trim70_d trim69_d trim68_d trim67_d trim66_d trim65_d
+ trim64_d trim63_d trim62_d trim61_d trim60_d trim59_d trim58_d trim57_d trim56_d trim55_d trim54_d trim53_d trim52_d trim51_d trim50_d trim49_d
+ trim48_d trim47_d trim46_d trim45_d trim44_d trim43_d trim42_d trim41_d trim40_d trim39_d trim38_d trim37_d trim36_d trim35_d trim34_d trim33_d
+ trim32_d trim31_d trim30_d trim29_d trim28_d trim27_d trim26_d trim25_d trim24_d trim23_d trim22_d trim21_d trim20_d trim19_d trim18_d trim17_d
+ trim16_d trim15_d trim14_d trim13_d trim12_d trim11_d trim10_d trim9_d trim8_d trim7_d trim6_d trim5_d trim4_d trim3_d trim2_d trim1_d
+ trim0_d ready_d] calibration_logic
.model calibration_logic d_cosim simulation="ivlng" delay=100p
+ sim_args=["$ROOT/build/rtl/sram_calibration.vvp"]

* rail levels, an unknown bit at half the supply
AOUT [cal_en_d trim79_d trim78_d trim77_d trim76_d trim75_d trim74_d trim73_d trim72_d trim71_d trim70_d trim69_d trim68_d trim67_d trim66_d trim65_d
+ trim64_d trim63_d trim62_d trim61_d trim60_d trim59_d trim58_d trim57_d trim56_d trim55_d trim54_d trim53_d trim52_d trim51_d trim50_d trim49_d
+ trim48_d trim47_d trim46_d trim45_d trim44_d trim43_d trim42_d trim41_d trim40_d trim39_d trim38_d trim37_d trim36_d trim35_d trim34_d trim33_d
+ trim32_d trim31_d trim30_d trim29_d trim28_d trim27_d trim26_d trim25_d trim24_d trim23_d trim22_d trim21_d trim20_d trim19_d trim18_d trim17_d
+ trim16_d trim15_d trim14_d trim13_d trim12_d trim11_d trim10_d trim9_d trim8_d trim7_d trim6_d trim5_d trim4_d trim3_d trim2_d trim1_d
+ trim0_d ready_d]
+ [cal_en_a trim79_a trim78_a trim77_a trim76_a trim75_a trim74_a trim73_a trim72_a trim71_a trim70_a trim69_a trim68_a trim67_a trim66_a trim65_a
+ trim64_a trim63_a trim62_a trim61_a trim60_a trim59_a trim58_a trim57_a trim56_a trim55_a trim54_a trim53_a trim52_a trim51_a trim50_a trim49_a
+ trim48_a trim47_a trim46_a trim45_a trim44_a trim43_a trim42_a trim41_a trim40_a trim39_a trim38_a trim37_a trim36_a trim35_a trim34_a trim33_a
+ trim32_a trim31_a trim30_a trim29_a trim28_a trim27_a trim26_a trim25_a trim24_a trim23_a trim22_a trim21_a trim20_a trim19_a trim18_a trim17_a
+ trim16_a trim15_a trim14_a trim13_a trim12_a trim11_a trim10_a trim9_a trim8_a trim7_a trim6_a trim5_a trim4_a trim3_a trim2_a trim1_a
+ trim0_a ready_a] calibration_output
.model calibration_output dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=50p t_fall=50p

* output buffers
XBCAL_EN CAL_EN cal_en_a VDD VSS sg13g2_buf_1
XBREADY READY ready_a VDD VSS sg13g2_buf_1
XBTRIM79 TRIM79 trim79_a VDD VSS sg13g2_buf_1
XBTRIM78 TRIM78 trim78_a VDD VSS sg13g2_buf_1
XBTRIM77 TRIM77 trim77_a VDD VSS sg13g2_buf_1
XBTRIM76 TRIM76 trim76_a VDD VSS sg13g2_buf_1
XBTRIM75 TRIM75 trim75_a VDD VSS sg13g2_buf_1
XBTRIM74 TRIM74 trim74_a VDD VSS sg13g2_buf_1
XBTRIM73 TRIM73 trim73_a VDD VSS sg13g2_buf_1
XBTRIM72 TRIM72 trim72_a VDD VSS sg13g2_buf_1
XBTRIM71 TRIM71 trim71_a VDD VSS sg13g2_buf_1
XBTRIM70 TRIM70 trim70_a VDD VSS sg13g2_buf_1
XBTRIM69 TRIM69 trim69_a VDD VSS sg13g2_buf_1
XBTRIM68 TRIM68 trim68_a VDD VSS sg13g2_buf_1
XBTRIM67 TRIM67 trim67_a VDD VSS sg13g2_buf_1
XBTRIM66 TRIM66 trim66_a VDD VSS sg13g2_buf_1
XBTRIM65 TRIM65 trim65_a VDD VSS sg13g2_buf_1
XBTRIM64 TRIM64 trim64_a VDD VSS sg13g2_buf_1
XBTRIM63 TRIM63 trim63_a VDD VSS sg13g2_buf_1
XBTRIM62 TRIM62 trim62_a VDD VSS sg13g2_buf_1
XBTRIM61 TRIM61 trim61_a VDD VSS sg13g2_buf_1
XBTRIM60 TRIM60 trim60_a VDD VSS sg13g2_buf_1
XBTRIM59 TRIM59 trim59_a VDD VSS sg13g2_buf_1
XBTRIM58 TRIM58 trim58_a VDD VSS sg13g2_buf_1
XBTRIM57 TRIM57 trim57_a VDD VSS sg13g2_buf_1
XBTRIM56 TRIM56 trim56_a VDD VSS sg13g2_buf_1
XBTRIM55 TRIM55 trim55_a VDD VSS sg13g2_buf_1
XBTRIM54 TRIM54 trim54_a VDD VSS sg13g2_buf_1
XBTRIM53 TRIM53 trim53_a VDD VSS sg13g2_buf_1
XBTRIM52 TRIM52 trim52_a VDD VSS sg13g2_buf_1
XBTRIM51 TRIM51 trim51_a VDD VSS sg13g2_buf_1
XBTRIM50 TRIM50 trim50_a VDD VSS sg13g2_buf_1
XBTRIM49 TRIM49 trim49_a VDD VSS sg13g2_buf_1
XBTRIM48 TRIM48 trim48_a VDD VSS sg13g2_buf_1
XBTRIM47 TRIM47 trim47_a VDD VSS sg13g2_buf_1
XBTRIM46 TRIM46 trim46_a VDD VSS sg13g2_buf_1
XBTRIM45 TRIM45 trim45_a VDD VSS sg13g2_buf_1
XBTRIM44 TRIM44 trim44_a VDD VSS sg13g2_buf_1
XBTRIM43 TRIM43 trim43_a VDD VSS sg13g2_buf_1
XBTRIM42 TRIM42 trim42_a VDD VSS sg13g2_buf_1
XBTRIM41 TRIM41 trim41_a VDD VSS sg13g2_buf_1
XBTRIM40 TRIM40 trim40_a VDD VSS sg13g2_buf_1
XBTRIM39 TRIM39 trim39_a VDD VSS sg13g2_buf_1
XBTRIM38 TRIM38 trim38_a VDD VSS sg13g2_buf_1
XBTRIM37 TRIM37 trim37_a VDD VSS sg13g2_buf_1
XBTRIM36 TRIM36 trim36_a VDD VSS sg13g2_buf_1
XBTRIM35 TRIM35 trim35_a VDD VSS sg13g2_buf_1
XBTRIM34 TRIM34 trim34_a VDD VSS sg13g2_buf_1
XBTRIM33 TRIM33 trim33_a VDD VSS sg13g2_buf_1
XBTRIM32 TRIM32 trim32_a VDD VSS sg13g2_buf_1
XBTRIM31 TRIM31 trim31_a VDD VSS sg13g2_buf_1
XBTRIM30 TRIM30 trim30_a VDD VSS sg13g2_buf_1
XBTRIM29 TRIM29 trim29_a VDD VSS sg13g2_buf_1
XBTRIM28 TRIM28 trim28_a VDD VSS sg13g2_buf_1
XBTRIM27 TRIM27 trim27_a VDD VSS sg13g2_buf_1
XBTRIM26 TRIM26 trim26_a VDD VSS sg13g2_buf_1
XBTRIM25 TRIM25 trim25_a VDD VSS sg13g2_buf_1
XBTRIM24 TRIM24 trim24_a VDD VSS sg13g2_buf_1
XBTRIM23 TRIM23 trim23_a VDD VSS sg13g2_buf_1
XBTRIM22 TRIM22 trim22_a VDD VSS sg13g2_buf_1
XBTRIM21 TRIM21 trim21_a VDD VSS sg13g2_buf_1
XBTRIM20 TRIM20 trim20_a VDD VSS sg13g2_buf_1
XBTRIM19 TRIM19 trim19_a VDD VSS sg13g2_buf_1
XBTRIM18 TRIM18 trim18_a VDD VSS sg13g2_buf_1
XBTRIM17 TRIM17 trim17_a VDD VSS sg13g2_buf_1
XBTRIM16 TRIM16 trim16_a VDD VSS sg13g2_buf_1
XBTRIM15 TRIM15 trim15_a VDD VSS sg13g2_buf_1
XBTRIM14 TRIM14 trim14_a VDD VSS sg13g2_buf_1
XBTRIM13 TRIM13 trim13_a VDD VSS sg13g2_buf_1
XBTRIM12 TRIM12 trim12_a VDD VSS sg13g2_buf_1
XBTRIM11 TRIM11 trim11_a VDD VSS sg13g2_buf_1
XBTRIM10 TRIM10 trim10_a VDD VSS sg13g2_buf_1
XBTRIM9 TRIM9 trim9_a VDD VSS sg13g2_buf_1
XBTRIM8 TRIM8 trim8_a VDD VSS sg13g2_buf_1
XBTRIM7 TRIM7 trim7_a VDD VSS sg13g2_buf_1
XBTRIM6 TRIM6 trim6_a VDD VSS sg13g2_buf_1
XBTRIM5 TRIM5 trim5_a VDD VSS sg13g2_buf_1
XBTRIM4 TRIM4 trim4_a VDD VSS sg13g2_buf_1
XBTRIM3 TRIM3 trim3_a VDD VSS sg13g2_buf_1
XBTRIM2 TRIM2 trim2_a VDD VSS sg13g2_buf_1
XBTRIM1 TRIM1 trim1_a VDD VSS sg13g2_buf_1
XBTRIM0 TRIM0 trim0_a VDD VSS sg13g2_buf_1
.ends sram_calibration_cosim
