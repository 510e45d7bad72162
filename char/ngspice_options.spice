* ngspice options shared by every deck of the kit (char/README.md, "Simulator floor").
* gmin: ngspice's default 1e-12 S puts 0.5 pA on every node at 0.5 V, as large as the
* pull-up current of a kit hvt pfet at ss -40 C and above the real leakage of a kit
* flop. 1e-15 S (0.5 fA per node) is 1000x below the smallest current the benches
* judge (static-current bounds, keepers at cold skewed corners, leakage tables).
.option gmin=1e-15
* method=gear: the trapezoidal rule rings on the stiff nodes of a 0.5 V latch when the
* step is near the edge time; in the corner sweep's static-hold run (2 us steps, 1 us
* edges) it flipped TGL24's master at tt 125 C, which gear at the same step and trap at
* 10 ns steps both hold (issue 10).
.option method=gear
* chgtol/reltol: ngspice's default charge tolerance (1e-14 C) is far above the charge of a
* 0.5 V node of a few fF, so the local truncation error never limits the step and
* it follows tmax alone; at ff 125 C the corner sweep's 10 kHz run (steps of 1 us) then
* lost 18 of 40 bits that the same run at 10 ns steps, or at these tolerances, keeps.
.option chgtol=1e-18 reltol=1e-4
* abstol: the default 1e-12 A is above the sub-nA currents that move a 0.5 V node at a
* cold or slow corner; with it a 10 kHz run at ff 125 C still lost a bit that the same
* run at 20x finer steps keeps. 1e-15 A matches the gmin floor.
.option abstol=1e-15
