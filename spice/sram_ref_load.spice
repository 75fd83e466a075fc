* sram_ref_load: the row-dependent load on REF that matches one read bitline of 16 cells
.subckt sram_ref_load REF VDD VSS
* Copies of the RA device of sram_bitcell (w=0.25u l=0.13u), held off with
* their sources on one node as in unselected rows. They must follow any
* resize of the cell's RA, since their junctions carry a third of RBL.
XRA0 REF VSS MID VSS sg13_lv_nmos w=0.25u l=0.13u ng=1
XRA1 REF VSS MID VSS sg13_lv_nmos w=0.25u l=0.13u ng=1
XRA2 REF VSS MID VSS sg13_lv_nmos w=0.25u l=0.13u ng=1
XRA3 REF VSS MID VSS sg13_lv_nmos w=0.25u l=0.13u ng=1
XRA4 REF VSS MID VSS sg13_lv_nmos w=0.25u l=0.13u ng=1
XRA5 REF VSS MID VSS sg13_lv_nmos w=0.25u l=0.13u ng=1
XRA6 REF VSS MID VSS sg13_lv_nmos w=0.25u l=0.13u ng=1
XRA7 REF VSS MID VSS sg13_lv_nmos w=0.25u l=0.13u ng=1
XRA8 REF VSS MID VSS sg13_lv_nmos w=0.25u l=0.13u ng=1
XRA9 REF VSS MID VSS sg13_lv_nmos w=0.25u l=0.13u ng=1
XRA10 REF VSS MID VSS sg13_lv_nmos w=0.25u l=0.13u ng=1
XRA11 REF VSS MID VSS sg13_lv_nmos w=0.25u l=0.13u ng=1
XRA12 REF VSS MID VSS sg13_lv_nmos w=0.25u l=0.13u ng=1
XRA13 REF VSS MID VSS sg13_lv_nmos w=0.25u l=0.13u ng=1
XRA14 REF VSS MID VSS sg13_lv_nmos w=0.25u l=0.13u ng=1
XRA15 REF VSS MID VSS sg13_lv_nmos w=0.25u l=0.13u ng=1
* off twin of the row foot, a sixteenth of its width, so REF leaks through two off devices as RBL does
XFOOT MID VSS VSS VSS sg13_lv_nmos w=0.875u l=0.13u ng=1
* RBL wire of 16 cell heights, 10 fF in MIM and an inverted NMOS gate. The RBL
* wire does not move with the corners, while MIM follows the passives (+-10%)
* and the gate oxide follows the process the other way (-+4%), so we split
* the wire's share 3 to 7 between them and the two shifts cancel.
XWIRE_MIM REF VSS cap_cmim w=1.35u l=1.35u
XWIRE_GATE VSS REF VSS VSS sg13_lv_nmos w=2u l=0.27u ng=2
.ends sram_ref_load
