Comparator
==========

The comparator decides one bit of the search on each rising edge of CLK. An
nfet_01v8_lvt preamplifier integrates the input difference onto its own output
nodes, a StrongARM latch with a pfet input pair decides once those nodes have fallen
far enough, and a NAND SR latch holds the decision through the reset half of the
clock, so the controller can sample OUTP on the falling edge. The preamplifier draws
current only during a decision. The cell is one flat schematic,
``xschem/comparator.sch``, drawn by ``layout/comparator.tcl``. The converter's benches
run on the extracted cell, and every figure below comes from the extraction unless
its table says otherwise.

Preamplifier
------------

While CLK is low, MPP and MPN hold both preamplifier outputs (amp_p, amp_n) at VDDA
and the tail is open. When CLK rises, MSW closes the tail, and four 2/2 um mirror
devices (MT1 to MT4) on the 1.6/2 um IBIAS diode MB draw up to 25 uA through the input
pair. With the three switches below the mirror, 15.5 to 18.0 uA flows at the frozen
point of the noise bench. At 20 uA nominal the extracted cell took 9.4 ns at ss to resolve
0.5 LSB, and 8.0 ns at 25 uA (doc/notes/comparator-power-extracted.rst).
The pair is 28/0.5 um in four fingers (14 um² a device) and runs in weak inversion.
Its current discharges the outputs, 29 to 33 fF each on the extraction, and the
input difference appears as a difference of the two slopes. The outputs carry no
capacitor of their own. On the schematic a 2 by 2 um MIM capacitor on each output
limited their rise above VDDA when the pair turns on at each strobe; the drawn lines
give each output 12.4 fF, which does the same, and the capacitors were removed to
save the charge they took in every strobe (doc/notes/comparator-power-extracted.rst).

MSP and MSN (1/0.15 um), in series with MSW, are driven by the buffered latch outputs
set_buf_n and reset_buf_n. Both are high until one side of the latch has decided, so the tail
opens as soon as the decision is made. Without them the outputs ran down to VSSA in
every strobe (doc/notes/comparator-dynamic-preamp-charge.rst).

The preamplifier is biased from IBIAS and gated by PD: PD pulls the bias gate to
VSSA, so the tail stays open whatever CLK does.

StrongARM latch and outputs
---------------------------

The latch has a pfet tail ML0 and a pfet input pair MLP and MLN, whose gates are the
preamplifier outputs (MLP on amp_n, so that the set side wins when INP is above
INN). Cross-coupled pfets and nfets regenerate. While CLK is low, MR1 and MR2 hold
both outputs (set, reset) at VSSA, and the pair drains (latch_p, latch_n) discharge
through the cross-coupled pfets to about 0.55 V. ML0, MR1 and MR2 are driven by clk_n
from the inverter MCP and MCN. A 4 by 4 um MIM capacitor (CLT) holds the latch tail,
which floats while CLK is low. Without it the pair's channel charge lifted the tail to
2.02 V at each reset, and nfets that held latch_p and latch_n at VSSA let them be
pulled 0.23 V below VSSA at each strobe, so those two nfets were removed
(doc/notes/comparator-dynamic-device-voltage.rst).

The input pair stays off while the preamplifier outputs are within one pfet
threshold of VDDA. The latch therefore fires by itself once the outputs have fallen
by 0.46 to 0.95 V, when the preamplifier gain is 9 to 24 (noise bench, extracted
cell), and needs no delayed clock. The latch devices are 0.15 um long. At 0.3 um they
fired after a larger fall, for more gain and less noise but more charge in every
strobe: the 0.15 um latch is most of the power won back on the extraction
(doc/notes/comparator-power-extracted.rst). Its cost is the noise at ff and 85 C,
0.303 mV on the extraction against 0.6 mV allowed (0.454 mV on the schematic with an
earlier noise deck, doc/notes/comparator-latch-threshold-noise.rst).

