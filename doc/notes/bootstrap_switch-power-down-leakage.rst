bootstrap_switch: power-down leakage through the boost path
===========================================================

With SAMPLE low at ff, 85 C, 1.98 V, ``leakage.sp`` first measured 96 nA from
VDDA in each switch, against 100 nA for the cell. Nearly all of it flowed through
M5, a 2 um pfet_01v8 at 0.15 um that connects the charged boost capacitor to the
grounded boot node. In power-down M5 has its gate at its source and the whole of
VDDA across it. The enable buffer of cm_switch had the same fault in its second
inverter (37 nA).

M5 is now a pfet_01v8_hvt, as is every other pfet of the cell and of cm_switch
that is off in power-down. The two switches together leak 0.24 nA and cm_switch
0.19 nA in the same run. Boost speed and on-resistance did not change measurably.
