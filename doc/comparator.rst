Comparator
==========

The comparator decides one bit of the search on each rising edge of CLK. An
nfet_01v8_lvt preamplifier drives a StrongARM latch, and a NAND SR latch holds the
decision through the reset half of the clock, so the controller can sample OUTP on
the falling edge. The cell is one flat schematic, ``xschem/comparator.sch``. Every
figure below comes from that schematic, simulated with the kit's junction areas and
no wire loads inside the cell.

Preamplifier
------------

The 5 uA that enters IBIAS biases a diode-connected nfet_01v8 of 2/2 um. Four copies
of that device, each its own instance, give the preamplifier a 20 uA tail. The input
pair is 28/0.35 um in four fingers (9.8 um² a device), and its loads are res_high_po
resistors of 0.35 by 60 um, about 60 kohm each. The differential gain is 9 to 13
over the corners and temperatures. A 2 by 2 um cap_mim_m3_1 (8 fF) between the two
outputs sets the differential bandwidth to about 80 MHz at tt with CLK low (a time
constant of 2.0 ns, from an .ac of the schematic; 87 MHz before MKP and MKN were
added). It limits the noise bandwidth and still lets the outputs recover from a
full-scale step well within the low half of the clock.

StrongARM latch and outputs
---------------------------

The latch has a 2/0.15 um tail switched by CLK, a 4/0.15 um input pair driven by the
preamplifier outputs, cross-coupled 1/0.15 um nfet and pfet pairs, and four 0.5/0.15
um pfets that precharge both output nodes and both integration nodes to VDDA while
CLK is low. Each latch output drives two inverters in series, and the second
inverter drives one input of the NAND SR latch. The inverters load both sides of the
latch equally whatever state the SR latch holds (doc/notes/comparator-output-hysteresis.rst).
Every pfet of the static gates is 0.25 um long to limit leakage in power-down
(doc/notes/comparator-pmos-leakage.rst).

Each CLK edge moves the drains and the tail of MLP and MLN, and their gate charge
lands on the preamplifier outputs. A cut-off output sits at VDDA, so at each reset it
was lifted up to 0.28 V above VDDA at tt and 0.38 V at ff, more than the 1.98 V that
its devices are held to. MKP and MKN, nfets of half the latch pair's width with drain
and source on CLK and gate on amp_p and amp_n, take the opposite charge at each edge.
A 2 by 2 um MIM capacitor to VSSA on each internal node of the NAND stacks (nand_p,
nand_n) keeps a falling gate from pulling the floating node 0.2 V below VSSA while
the output sits at VDDA. Both changes are described in
doc/notes/device-voltage-mend.rst.

Power-down
----------

PD pulls the bias gate to VSSA, so the tail current stops and the resistors pull the
preamplifier outputs to VDDA. With CLK low the latch draws no current, and the SR
latch keeps its last decision. The IBIAS source of the testbench is off in sleep,
and the pin then sees only its 10 Mohm.

Ports
-----

The subcircuit is ``comparator``, with its ports in this order.

====== ========= =============================================================
Port   Direction Function
====== ========= =============================================================
VDDA   supply    1.62 to 1.98 V
VSSA   supply    ground
IBIAS  input     5 uA into a diode-connected nfet
PD     input     VDDA-level, high for power-down
CLK    input     0 to VCCD, high to evaluate, low to reset the latch
INP    input     array top plate, positive side
INN    input     array top plate, negative side
OUTP   output    high when INP was above INN at the last rising edge of CLK
OUTN   output    complement of OUTP
====== ========= =============================================================

Device sizes
------------

