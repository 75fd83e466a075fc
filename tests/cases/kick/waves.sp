* Stand-in for a column at two SAE kicks, with RBL, REF, SAE and the integrating nodes of XS.
* Capacitance pulses of 30 mV on RBL and 31 mV on REF from 11 to 11.5 ns. SAE crosses half the
* supply at 12 ns and at sae_b. The integrating nodes fall 1 V in 1 ns from each SAE, so their
* mean crosses the supply less 0.4 V 0.4 ns later, the decision. From the first SAE to its
* decision RBL falls from rbl_a by kick_rbl_a and REF from ref_a by kick_ref_a, and from the
* second RBL falls from rbl_b by kick_rbl_b and REF from ref_b by kick_ref_b. After each
* decision both fall 100 mV more, so a kick taken late shows.
VVDD vdd 0 1.32
VSAE sae 0 pwl(0 0 11.95n 0 12.05n 1.32 15n 1.32 15.1n 0
+ {sae_b-50p} 0 {sae_b+50p} 1.32 {sae_b+3n} 1.32 {sae_b+3.1n} 0)
VRBL rbl 0 pwl(0 {rbl_a} 11n {rbl_a} 11.1n {rbl_a+0.03} 11.5n {rbl_a+0.03} 11.6n {rbl_a}
+ 12n {rbl_a} 12.4n {rbl_a-kick_rbl_a} 13n {rbl_a-kick_rbl_a-0.1}
+ {sae_b-1n} {rbl_b} {sae_b} {rbl_b} {sae_b+0.4n} {rbl_b-kick_rbl_b} {sae_b+1n} {rbl_b-kick_rbl_b-0.1})
VREF ref 0 pwl(0 {ref_a} 11n {ref_a} 11.1n {ref_a+0.031} 11.5n {ref_a+0.031} 11.6n {ref_a}
+ 12n {ref_a} 12.4n {ref_a-kick_ref_a} 13n {ref_a-kick_ref_a-0.1}
+ {sae_b-1n} {ref_b} {sae_b} {ref_b} {sae_b+0.4n} {ref_b-kick_ref_b} {sae_b+1n} {ref_b-kick_ref_b-0.1})
.subckt integrating
VINTRBL int_rbl 0 pwl(0 1.32 12n 1.32 13n 0.32 15n 0.32 15.1n 1.32
+ {sae_b} 1.32 {sae_b+1n} 0.32 {sae_b+3n} 0.32 {sae_b+3.1n} 1.32)
VINTREF int_ref 0 pwl(0 1.32 12n 1.32 13n 0.32 15n 0.32 15.1n 1.32
+ {sae_b} 1.32 {sae_b+1n} 0.32 {sae_b+3n} 0.32 {sae_b+3.1n} 1.32)
.ends integrating
XS integrating
RLOADRBL rbl 0 1meg
RLOADREF ref 0 1meg
RLOADSAE sae 0 1meg
