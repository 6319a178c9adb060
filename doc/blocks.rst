Sampling, array and reference cells
===================================

Five leaf cells take the input onto the arrays and move the bottom plates:
bootstrap_switch, cdac, dac_driver, cm_switch and decap. Each is an xschem
schematic in ``xschem/``, netlisted to ``build/xschem/CELL.spice``. Every figure
below comes from the schematic, simulated with the kit's junction areas, by the
testbench named beside it in ``benches/blocks/``. A testbench sets its corner in
its ``.lib`` line, its ``.temp`` line and its ``vdd`` parameter, and the other
corners were run by editing those three lines. Supplies reach the cells through
1 ohm and 2 nH (VDDA) and 5 ohm and 2 nH (VREF), logic inputs have edges of 200 to
300 ps, and SAMPLE and CM_EN pass through sky130_fd_sc_hd buffers on VCCD. Each top
plate carries 0.5 pF of comparator input and routing besides its array.

Eight corners were run: tt at 27 C and 1.8 V, ss at -20 C and 85 C with 1.62 V,
ff at 85 C with 1.62 V and 1.98 V, ff at -20 C with 1.98 V, and fs and sf at -20 C
with 1.62 V. A worst case below is the worst of these eight. The capacitor corners
(hh, ll) were not run.

The testbenches include the netlists inside a ``.subckt`` wrapper with the cell's
ports, because the netlister comments out the top cell's own ``.subckt`` line.

bootstrap_switch
----------------

A bootstrapped nfet samples one input onto one array. While SAMPLE is low, the
boost capacitor is charged to VDDA and the boot node is held at VSSA. While SAMPLE
is high, the capacitor sits between VIN and the boot node, so the main switch has a
gate drive of about 0.8 VDDA whatever the input. MS, M6 and M8 sit in an isolated
p-well over deep n-well (tied to VDDA) with the body on cap_bot, which follows VIN
in track and is grounded in hold. The threshold of MS then does not move with the
input, and no terminal of these devices is more than the boost away from its body.
M10, a g5v0d10v5 device rated 5 V, has a well of its own on casc. SAMPLE drives
only the first inverter, and every other gate in the cell is driven at VDDA level,
so VCCD may sit below VDDA. The terminal-voltage fault that led to this arrangement
is described in doc/notes/bootstrap_switch-terminal-overstress.rst, and the change
of M10 in doc/notes/device-voltage-mend.rst.

====== ========= ===========================================
Port   Direction Function
====== ========= ===========================================
VDDA   supply    1.62 to 1.98 V, also the deep n-well
VSSA   supply    ground
SAMPLE input     high to track, 2.4 fF
VIN    inout     input from the 500 ohm source, 0.3 to 1.5 V
VOUT   inout     array top plate
====== ========= ===========================================

======== ============== ========= ==========================================================
Device   Type           W/L (um)  Reason
======== ============== ========= ==========================================================
MS       nfet_01v8      6/0.15    main switch, 205 ohm at most, body on cap_bot
CBOOST   cap_mim_m3_1   8 x 8     0.15 pF, boost of 0.8 VDDA keeps MS within 1.98 V
M1       pfet_01v8_hvt  0.84/0.15 sample_b inverter, the only stage SAMPLE drives
M2       nfet_01v8      0.42/0.15 sample_b inverter
M13, M14 pfet hvt, nfet 0.42/0.15 sample_d at VDDA level for M7 and M9
M15, M16 pfet hvt, nfet 0.42/0.15 sample_c, delays M4 until the boot node has fallen
M3       pfet_01v8      1/0.15    recharges CBOOST in hold, well on cap_top
M4       nfet_01v8      1/0.15    grounds the bottom plate in hold
M5       pfet_01v8_hvt  2/0.15    CBOOST to boot in track, hvt for power-down
M6       nfet_01v8      2/0.15    VIN to the bottom plate in track, body on cap_bot
M7       pfet_01v8      0.42/0.15 holds M5 off in hold
M8, M9   nfet_01v8      0.42/0.15 turn M5 on and keep its gate within VDDA
M10      nfet_g5v0d10v5 4/0.5     cascode, gate on VDDA, body on casc, rated 5 V
M11      nfet_01v8      0.42/0.5  boot pull-down, weak so casc falls no faster than boot
M12      pfet_01v8_hvt  1/0.15    holds casc at VDDA in track against the boot edge
======== ============== ========= ==========================================================