================= ============== ============== =====================================
Instance          Device         W/L (um)       Function
================= ============== ============== =====================================
MB                nfet_01v8      2/2            bias diode on IBIAS
MPD               nfet_01v8      1/0.5          holds the bias gate low in power-down
MT1 to MT4        nfet_01v8      2/2            preamplifier tail, 20 uA
MINP, MINN        nfet_01v8_lvt  28/0.35, nf=4  preamplifier input pair
RLN, RLP          res_high_po    0.35 x 60      preamplifier loads
CF                cap_mim_m3_1   2 x 2          bandwidth across the outputs
ML0               nfet_01v8      2/0.15         latch tail
MLP, MLN          nfet_01v8      4/0.15         latch input pair
MKP, MKN          nfet_01v8      2/0.15         kickback cancellation, d, s on CLK
MXN1, MXN2        nfet_01v8      1/0.15         cross-coupled pair
MXP1, MXP2        pfet_01v8      1/0.15         cross-coupled pair
MR1 to MR4        pfet_01v8      0.5/0.15       precharge
MI1, 3, 5, 7      pfet_01v8      0.84/0.25      output inverters
MI2, 4, 6, 8      nfet_01v8      0.42/0.15      output inverters
MS1, 2, 5, 6      pfet_01v8      0.84/0.25      SR latch
MS3, 4, 7, 8      nfet_01v8      0.84/0.15      SR latch
CNP, CNN          cap_mim_m3_1   2 x 2          on the NAND stack nodes
================= ============== ============== =====================================

Results
-------

All figures are from the schematic. Noise comes from
``signoff sim signoff/rhinocal.toml comparator_noise --corner C`` (the row's
temperatures -20 and 85 C, and ``--at temp=27`` at tt). The offset comes from
``signoff sim signoff/rhinocal.toml comparator_offset --corner tt`` (16 samples,
seeds 1 to 16). The
transient figures come from ``benches/blocks/comparator_tran.sp``, run by
``signoff sim`` through a configuration that includes signoff/rhinocal.limits.toml
and lists that deck as bench comparator_tran. That bench is not part of sign-off.

=========================================== =========== ================================
Figure                                      Value       Corner
=========================================== =========== ================================
Input-referred noise (noise_mv)             0.145 mV    tt, 1.8 V, -20 C
                                            0.170 mV    tt, 1.8 V, 27 C
                                            0.200 mV    tt, 1.8 V, 85 C
                                            0.132 mV    ss, 1.62 V, -20 C
                                            0.183 mV    ss, 1.62 V, 85 C
                                            0.162 mV    ff, 1.98 V, -20 C
                                            0.225 mV    ff, 1.98 V, 85 C
Preamplifier gain                           9.3 to 12.8 all of the above
Offset, sigma of 16 samples (offset_mv)     2.52 mV     tt, 1.8 V, 27 C
Offset, mean of 16 samples                  -1.60 mV    tt, 1.8 V, 27 C
Offset without mismatch                     -0.003 mV   tt, 1.8 V, 27 C
Resolve time, 1.15 mV after a decision of   0.61 ns     ss, 1.62 V, -20 C
the other sign (resolve_ns)                 0.38 ns     tt, 1.8 V, 27 C
                                            0.28 ns     ff, 1.98 V, 85 C
Wrong decisions in 17 strobes (errors)      0           tt, ss, ff
VDDA current while strobing at 16 MHz       20.4 uA     tt, 1.8 V, 27 C
Power with the 5 uA bias (power_uw)         45.8 uW     tt, 1.8 V, 27 C
Power-down current, PD high, CLK low        2.9 nA      ff, 1.98 V, 85 C
(pd_current_ua)
=========================================== =========== ================================

These figures were taken on 2026-12-25 with MKP, MKN, CNP and CNN in place. The
extra cases below were run before those devices were added and were not repeated.
The transient bench was also run at ss and 85 C, at ff and -20 C, and at ff with
VDDA and VCCD at 1.62 V. It made no wrong decision, resolved within 0.71 ns and drew
under 3 nA in power-down in each case. With 0.1 mV instead of 1.15 mV at the input it
still made no wrong decision at ss and ff. A copy of the deck whose inputs start
moving 5 ns after each falling edge with a 2 ns time constant, the DAC settling
allowed in the low half cycle, also made no wrong decision at tt, ss and ff.