Each latch output drives one inverter, and each inverter drives one input of the
NAND SR latch and the gate of MSP or MSN. The inverter keeps the NAND gates'
state-dependent input capacitance off the latch nodes
(doc/notes/comparator-output-hysteresis.rst). Every pfet of the static gates is
0.25 um long to limit leakage in power-down (doc/notes/comparator-pmos-leakage.rst).
The inverters and the SR latch are 0.42 um wide, since every gate there swings in
each strobe, except the two pfets that raise OUTP and OUTN (0.84 um), which set the
end of the resolve time.
A 2 by 2 um MIM capacitor to VSSA on each internal node of the NAND stacks (nand_p,
nand_n) keeps a falling gate from pulling the floating node below VSSA
(doc/notes/device-voltage-mend.rst).

Energy and noise
----------------

The design follows from two short estimates.

Each decision precharges both outputs, of capacitance C, from their lowest point
back to VDDA. With the outputs falling by ΔV before they stop, the preamplifier draws
Q = 2 C ΔV from VDDA, and E = Q VDDA. On the extraction C is about 30 fF, and the
outputs fall to about 0.35 V in every strobe (ΔV = 1.45 V at tt), since the pair
keeps discharging them into its source node after the tail opens until the two
meet; this is 87 fC and 157 fJ. The tail's own node, which carries the pair's
gate-source capacitance, is recharged through the outputs in the low half, and the
latch, the clock inverter, the output inverters and the SR latch charge their wiring
and gates in every strobe, the SR latch only when the decision changes. The extracted
cell drew 3.34 uA from VDDA while strobing at 16 MHz at tt with a change of
the SR latch at every strobe (comparator_tran), about 209 fC a strobe.

The differential output after an integration time T is ΔV_d = g_m V_in T / C, where
g_m is that of one device. The drain current noise of both devices, 4kTγ g_m each,
integrated over T, gives a differential variance 4kTγ g_m T / C². Referred to the
input, σ² = 4kTγ / (g_m T). A constant tail current I sets T = C ΔV / (I/2), so
g_m T = (g_m/I_D) C ΔV and

σ² = 4kTγ / ((g_m/I_D) C ΔV).

With g_m/I_D = 23 /V in weak inversion, C = 30 fF, ΔV = 0.7 V until the latch fires
and γ = 0.7 this is 0.15 mV at 27 C. It does not depend on the tail current, and it
costs energy only through C ΔV, the same product that sets the charge. The kT/C noise
that the precharge leaves on each output, referred by the integration gain
G = (g_m/I_D) ΔV (12 to 22 at tt), adds sqrt(2kT/C)/G = 0.02 to 0.05 mV. The latch's
own noise, divided by G, adds 0.04 to 0.07 mV. The row allows 0.6 mV, so C needs no
more than the parasitic capacitance of the outputs, and the fall before the latch
fires can be traded for charge, as the 0.15 um latch devices do.

Power-down
----------

PD pulls the bias gate to VSSA, so the tail current stops. With CLK low MPP and MPN
hold the outputs at VDDA, MSW is open, ML0 is off, MR1 and MR2 hold set and reset
at VSSA, and the SR latch keeps its last decision. The IBIAS source of the testbench
is off in sleep, and the pin then sees only its 10 Mohm.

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
CLK    input     0 to VCCD, high to evaluate, low to reset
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
MB                nfet_01v8      1.6/2          bias diode on IBIAS
MPD               nfet_01v8      1/0.5          holds the bias gate low in power-down
MT1 to MT4        nfet_01v8      2/2            preamplifier tail mirror, 25 uA
MSW               nfet_01v8      4/0.15         tail switch, on while CLK is high
MSP, MSN          nfet_01v8      1/0.15         open the tail once the latch decides
MINP, MINN        nfet_01v8_lvt  28/0.5, nf=4   preamplifier input pair
MPP, MPN          pfet_01v8      0.5/0.15       precharge the preamplifier outputs
MCP               pfet_01v8      0.5/0.25       clock inverter
MCN               nfet_01v8      0.42/0.15      clock inverter
ML0               pfet_01v8      1/0.15         latch tail
MLP, MLN          pfet_01v8      2/0.15         latch input pair
MXP1, MXP2        pfet_01v8      1/0.15         cross-coupled pair
MXN1, MXN2        nfet_01v8      0.5/0.15       cross-coupled pair
MR1, MR2          nfet_01v8      0.42/0.15      reset of set and reset to VSSA
MI1, MI3          pfet_01v8      0.42/0.25      output inverters
MI2, MI4          nfet_01v8      0.42/0.15      output inverters
MS1, MS5          pfet_01v8      0.84/0.25      SR latch, raise OUTP and OUTN
MS2, MS6          pfet_01v8      0.42/0.25      SR latch
MS3, 4, 7, 8      nfet_01v8      0.42/0.15      SR latch
CLT               cap_mim_m3_1   4 x 4          on the latch tail, to VSSA
CNP, CNN          cap_mim_m3_1   2 x 2          on the NAND stack nodes
================= ============== ============== =====================================