The figures come from the schematic switches, tie and comparator and the extracted
array. ``sampling.sp`` places both switches, cm_switch, both arrays with their bottom
plates at the mid-scale trial, and the comparator at the converter's timing.
Conversion 0 samples VCM and ties the plates for one cycle, and conversions 1 to 17
sample a -1 dBFS sine of 8 cycles in 17 conversions (470.6 kHz).
``rhinocal/sampling.py`` reads the held differential at each first strobe, fits the
harmonics by least squares, and takes the droop from 2 ns after SAMPLE falls at the
switches until the strobe, in LSB of 2.28 mV. ``rhinocal/stress.py`` takes the
largest voltage across any terminal pair of every MOS device in the samplers, the
tie and the comparator. The runs were made on 2026-12-25 with ``signoff sim
signoff/rhinocal.toml sampling --corner CORNER``.

================================== ======== ======== ======== ============
Figure                             tt       ss       ff       Limit
================================== ======== ======== ======== ============
hold_droop_lsb                     0.0021   0.0017   0.0059   0.25 LSB
hd3_dbc                            -74.16   -79.97   -76.99   -68 dBc
gain (held over input)             0.9980   0.9988   0.9970
device_v_max (1.8 V devices)       1.935    1.808    2.122    1.98 V
device_v_max_thick (M10)           2.176    2.298    2.028    5.0 V
================================== ======== ======== ======== ============

The device_v_max row is met at tt and ss and missed at ff, where VDDA itself sits
at 1.98 V and every edge overshoot beyond a rail goes past the rating. The largest
pair at ff is in the comparator (its preamplifier outputs as the input pair turns on
at each strobe, doc/notes/comparator-dynamic-device-voltage.rst). In the run with
the former comparator the samplers' own worst was 2.078 V across M11 from the cascode
node's overshoot above VDDA as the switch opens (doc/notes/device-voltage-mend.rst). The bootstrapped pairs
of MS and M6 stay under 1.98 V at every corner. The on-resistance from 0.3 to 1.5 V
at ss and 1.62 V is at most 227.4 ohm at 85 C and 178.0 ohm at -20 C
(``bootstrap_ron.sp`` with its ``.temp`` line set to each). ``bootstrap_sine.sp`` and
``leakage.sp`` were not run again on this version. The sleep bench gave 0.0029 uA at
ff and 85 C with this cell, the same as before M10 was changed.

cdac
----

One side's array is 1024 cap_mim_m3_1 units of 2.09 by 2.09 um, each its own
instance with its own mismatch draw. The kit model grows each side by 0.15 um and
has an area term only, so a unit is 10.04 fF and the 1001 active units give C_DAC =
10.05 pF. The top plate (c0) of each active unit is on TOP and its bottom plate (c1)
on the element's line. The 23 spare units have both plates on VSSA, and the outer
dummy rings and the shield come with the layout. ``xschem/cdac.sch`` is generated
by ``python3 xschem/cdac_gen.py > xschem/cdac.sch`` and is not edited by hand.

============= ========= ======= =========================
Port          Element   Units   Role
============= ========= ======= =========================
TOP                             top plate, sampling node
VSSA                            ground, spare units
BOT0 to BOT30 T1 to T31 31 each thermometer
BOT31         B1        1       binary
BOT32         B2        2       binary
BOT33         B4        4       binary
BOT34         B8        8       binary
BOT35         B16       16      binary
BOT36         BT        1       terminating unit
BOT37         CE        8       calibration counterweight
============= ========= ======= =========================

``driver_settle.sp`` checks the array. Its 8-element move of 248 units steps the
top plate by 283.1 mV at every corner, which puts 10.55 pF on the top plate, that
is 10.05 pF of array and the 0.5 pF added.

dac_driver
----------

Every element line has its own non-inverting driver, the same cell for all 76. A
pre-driver inverter on VDDA drives an output inverter between VREF and VSSA, so OUT
is at VREF with IN high and at VSSA with IN low. The gate of the output pfet swings
to VDDA, above its source on VREF, so the pfet is cut off hard with OUT low and both
output devices conduct together only briefly on each edge.

