* Synthetic waves for the replica timing measures: supply 1.2 V, clock edges at 5, 15 and 25 ns
* (crossing at 5.05, 15.05 and 25.05 ns). Read 0: RWL at the far cell crosses at 6.3 ns, RWLR at
* 6.35 ns, RBLR falls from 1.2 V at 6.4 ns at 2 mV/ps, DONE crosses at 6.75 ns and SAE at 7.05 ns.
* Read 1: RWL at 16.3 ns, RWLR at 16.32 ns, SAE at 17.25 ns. Calibration: RWLR at 26.35 ns,
* RBLR at 1 mV/ps from 26.4 ns, DONE at 27.0 ns and SAE at 27.65 ns.
VDD VDD 0 1.2
VCLK CLK 0 pulse(0 1.2 5n 100p 100p 4.9n 10n)
VSAE SAE 0 pwl(0 0 7n 0 7.1n 1.2 9n 1.2 9.1n 0 17.2n 0 17.3n 1.2 19n 1.2 19.1n 0 27.6n 0 27.7n 1.2 29n 1.2 29.1n 0)
VRWLA RWL15_15 0 pwl(0 0 6.25n 0 6.35n 1.2 10n 1.2 10.1n 0)
VRWLB RWL14_15 0 pwl(0 0 16.25n 0 16.35n 1.2 20n 1.2 20.1n 0)
VRWLR xrep.rwlr15 0 pwl(0 0 6.3n 0 6.4n 1.2 10n 1.2 10.1n 0 16.27n 0 16.37n 1.2 20n 1.2 20.1n 0 26.3n 0 26.4n 1.2 30n 1.2)
VRBLR RBLR 0 pwl(0 1.2 6.4n 1.2 7.0n 0 10.5n 0 10.6n 1.2 26.4n 1.2 27.6n 0 29n 0)
VDONE DONE 0 pwl(0 0 6.7n 0 6.8n 1.2 10.5n 1.2 10.6n 0 26.95n 0 27.05n 1.2 29n 1.2)
RL1 SAE 0 1k
RL2 RBLR 0 1k
RL3 DONE 0 1k