Results
-------

Block figures of the extracted cell, 2026-12-25. Noise, offset and the offset without
mismatch come from ``signoff run signoff/comparator.toml`` (noise at the row's
temperatures -20 and 85 C; offset over seeds 1 to 16 at tt). The transient figures
come from ``benches/blocks/comparator_tran.sp``, run by ``signoff sim`` through a
configuration that includes signoff/rhinocal.limits.toml and signoff/converter.toml
and lists that deck as bench comparator_tran. That bench is not part of sign-off.

=========================================== =========== ================================
Figure                                      Value       Corner
=========================================== =========== ================================
Input-referred noise (noise_mv)             0.162 mV    tt, 1.8 V, -20 C
                                            0.271 mV    tt, 1.8 V, 85 C
                                            0.149 mV    ss, 1.62 V, -20 C
                                            0.246 mV    ss, 1.62 V, 85 C
                                            0.182 mV    ff, 1.98 V, -20 C
                                            0.303 mV    ff, 1.98 V, 85 C
Preamplifier gain when the latch fires      9.1 to      all of the above
                                            24.3
Offset, sigma of 16 samples (offset_mv)     2.24 mV     tt, 1.8 V, 27 C
Offset, mean of 16 samples                  -1.50 mV    tt, 1.8 V, 27 C
Offset without mismatch                     -0.137 mV   tt, 1.8 V, 27 C
Resolve time, 1.15 mV after a decision of   8.01 ns     ss, 1.62 V, -20 C
the other sign (resolve_ns)                 6.43 ns     tt, 1.8 V, 27 C
                                            5.21 ns     ff, 1.98 V, 85 C
Wrong decisions in 17 strobes (errors)      0           tt, ss, ff
VDDA current while strobing at 16 MHz       3.34 uA     tt, 1.8 V, 27 C
                                            3.28 uA     ss, 1.62 V, -20 C
                                            3.52 uA     ff, 1.98 V, 85 C
Power-down current, PD high, CLK low        5.7 nA      ff, 1.98 V, 85 C
(pd_current_ua)
=========================================== =========== ================================

The resolve time is counted from CLK at half swing. It includes the integration of
the preamplifier, 3.0 ns at tt and -20 C and 3.8 ns at ss and -20 C (the window of the
noise bench), and stays within the 10 ns that the bit cycle allows. The supply
current of the transient bench counts a change of the SR latch at every strobe.

The converter's rows with this cell extracted are in the README's results table and
in doc/datasheet.rst, from the fresh-clone CI run named there.

Noise estimate
--------------

ngspice has no periodic noise analysis and its devices are silent in transient, so
noise_mv is an estimate from .noise. The preamplifier changes state in every
decision and has no single operating point, so ``benches/comparator_noise.sp``
measures its integration window in a transient strobe and takes .noise at points
frozen inside that window, all at the corner and temperature of the run. Three terms
add in power.

The window T runs from the preamplifier common mode falling 20 mV below VDDA until
the common mode of latch_p and latch_n has risen by 0.45 V from its level at the
strobe (about 0.55 V), where the latch takes over. The outputs have then fallen by
ΔV.

The preamplifier term is taken with CLK high, the outputs held at VDDA - ΔV/2 and
the latch outputs at VSSA, each through 10 ohm that makes no noise, so the tail
carries its integrating current. The input-referred spectrum from .noise is
weighted by sinc²(πfT), which is the average of the pair's current over the window,
and integrated from 1 kHz to 1 THz.

The reset term is the kT/C that the precharge leaves on each output, divided by the
integration gain G = g_m T / C. C is the tail current of the frozen point times T
over 2ΔV, and kT comes from the .noise of a 1 kohm resistor at the run's
temperature.