Noise estimate
--------------

ngspice has no periodic noise analysis and its devices are silent in transient, so
noise_mv is an estimate from .noise in two parts that add in power. Both are
simulated at the corner and temperature of the run.

The first is the total noise at the preamplifier outputs from 1 kHz to 10 GHz,
divided by the gain at 1 kHz, with CLK low so that the latch loads the preamplifier
as it does just before the strobe. The reasons for holding CLK low are in
doc/notes/comparator-noise-bias-point.rst.

The second is the noise of the latch while its input pair integrates. A transient
strobe measures the integration window T, from CLK at half swing until the common
mode of the integration nodes (latch_p, latch_n) has fallen by 0.45 V, about one
threshold, where the cross-coupled nfets turn on. The latch is then frozen halfway
through that fall: CLK high, the integration nodes held at VDDA - 0.225 V and the
latch outputs at VDDA, each through 10 ohm that makes no noise. .noise gives the
spectra of the latch's own devices at the integration nodes, and their sum is
referred to the latch gates by the gain from the preamplifier outputs at 1 kHz.
Averaging over the window weights that spectrum by sinc²(πfT). The weighted
spectrum is integrated from 1 kHz to 1 THz and divided by the preamplifier gain.
Noise added during regeneration, after the window, is left out.

================== ========== ============ ============ ========== ==========
Corner             Window     Latch, at    Preamplifier Latch, at  noise_mv
                   (ps)       its gates    (mV)         the input  (mV)
                              (mV)                      (mV)
================== ========== ============ ============ ========== ==========
tt, 1.8 V, -20 C   45.2       0.577        0.137        0.048      0.145
tt, 1.8 V, 27 C    46.6       0.642        0.160        0.057      0.170
tt, 1.8 V, 85 C    47.9       0.721        0.187        0.071      0.200
ss, 1.62 V, -20 C  94.7       0.543        0.125        0.043      0.132
ss, 1.62 V, 85 C   96.7       0.695        0.171        0.064      0.183
ff, 1.98 V, -20 C  24.3       0.639        0.151        0.057      0.162
ff, 1.98 V, 85 C   27.1       0.791        0.208        0.085      0.225
================== ========== ============ ============ ========== ==========

A shorter window passes a wider band, so the latch term grows if the window is
taken to end earlier. At three times its value it would still leave the worst
figure at 0.33 mV.

Offset
------

The offset is not trimmed. ``benches/comparator_offset.sp`` finds it for one
mismatch sample of the kit's models by bisection. Each trial is a transient from
the operating point with the differential input held at the trial value through
100 ohm and 10.6 pF on each side, and one strobe. OUTP after the strobe decides
which half of the bracket is kept. The search first checks both ends at plus and
minus 50 mV and ends after 14 halvings with a bracket of 6.1 uV. The deck writes
each trial to ``offset_trials.txt``, and ``rhinocal/offset.py`` prints offset_mv,
the middle of the tightest bracket (the input INP - INN at which the decision turns
high). It fails when the decisions do not follow the input, when the offset lies
outside the range or when the bracket is wider than 20 uV. The 16 samples take
about 1.6 CPU-minutes. A copy of the deck that starts the SR latch in the other
state gave the same offsets for the first four samples.

The row comparator_offset holds the sigma over 16 fixed-seed samples at tt to 3 mV,
so that the 18 mV of calibration headroom is 6 sigma. The samples lie between
-7.05 and +3.90 mV.

Integration
-----------

- CLK presents 16.5 fF with CLK low and 9.3 fF with CLK high (an .ac at 10 MHz, tt),
  against 4.4 fF before MKP and MKN were added. The testbenches and adc_core drive it
  with a sky130_fd_sc_hd__clkbuf_4 on VCCD.
- Each output is loaded with 5 fF in the testbenches.
- After IBIAS and PD are released, the preamplifier outputs settle within 2 mV of
  their common mode in 0.29 us at ss and -20 C, with the 1 pF of the bias source.
