* Three fingers of one device, one drawn the other way round, and five neighbours
* that differ in one thing each
.subckt cell A B G H VDD VSS
X0 A G B VSS sg13_lv_nmos ad=0.2p pd=1.4u as=0.3p ps=2.9u w=1u l=0.13u pre_layout=0
X1 A G B VSS sg13_lv_nmos ad=0.2p pd=1.4u as=0 ps=0 w=1u l=0.13u pre_layout=0
X2 B G A VSS sg13_lv_nmos ad=0.5p pd=3.2u as=0.1p ps=1.2u w=1u l=0.13u pre_layout=0
X3 A H B VSS sg13_lv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.13u pre_layout=0
X4 A G B VDD sg13_lv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.13u pre_layout=0
X5 A G B VSS sg13_lv_nmos ad=0.2p pd=1.4u as=0.2q ps=1.4u w=1u l=0.2u pre_layout=0
X6 A G VSS VSS sg13_lv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.13u pre_layout=0
X7 A G B VSS sg13_lv_pmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.13u pre_layout=0
X8 A G B VSS sg13_lv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=2u l=0.13u pre_layout=0
Cw0 A B 1.5e-16
Cw1 A VSS 2.25e-15
Cw2 G VSS 3e-17
.ends cell