The latch term is taken with the outputs held at VDDA - ΔV and latch_p and latch_n
0.225 V above their level at the strobe. The total noise at latch_p and latch_n,
summed over every device so that the deck reads the extracted netlist as well, is
referred to its gates by the gain from the preamplifier outputs at 1 kHz, weighted
by sinc² of the latch's own window (latch_p and latch_n rising by 0.045 to 0.45 V),
integrated and divided by G. Noise added during regeneration is left out.

================== ======== ======== ====== ======== ======== ======== ========
Corner             T (ns)   ΔV (V)   G      Preamp.  Reset    Latch    noise_mv
                                            (mV)     (mV)     (mV)     (mV)
================== ======== ======== ====== ======== ======== ======== ========
tt, 1.8 V, -20 C   2.99     0.85     21.6   0.157    0.022    0.035    0.162
tt, 1.8 V, 85 C    2.26     0.59     11.8   0.256    0.047    0.074    0.271
ss, 1.62 V, -20 C  3.78     0.95     24.3   0.145    0.019    0.031    0.149
ss, 1.62 V, 85 C   2.97     0.69     13.9   0.234    0.039    0.065    0.246
ff, 1.98 V, -20 C  2.26     0.71     17.9   0.174    0.027    0.044    0.182
ff, 1.98 V, 85 C   1.61     0.46     9.1    0.292    0.062    0.052    0.303
================== ======== ======== ====== ======== ======== ======== ========

These are the extracted cell's, from ``signoff run signoff/comparator.toml`` on
2026-12-25. The bench also prints the frozen tail current (15.5 to 18.0 uA), g_m
(156 to 229 uS) and C (28.8 to 33.4 fF).

Transient comparison
~~~~~~~~~~~~~~~~~~~~

This comparison was made once, on the schematic with the sizes it had before the
power work on the extraction (latch devices 0.3 um long, CAP and CAN on the outputs,
a 20 uA tail). ``benches/blocks/comparator_noise_tran.sp`` puts the preamplifier's
noise back into a transient as a white voltage in series with INP. Its density is the white
floor of the input-referred spectrum of the frozen preamplifier, 14.9 nV/√Hz at
100 MHz (tt, 1.8 V, 27 C), held in 20 ps steps of a trrandom source. The
differential input steps through nine levels from -0.4 to +0.4 mV, 30 strobes at
16 MHz each, and ``rhinocal/noise_fit.py`` fits the offset and the rms
noise of a comparator with Gaussian noise to the 270 decisions by maximum
likelihood. The deck runs through ``signoff sim`` with a configuration that lists it
and ``python3 -m rhinocal.noise_fit $SIGNOFF_DIR`` as its post, in about 11 minutes.
The reset and latch terms are not in this run, so it is compared with the
preamplifier term alone.

================================= ============ ==========================
Method (tt, 1.8 V, 27 C)          Noise (mV)   Offset without mismatch
================================= ============ ==========================
.noise, preamplifier term         0.173
Transient, 270 strobes            0.158        0.006 mV
================================= ============ ==========================

The transient gives 9% less than the .noise term. The estimate holds the pair at one
frozen point for the whole window, while in the transient the pair's current starts
from zero as the tail discharges, so the estimate errs on the high side here. The
comparison rests on one draw of the noise: trrandom repeated the same draws when
``set rndseed`` was changed and when an ``.option seed`` followed the header's,
giving the same 270 decisions in three runs, so the statistical spread of the
transient figure was not measured. The row's figure stays the .noise estimate.

Offset
------

The offset is not trimmed. ``benches/comparator_offset.sp`` finds it for one
mismatch sample of the kit's models by bisection. Each trial is a transient from
the operating point with the differential input held at the trial value through
100 ohm and 10.6 pF on each side, and one strobe at 5 ns. OUTP at 20 ns decides
which half of the bracket is kept. The search first checks both ends at plus and
minus 50 mV and ends after 14 halvings with a bracket of 6.1 uV. The model's copy
(``benches/model/offset.sp``) starts from plus and minus 200 mV and ends after 16
halvings with the same bracket, so that it also reads offsets beyond the calibration's
headroom. The deck writes
each trial to ``offset_trials.txt``, and ``rhinocal/offset.py`` prints offset_mv,
the middle of the tightest bracket (the input INP - INN at which the decision turns
high). It fails when the decisions do not follow the input, when the offset lies
outside the range or when the bracket is wider than 20 uV.