- The preamplifier time constant of 2.0 ns adds to the settling of the DAC in the
  low half of the clock.

Layout
------

The comparator is drawn by a Magic Tcl script, ``layout/comparator.tcl``. ``make
comparator`` (``layout/comparator.mk``) runs Magic on it and writes
``build/comparator/comparator.gds``. Every transistor finger and each MIM capacitor
is one instance of the kit's device generator (the sky130 procedures that the kit's
magicrc loads), and the script places them and draws the taps, wiring and labels.
The cell is 24.7 by 35.7 um.

.. image:: comparator.png
   :width: 100%

The picture shows the n-well, diffusion and taps, poly, local interconnect, met1 to
met4 and the MIM layer of ``build/comparator/comparator.gds``, made by
``$PYTHON_EXE scripts/plot_comparator.py``.

Floorplan
~~~~~~~~~

The cell is mirrored about a vertical axis. The set side (MLP, MXP1, MXN1, MR1, MPN,
CAN, MI1, MI2, MS1 to MS4, CNP) lies left of it and the reset side right of it, so
that each device of one side faces its partner of the other. Three regions are
stacked, with CLT over the top:

============================ ================================================================
Region                       Content
============================ ================================================================
preamplifier, p-tap ring     input pair row with CAN and CAP beside it; below it MPD, the tail
                             mirror MT1, MT2, MB, MT3, MT4 on one gate bar, and MSW, MSP, MSN
                             in series at the right
latch nfets, p-tap ring      MXN, MR, MI and MS nfets in one row under the channel, MCN at the
                             right end, the clk_n line under the row, CNP and CNN below it
pfets, n-well with n-tap     MXP, MPP, MPN, MI and MS pfets in one row over the channel, MCP at
ring                         the right end; MLP, MLN and ML0 in a second row above
============================ ================================================================

The input pair is eight fingers of 7/0.5 um on a pitch of 1.4 um in the order
A B B A B A A B (A of MINP, B of MINN), between two dummies whose gate, drain and
source are on VSSA. Both centroids lie on the axis, and the mirror maps every A
finger onto a B finger with the same surroundings. The drains face outwards and the
sources inwards. The A gates are contacted on top (INP) and the B gates at the bottom
(INN). ML0 is drawn as two halves of 1/0.15 um, one on each side of the axis.

Tap rings are on local interconnect, so met1 crosses them freely. The outer side of
each ring carries a met1 rail (VSSA at the bottom of the preamplifier and under the
latch nfets, VDDA at the top), and every source on a supply reaches its rail along
its own met1 strip. The preamplifier's lower rail returns the tail and bias
currents, and met1 along both sides of its ring joins it to VSSA.

========= ======================================================================
Layer     Use
========= ======================================================================
li        tap rings
met1      device strips, gate bars, supply rails and ties
met2      vertical wiring
met3      horizontal wiring, MIM bottom plates (VSSA)
met4      MIM top plates, crossings at the axis
========= ======================================================================

Two pairs of lines cross at the axis so that both sides see the same wiring: the
preamplifier outputs, each on its own side high over the input row and low on the
other (through met2 and met4), and the lines that take each latch output to the
opposite cross-coupled gates, low on their own side and high on the other (through
met4 and met1). Without them the layout had an offset of 1.19 mV without mismatch
(doc/notes/comparator-layout-systematic-offset.rst).

Every port is labelled on metal in the top cell:

====== ============ ===========================================
Port   Label layer  Where
====== ============ ===========================================
VDDA   met1         rail at the top of the n-well
VSSA   met1         rail between the preamplifier and the latch
IBIAS  met1         gate bar of the tail mirror
PD     met1         gate of MPD
CLK    met2         vertical at the right edge
INP    met1         gate bar above the input row
INN    met1         gate bar below the input row
OUTP   met3         line over the top
OUTN   met3         line over the top
====== ============ ===========================================