==== ========= ==================================
Port Direction Function
==== ========= ==================================
VDDA supply    pre-driver supply
VSSA supply    ground
VREF supply    1.2 V reference, output high level
IN   input     element control, 1.5 fF
OUT  output    element bottom plate
==== ========= ==================================

====== ============= ========= ==========================================================
Device Type          W/L (um)  Reason
====== ============= ========= ==========================================================
M1     pfet_01v8_hvt 0.42/0.35 pre-driver, low off current with IN high
M2     nfet_01v8     0.42/0.15 pre-driver, minimum
M3     pfet_01v8     8/0.15    output to VREF with its well on VREF, sets the rising move
M4     nfet_01v8     1/0.15    output to VSSA
====== ============= ========= ==========================================================

The output pfet was 3 um wide while the lines carried estimated wiring. The
extracted array puts 0.8 to 1.2 pF of wiring on each thermometer line, and the
rising move then left 1.18 LSB at the strobe at ss
(doc/notes/dac_driver-extracted-lines.rst), so M3 is now 8 um. The settle bench of
the whole core on the extracted array leaves 0.0006, 0.0003 and 0.0003 LSB at tt,
ss and ff. The table below was made with the 3 um pfet and the estimated wiring,
and its settling times no longer hold for the drawn lines.

``driver_settle.sp`` places a driver on every line of one array, with 30 fF of
wiring on each line. T1 to T16 stay at VREF, T17 to T24 move together and the rest
stay at VSSA. The top plate is first sampled at 0.9 V through bootstrap_switch, and
VREF carries the 50 pF of decap. The settling time runs from the middle of the input
edge until the top plate stays within 0.25 LSB, which is 0.285 mV on one plate for
an LSB of 2.28 mV differential.

================================================ =============== ======== ================= ================
Figure                                           Value           Limit    Corner            Testbench
================================================ =============== ======== ================= ================
settling to 0.25 LSB, rising and falling move    8.4, 6.6 ns     15 ns    ss, -20 C, 1.62 V driver_settle.sp
settling to 0.25 LSB, worst                      9.4 ns          15 ns    sf, -20 C, 1.62 V driver_settle.sp
residue 15 ns after the input edge               under 0.001 LSB 0.25 LSB every corner      driver_settle.sp
VREF dip during the move                         3.0 mV                   ss, -20 C, 1.62 V driver_settle.sp
supply energy of the 8-element move, up and down 1.45, 1.81 pJ            tt                driver_settle.sp
pre-driver energy of one driver, both edges      16 fJ                    tt                driver_settle.sp
charge through both output devices at once       0.19 fC                  ff, -20 C, 1.98 V driver_settle.sp
current of 76 drivers in power-down, IN high     2.26 nA         600 nA   ff, 85 C, 1.98 V  leakage.sp
current of 76 drivers in power-down, IN low      1.39 nA         600 nA   ff, 85 C, 1.98 V  leakage.sp
current of 76 drivers in power-down, worst       2.94 nA         600 nA   ff, 85 C, 1.62 V  leakage.sp
================================================ =============== ======== ================= ================

The energies are taken from both supplies and include the charge that the static
elements return as the top plate moves. The power-down figures also hold with IN
driven from a VCCD below VDDA: one driver with IN at 1.62 V and VDDA at 1.98 V took
0.12 nA at ff and 85 C.

cm_switch
---------

Three nfet_01v8 switches tie TOPP and TOPN to VCM and to each other while CM_EN is
high. Their common gate is bootstrapped from VCM by the circuit of bootstrap_switch,
so each switch has a gate drive of 0.7 to 0.8 VDDA at 0.9 V, and their bodies sit
on cap_bot in an isolated p-well as in bootstrap_switch. With CM_EN low the gate is
at VSSA, and because every terminal sits at 0.3 V or more each switch is held off
by at least 0.3 V. Transmission gates could not meet both needs with VDDA at 1.62 V
(doc/notes/cm_switch-transmission-gate.rst). Both plates see the same devices and
the same gate, so the charge injected at opening is common mode.