The row comparator_offset holds the sigma over 16 fixed-seed samples at tt to 3 mV,
so that the 18 mV of calibration headroom is 6 sigma. On the extracted cell the
samples lie between -5.40 and +1.66 mV, with a sigma of 2.24 mV (``signoff run
signoff/comparator.toml``, 2026-12-25). The input pair sets them: on the schematic
with every latch device of twice the area the samples moved by less than 0.5 mV, and
with the pair at 28/0.35 um they grew by the ratio of the square roots of the areas,
to a sigma of 3.04 mV (doc/notes/comparator-offset-pair-length.rst).

Integration
-----------

- CLK drives the gates of MPP, MPN, MSW, MCP and MCN, with 7.0 fF of wiring in the
  extraction. The testbenches and adc_core drive it with a sky130_fd_sc_hd__clkbuf_4
  on VCCD.
- Each output is loaded with 5 fF in the testbenches.
- The preamplifier has no static operating point to settle after IBIAS and PD are
  released, only the bias gate with the 1 pF of the bias source. The wake bench gives
  the same 1.198 us with the extracted cell as with the former static preamplifier.
- Each strobe moves the drains of the input pair by more than 1 V, and part of that
  reaches the top plates through the pair's gate capacitance. The outputs return to
  VDDA in the low half. The settle and sampling benches show residues of 0.007 LSB
  and less at tt, ss and ff with the extracted cell.

Layout
------

The comparator is drawn by a Magic Tcl script, ``layout/comparator.tcl``. ``make
comparator`` (``layout/comparator.mk``) runs Magic on it and writes
``build/comparator/comparator.gds``. Every transistor finger and each MIM capacitor
is one instance of the kit's device generator (the sky130 procedures that the kit's
magicrc loads), and the script places them and draws the taps, wiring and labels.
The cell is 24.7 by 36.5 um.

.. image:: comparator.png
   :width: 100%

The picture shows the n-well, diffusion and taps, poly, local interconnect, met1 to
met4 and the MIM layer of ``build/comparator/comparator.gds``, made by
``$PYTHON_EXE scripts/plot_comparator.py``.

Floorplan
~~~~~~~~~

The cell is mirrored about a vertical axis. The set side (MLP, MXP1, MXN1, MR1, MPN,
MI1, MI2, MS1 to MS4, CNP) lies left of it and the reset side right of it, so
that each device of one side faces its partner of the other. Three regions are
stacked, with CLT over the top:

============================ ================================================================
Region                       Content
============================ ================================================================
preamplifier, p-tap ring     input pair row; below it MPD, the tail mirror MT1, MT2, MB, MT3,
                             MT4 on one gate bar, and MSW, MSP, MSN in series at the right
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
(INN). ML0 is drawn as two halves of 0.5/0.15 um, one on each side of the axis.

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

The SR latch's outputs cross over the top of the cell, OUTP in met3 above the VDDA
rail and OUTN 1.3 um higher, with a met3 line on VDDA between them. Side by side at
0.4 um the two shared 2.24 fF, and in the converter the output that rose first lifted
the other 0.2 V above VDDA (doc/notes/comparator-extracted-in-converter.rst); with the
VDDA line they share 0.86 fF. CLT sits 1.34 um above OUTN, as the MIM spacing rule
asks.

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
OUTP   met3         lower line over the top
OUTN   met3         upper line over the top
====== ============ ===========================================

Checks and results
~~~~~~~~~~~~~~~~~~

``signoff run signoff/comparator.toml`` judges the comparator alone: DRC by the
kit's KLayout deck and Magic's full rules, LVS by Magic and netgen against
``build/xschem/comparator.spice``, extraction with parasitics ``c``, the planted
fault, and the rows below on the extracted netlist at the converter's corners. The
dummies drop out of the match as shorted devices, and netgen adds the fingers of
each input device and both halves of ML0. DRC, LVS, extraction and the fault passed
(SIGNOFF PASS, 2026-12-25).

