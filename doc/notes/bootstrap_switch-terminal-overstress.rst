bootstrap_switch: terminal voltages above 1.98 V
================================================

With every nfet body on VSSA, the boot node (VIN plus the boost, up to 3.4 V) sat
across the gate and body of MS, M6 and M8 and across the drain and body of M10.
MS also saw 2.18 V from gate to drain for about 15 ns after each turn-on at ff,
85 C, 1.98 V, because the held plate lags the input and the full boost then adds
to the drop across the switch. M10 saw up to 2.5 V at each turn-off, because M11
pulled the cascode node down ahead of the boot node. cm_switch had the same
driver and put up to 2.35 V from gate to drain on MN with the plates at 1.5 and
0.3 V when CM_EN rose.

MS, M6 and M8 now sit in an isolated p-well over deep n-well (tied to VDDA) with
the body on cap_bot, and M10 has its own well on casc. CBOOST is 8 by 8 um, so the
boost is about 0.8 VDDA and the gate stays within 1.98 V of a lagging plate. M10
is 2 um wide and M11 0.42/0.5 um, so the cascode node follows the boot node down.
M4 is driven by a third inverter (sample_c), so cap_bot is grounded only after the
boot node has fallen and the input is no longer pulled through M6. cm_switch takes
the same changes, with a 5 by 5 um CBOOST and wider switches (MP and MN 2 um, MD
4 um). The on-resistance is now 196 to 205 ohm from 0.3 to 1.5 V at ss, 85 C,
1.62 V, because the body follows the input.

``benches/sampling.sp`` still finds pairs above 1.98 V (2.04 V across M10 at ss,
-20 C, 1.62 V, 1.99 V at tt and 2.15 V at ff, 85 C, 1.98 V). At ff the largest
values are edge overshoots of the rail-level logic nodes (sample_b, sample_c,
casc) of up to 0.17 V beyond VDDA or VSSA, so with VDDA at exactly 1.98 V no
margin is left for them. A slower M11 (0.42/1 um) lowered the tt figure to
1.984 V but cost 10 dB of third harmonic, and slower first inverters made the
undershoot of sample_b worse. The kit's p-well to deep n-well diode is not in the
schematic, because it stalled the transient step at about 1.7 ns.

With the damped decap (doc/notes/decap-supply-resonance.rst) VDDA rings less at
the sampler's edges. The sign-off run of 2026-12-25 gives 1.976 V at tt, which
meets the row, 2.034 V at ss and 2.154 V at ff, so the row stays open at ss and ff.

M10 is now a g5v0d10v5 device held to its 5 V rating, and the scan covers the whole
core. The row is met at tt and ss and stays open at ff
(doc/notes/device-voltage-mend.rst).
