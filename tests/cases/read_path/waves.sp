* Synthetic read-path waveforms with known margins, for margin_measures in benches/make_benches.py.
* A read of a 1 between 5 and 15 ns and of a 0 after 15 ns. SAE crosses half the supply at
* 7.05 and 17.05 ns, and the StrongARM outputs have split by half the supply at 7.3 and 17.3 ns.
* Inside the windows REF - RBL falls to 250 mV at 7.2 ns (280 mV at the edge) and RBL - REF to
* 90 mV at 17.2 ns (160 mV at the edge). Dips before each edge and after each split lie
* outside the windows: 100 mV at 6.5 ns, 50 mV at 7.4 ns, 50 mV at 16.5 ns and 20 mV at 17.4 ns.
VDD VDD 0 1.2
VSAE SAE 0 pwl(0 0 7n 0 7.1n 1.2 10n 1.2 10.1n 0 17n 0 17.1n 1.2)
VREF REF 0 0.9
VRBL RBL 0 pwl(0 0.6 6.4n 0.6 6.5n 0.8 6.6n 0.6 7.05n 0.62 7.2n 0.65 7.3n 0.62 7.4n 0.85 7.5n 0.6 12n 1.2 16.4n 1.2 16.5n 0.95 16.6n 1.2 17.05n 1.06 17.2n 0.99 17.3n 1.0 17.4n 0.92 17.5n 1.0)
RSAE SAE 0 1k
RRBL RBL 0 1k
RREF REF 0 1k
.subckt strongarm_outputs
VOUT_RBL out_rbl 0 pwl(0 1.2 7.1n 1.2 7.5n 0 10n 0 10.1n 1.2)
VOUT_REF out_ref 0 pwl(0 1.2 17.1n 1.2 17.5n 0)
ROUT_RBL out_rbl 0 1k
ROUT_REF out_ref 0 1k
.ends strongarm_outputs
XCS strongarm_outputs