================================ ============= ============= ==================================
Figure                           Schematic     Layout        Row
================================ ============= ============= ==================================
Offset without mismatch          0.040 mV      -0.137 mV     comparator_offset_systematic
Offset, sigma of 16 samples      2.60 mV       2.24 mV       comparator_offset, at most 3 mV
Offset, mean of 16 samples       -0.34 mV      -1.50 mV
Offset, range of 16 samples      -3.56 to      -5.40 to
                                 +5.73 mV      +1.66 mV
Noise, tt, -20/85 C (mV)         0.212/0.363   0.162/0.271   comparator_noise, at most 0.6 mV
Noise, ss, -20/85 C (mV)         0.195/0.327   0.149/0.246
Noise, ff, -20/85 C (mV)         0.239/0.422   0.182/0.303
================================ ============= ============= ==================================

The figures come from ``signoff sim signoff/comparator.toml comparator_offset
--corner tt`` with ``--samples 0`` and ``--samples 16`` (seeds 1 to 16) and
``signoff sim signoff/comparator.toml comparator_noise --corner tt,ss,ff``, each with
``--schematic`` for the schematic, and from ``signoff run signoff/comparator.toml`` for
the layout, on 2026-12-25 with the device sizes given above. The layout draws every
finger as its own device with its own mismatch draw, so a seed gives different samples
on the schematic and on the layout, and the two spreads agree within what 16 samples
can tell. The schematic has no wiring on the preamplifier outputs, which then carry
16 to 18 fF instead of 29 to 33 fF, so it integrates over a shorter window and its
noise is higher.

The extraction gives each net this wiring capacitance, at nominal for every corner:

================== ========== ================== ==========
Net                fF         Net                fF
================== ========== ================== ==========
amp_p, amp_n       12.3, 12.4 set, reset         5.2, 5.4
tail               19.9       latch_p, latch_n   1.0, 1.0
INP, INN           4.5, 4.7   latch_tail         5.3
CLK                7.0        set_buf_n,         6.9, 5.4
                              reset_buf_n
clk_n              5.1        OUTP, OUTN         6.6, 6.8
IBIAS              7.1
================== ========== ================== ==========

set_buf_n runs across the preamplifier to MSP and reset_buf_n only to MSN, which
sit at the right end.

Planted fault
~~~~~~~~~~~~~

``tests/faults/comparator_cross_coupling_uncrossed.patch`` joins each cross-coupling
line to the gate line on its own side of the axis instead of crossing over, so each
latch output drives the gates of its own cross-coupled pair. It is rebuilt by
``make comparator``, and LVS finds MXP1, MXP2, MXN1 and MXN2 wired differently.

Two more slips are planted in the layout script for the converter's configuration,
signoff/rhinocal.toml, where the converter benches run on the extraction:
``tests/faults/comparator_pair_area.patch`` draws every input finger 0.15 um long, and
the offset sigma over the 16 seeds read 3.85 mV against the 3 mV of comparator_offset;
``tests/faults/comparator_pair_length.patch`` draws only the INN fingers 0.15 um long,
which gives systematic offsets of 23 to 132 mV in size across the corners, and the model's
sndr fell below 56 dB in 8 of its 12 runs (``signoff sim`` on patched copies,
2026-12-25). Whether 16 fixed seeds catch the first slip depends on the draws: it
raises the expected sigma to only about 1.2 to 1.3 times the limit, and on an earlier
layout the same seeds gave 2.56 mV (doc/notes/comparator-extracted-in-converter.rst).

Use in the converter
~~~~~~~~~~~~~~~~~~~~

signoff/converter.toml gives the comparator its layout key, so every converter bench
runs on the extracted comparator beside the extracted array, and the comparator
faults of signoff/rhinocal.toml are drawn in the layout script. The extracted netlist
keeps the schematic's ports, their order and the inner net names, so probes such as
``v(xcmp.amp_p)`` work on it too. The first run of the converter on the extraction
found the outputs' overshoot, a power 1.3 uW above the schematic's and a resolve time
of 11.09 ns at ss; the mends are in doc/notes/comparator-extracted-in-converter.rst and
doc/notes/comparator-power-extracted.rst.
