* sram_row_driver: write and read word-line drivers and the row foot
.subckt sram_row_driver SEL WPH RPH WWL RWL VGND VDD VSS
* write word line
XPW1 WWL_B SEL VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
XPW2 WWL_B WPH VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
XNW1 WWL_B SEL NW VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
XNW2 NW WPH VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
* 32 PG gates and 32 fF of wire
XPW3 WWL WWL_B VDD VDD sg13_lv_pmos w=3.0u l=0.13u ng=2
XNW3 WWL WWL_B VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
* read word line
XPR1 RWL_B SEL VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
XPR2 RWL_B RPH VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
XNR1 RWL_B SEL NR VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
XNR2 NR RPH VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
* 16 RA gates, the foot gate and 32 fF of wire
XPR3 RWL RWL_B VDD VDD sg13_lv_pmos w=6.0u l=0.13u ng=4
XNR3 RWL RWL_B VSS VSS sg13_lv_nmos w=2.0u l=0.13u ng=2
* row foot, 16 cells of 51 uA at fast_hot give 38 mV of VGND rise
XFOOT VGND RWL VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8
.ends sram_row_driver
