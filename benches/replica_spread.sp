replica_spread: one cell's read current, the replica's current and the detector's trip, for their spread over seeds
VDD VDD 0 {vdd}

* one cell reading a 1, RBL held at VREF's level and VGND at ground
VRBL RBLC 0 {vdd-vref_drop}
VVGND VGNDC 0 0
XCELL 0 VDD VDD VDD RBLC VGNDC VDD 0 sram_bitcell

* the replica reading, its bitline held at the same level
VRBLR RBLR 0 {vdd-vref_drop}
XREP VDD RBLR DONE VDD 0 sram_replica

* A second replica idle, its bitline ramped down 0.1 mV a picosecond, slow enough
* that the detector's output crosses half the supply at its static trip.
VRAMP RBLT 0 pwl(0 {vdd} 1n {vdd} 11n 0)
XTRIP 0 RBLT DONET VDD 0 sram_replica
CDONE DONET 0 5f

.ic v(xcell.q)={vdd} v(xcell.qb)=0
.tran 10p 11n
.meas tran cell_current avg par('-i(vrbl)') from=0.5n to=1n
.meas tran replica_current avg par('-i(vrblr)') from=0.5n to=1n
.meas tran trip_v find v(RBLT) when v(DONET)='vdd/2' rise=1
.meas tran cell_current_ua param='cell_current*1e6'
.meas tran replica_current_ua param='replica_current*1e6'
.meas tran replica_ratio param='replica_current/cell_current'
.meas tran trip_mv param='trip_v*1e3'
.end
