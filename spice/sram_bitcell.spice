* sram_bitcell: 6T storage core with a decoupled two-device read stack
.subckt sram_bitcell WWL RWL BL BLB RBL VGND VDD VSS
* storage core
XPU1 Q QB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XPD1 Q QB VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
XPU2 QB Q VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XPD2 QB Q VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
* write access
XPG1 BL WWL Q VSS sg13_lv_nmos w=0.28u l=0.13u ng=1
XPG2 BLB WWL QB VSS sg13_lv_nmos w=0.28u l=0.13u ng=1
* read stack, sized for 20 uA at slow_cold with RBL at VREF and VGND at 50 mV (23 uA)
* RA at minimum length, where the kit's halo gives the highest threshold and 3 times less leakage than at 0.2u
XRA RBL RWL MID VSS sg13_lv_nmos w=0.25u l=0.13u ng=1
* RD long, so the read current spreads 2.2 times from slow_cold to fast_hot rather than 3
XRD MID Q VGND VSS sg13_lv_nmos w=0.4u l=0.5u ng=1
.ends sram_bitcell