Checks and results
~~~~~~~~~~~~~~~~~~

``signoff run signoff/comparator.toml`` judges the comparator alone: DRC by the
kit's KLayout deck and Magic's full rules, LVS by Magic and netgen against
``build/xschem/comparator.spice``, extraction with parasitics ``c``, the planted
fault, and the rows below on the extracted netlist at the converter's corners. The
dummies drop out of the match as shorted devices, and netgen adds the fingers of
each input device and both halves of ML0. The run took 2.6 minutes on the clock and
2.5 CPU-minutes with ``-j 1`` (2026-12-25). DRC, LVS, extraction and the fault passed.

================================ ============= ============= ==================================
Figure                           Schematic     Layout        Row
================================ ============= ============= ==================================
Offset without mismatch          0.034 mV      -0.046 mV     comparator_offset_systematic
Offset, sigma of 16 samples      2.48 mV       2.23 mV       comparator_offset, at most 3 mV
Offset, mean of 16 samples       -0.35 mV      0.89 mV
Offset, range of 16 samples      -3.66 to      -3.88 to
                                 +5.41 mV      +6.11 mV
Input-referred noise             see above     not measured  comparator_noise, at most 0.6 mV
================================ ============= ============= ==================================

The offsets come from ``signoff sim signoff/comparator.toml comparator_offset
--corner tt`` with ``--samples 0`` and ``--samples 16`` (seeds 1 to 16), with
``--schematic`` for the schematic, on 2026-12-25, with the device sizes given above.
The layout draws every finger as its own device with its own mismatch draw, so a
seed gives different samples on the schematic and on the layout, and the two spreads
agree within what 16 samples can tell. The noise row cannot run on the layout yet, because the noise deck names the
latch's devices (doc/notes/comparator-noise-device-names.rst), and it stands in
signoff/pending.

The extraction gives each net this wiring capacitance, at nominal for every corner:

================== ========== ================== ==========
Net                fF         Net                fF
================== ========== ================== ==========
amp_p, amp_n       13.4, 13.5 set, reset         5.2, 5.4
tail               19.9       latch_p, latch_n   0.9, 0.9
INP, INN           4.5, 4.7   latch_tail         5.3
CLK                7.2        set_buf_n,         6.8, 5.3
                              reset_buf_n
clk_n              5.3        OUTP, OUTN         6.5, 6.7
IBIAS              7.2
================== ========== ================== ==========

set_buf_n runs across the preamplifier to MSP and reset_buf_n only to MSN, which
sit at the right end.

Planted fault
~~~~~~~~~~~~~

``tests/faults/comparator_cross_coupling_uncrossed.patch`` joins each cross-coupling
line to the gate line on its own side of the axis instead of crossing over, so each
latch output drives the gates of its own cross-coupled pair. It is rebuilt by
``make comparator``, and LVS finds MXP1, MXP2, MXN1 and MXN2 wired differently.

Use in the converter
~~~~~~~~~~~~~~~~~~~~

signoff/converter.toml gives the comparator its layout, so every converter bench
runs on the extracted comparator. The extracted netlist keeps the schematic's ports,
their order and the inner net names, so probes such as ``v(xcmp.amp_p)`` still
work, but not the device names. ``spice/adc_core.spice`` has no wire load on a net
inside the comparator; its 25 fF on the strobe is the wire across the core to the
cell.

``signoff sim signoff/rhinocal.toml ramp --corner tt`` with the extracted comparator
and array gave fit_error_lsb 0.50 and power_uw 45.9 (2026-12-25, 16.5 minutes on one
core). ``wake`` at tt gave wake_us 1.198, and ``sleep`` at ff gave pd_current_ua
0.0030 at 85 C. The rows of the model bench and comparator_noise of
signoff/rhinocal.toml run the noise decks on the extracted comparator, and stop at
the device names as described in doc/notes/comparator-noise-device-names.rst.
