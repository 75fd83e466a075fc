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
* 16 RA gates, the foot gate, the KICK inverter and 32 fF of wire
XPR3 RWL RWL_B VDD VDD sg13_lv_pmos w=6.0u l=0.13u ng=4
XNR3 RWL RWL_B VSS VSS sg13_lv_nmos w=2.0u l=0.13u ng=2
* Row foot. At 14 um, 16 cells of 53 uA at fast_hot give 43 mV of VGND rise, and the
* foot leaks little enough in hold that the row's own stacks float VGND to 26 to 29 mV.
* It stays at minimum length, where the halo gives the highest threshold, so a longer
* foot of equal rise leaks more. Two in series of twice the width leak as one, since at a
* VGND near kT/q both work as resistors.
XFOOT VGND RWL VSS VSS sg13_lv_nmos w=14u l=0.13u ng=7
* Kick compensation. When RWL falls, the foot's overlap kicks the floating VGND 65 to
* 78 mV below ground. KICK rises only after RWL has fallen and the foot is off, and the
* dummy's channel and overlap charge lift VGND back above ground. A dummy on RWL_B would
* fire while the foot still conducts and lose its charge to VSS.
XPK KICK RWL VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XNK KICK RWL VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* 3 um leaves VGND at 6 to 37 mV 2 ns after the fall, slow_cold to fast_hot
XDUMMY VGND KICK VGND VSS sg13_lv_nmos w=3u l=0.13u ng=1
.ends sram_row_driver