===== ========= ==============================
Port  Direction Function
===== ========= ==============================
VDDA  supply    1.62 to 1.98 V
VSSA  supply    ground
CM_EN input     high to tie the plates, 2.4 fF
TOPP  inout     positive top plate
TOPN  inout     negative top plate
VCM   inout     0.9 V common mode from 1 kohm
===== ========= ==============================

========= =================== ========= ===================================================
Device    Type                W/L (um)  Reason
========= =================== ========= ===================================================
MP, MN    nfet_01v8           2/0.15    each plate to VCM, body on cap_bot
MD        nfet_01v8           4/0.15    plate to plate, sets the differential time constant
CBOOST    cap_mim_m3_1        5 x 5     60 fF, so a plate at 0.3 V sees at most 1.98 V from the gate
M1 to M16 as bootstrap_switch 0.42 to 2 gate driver, M6 takes its input from VCM
========= =================== ========= ===================================================

``cm_switch.sp`` samples the two plates 70 mV apart (31 LSB) and holds them, raises
CM_EN for 62.5 ns, and then samples the plates again at 1.5 V and 0.3 V and holds
them for 1 us with CM_EN low. The table below comes from the previous cell, and
``cm_switch.sp`` was not run again on this version. A scratch copy of the test with
lumped plates tied 70 mV within 0.02 LSB in 9.9 ns at ss, -20 C, 1.62 V, and with the
plates at 1.5 V and 0.3 V when CM_EN rose at ff, 85 C, 1.98 V, the largest gate to
drain voltage of MN was 1.94 V.

=============================================== =============== ======= ================= ============
Figure                                          Value           Limit   Corner            Testbench
=============================================== =============== ======= ================= ============
time to tie the plates within 0.02 LSB          18.7 ns         62 ns   ss, -20 C, 1.62 V cm_switch.sp
time to tie the plates within 0.02 LSB, worst   24.4 ns         62 ns   ss, 85 C, 1.62 V  cm_switch.sp
differential step at opening                    under 1e-5 LSB          every corner      cm_switch.sp
common-mode step at opening                     -0.5 to -0.9 mV         every corner      cm_switch.sp
drift of plates held at 1.5 V and 0.3 V in 1 us 1 uV at most    0.06 mV every corner      cm_switch.sp
VDDA current with CM_EN low                     0.19 nA                 ff, 85 C, 1.98 V  leakage.sp
=============================================== =============== ======= ================= ============

decap
-----

The reference and the analog supply each get 28 units of 30 by 30 um, the largest
the kit allows, for 50.9 pF each. The VREF units are cap_mim_m3_1 with the met3
bottom plate on VREF and the top plate on VSSA. The VDDA units are cap_mim_m3_2,
to be stacked over the VREF units with the shared met4 plate on VSSA, so that both
take the area of one (about 0.025 mm2 of plate). VCCD gets 12 cap_mim_m3_1 units
(21.8 pF) to VSSD.

Another 14 units on VDDA hang from it through an 11.5 ohm res_generic_po
resistor, and another 24 units on VCCD through 7 ohm, each near the value that
gives the lowest peak impedance with a 2 nH lead. They damp the resonance of the lead with the cell
(doc/notes/decap-supply-resonance.rst). The VREF source already carries 5 ohm, so
VREF has no damped units.

==== ========= ===============================================
Port Direction Function
==== ========= ===============================================
VDDA supply    50.9 pF to VSSA, and 25.5 pF through 11.5 ohm
VSSA supply    ground
VREF supply    50.9 pF to VSSA
VCCD supply    21.8 pF to VSSD, and 43.7 pF through 7 ohm
VSSD supply    logic ground
==== ========= ===============================================

The MIM model has no leakage term, and ``leakage.sp`` finds no current into the
cell.

Power-down
----------

``leakage.sp`` holds every input static and takes each cell's current from its own
sources over the last microsecond of a 5 us transient.

================================ ================ ================
Cells                            ff, 85 C, 1.98 V ff, 85 C, 1.62 V
================================ ================ ================
76 dac_driver, worse input state 2.26 nA          2.94 nA
2 bootstrap_switch, SAMPLE low   0.24 nA          0.16 nA
cm_switch, CM_EN low             0.19 nA          0.12 nA
decap                            0                0
total                            2.69 nA          3.22 nA
================================ ================ ================
