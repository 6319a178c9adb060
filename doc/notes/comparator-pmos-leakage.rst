comparator: power-down leakage of the static gates
==================================================

benches/blocks/comparator_tran.sp first showed a power-down current of 0.15 uA at
ff, 1.98 V and 85 C, three quarters of the comparator's 0.2 uA share.

Almost all of it was subthreshold leakage of the 0.84/0.15 um pfets in the output
inverters and the SR latch. Each leaks 37 nA when off at that corner, and four of
them are off whatever the latch holds. The same device 0.25 um long leaks 6 pA.

Every pfet of the static gates is now 0.25 um long, and the power-down current at
ff, 1.98 V and 85 C is 2.5 nA. The resolve time at ff rose from 0.21 to 0.29 ns.
