SAR controller
==============

The controller ``sar_controller`` (``rtl/sar_controller.sv``) sequences every
conversion, measures the thermometer elements at the first enable after reset and
forms each output code from the measured weights. It is synthesisable
SystemVerilog for sky130_fd_sc_hd and runs from the 16 MHz converter clock. The
decisions are taken and the array is moved on the falling edge of CLK, and the
comparator is strobed on the rising edge.

Ports
-----

=========== ========= =========================================================
Port        Direction Function
=========== ========= =========================================================
clk         input     16 MHz clock, may stop while EN is low
rst_n       input     asynchronous reset, active low
en          input     enable, clears the sequencer asynchronously while low
cal         input     a rise while EN is high requests a recalibration
comp_out    input     1 when top plate P was above N at the last strobe
dp[37:0]    output    bottom-plate control of the P array
dn[37:0]    output    bottom-plate control of the N array
sample      output    sampling switches on
comp_clk    output    comparator strobe, CLK gated by a falling-edge enable
cm_en       output    top plates tied to VCM and to each other
pd          output    analog power-down, ``~(rst_n & en)`` without a clock edge
dout[9:0]   output    output code, held until the next VALID
valid       output    one clock cycle high with each new code
cal_done    output    a complete calibration has been stored
cal_err     output    a mean reading of the last calibration reached its range end
=========== ========= =========================================================

Index 0 to 30 of dp and dn is T1 to T31, index 31 to 35 is B1, B2, B4, B8 and B16
(index 31 + i weighs 2^i units), index 36 is the terminating unit BT and index 37
the counterweight CE. An element included in the code (c = 1) is driven dp = 0,
dn = 1, which lowers top plate P and raises N. BT and CE are driven dp = dn = 0
except during a calibration measurement.

Conversion
----------

A conversion takes 16 cycles, counted from rising edge to rising edge, and
conversions follow each other without a gap while EN is high.

========== =============================================================================
Cycles     Action
========== =============================================================================
0 to 5     SAMPLE rises at the start of cycle 0 and falls on the falling edge of cycle 5.
           The array holds the mid-scale trial (T1 to T16 included, binary excluded).
6 to 10    Thermometer search. The element count k starts at 16 and moves by 8, 4, 2
           and 1 after the first four decisions. A low fifth decision drops T_k, so k
           ends between 0 and 31.
11 to 15   Binary search of B16 to B1, result b. The B16 trial is set on the falling
           edge of cycle 10 together with any T_k drop.
end of 15  DOUT = P(k) + b is registered, VALID is high for the next cycle.
========== =============================================================================

SAMPLE falls half a cycle before the first strobe, so an input near Nyquist is not
sampled while the first comparison kicks back onto the array. Each trial is set on
the falling edge before its strobe and the array settles in the low half of the
cycle. P(k) is held as prefix sums of whole-unit weights, so DOUT needs no
rounding. Codes run from 0 to P(31) + 31 (about 992) and saturate at 1023.

Calibration
-----------

A calibration measures CE with 4K searches and then T1 to T31 with 2K searches
each, where K is the parameter CAL_REPEATS (7 by default, 1 to 7 accepted). One
measurement takes 8 cycles.

====== ==========================================================================
Cycle  Action
====== ==========================================================================
r0     CM_EN is high. The element is in its first state and CE (for Tj) in the
       other, the binary elements are excluded and BT is off.
r1     CM_EN falls at the rising edge. On the falling edge the element and CE flip
       and the B16 trial is set.
r2-r7  Strobes for B16, B8, B4, B2, B1 and BT, each decided on its falling edge.
       BT is switched on one side only, a step of half a unit.
====== ==========================================================================

For Tj the first state is Tj included and CE excluded, so the search reads
W(Tj) - W(CE), about 23 units, in half units from 0 to 63. CE alone is included
first and reads W(CE), about 8 units. Every odd measurement exchanges dp and dn on
every line that it uses (element, CE, binary and BT, which then moves the other
side) and inverts the decision, so the comparator offset enters both polarities
with opposite signs and cancels in the mean.

A search returns the half-unit step below its input, so each mean reads a quarter
unit low and 0.25 unit is added:

- W(CE) = mean(CE) + 0.25
- W(Tj) = W(CE) + mean(Tj) + 0.25

The weights are kept to 1/16 unit and each is rounded half up to a whole unit for
the prefix sums. The division by K is a multiplication by a rounded-up reciprocal,
which is exact for every reachable sum and every K from 1 to 7. CAL_ERR is set when
the mean of an element (not a single search) reaches 0 or 31.5 units.

A calibration takes 4 settling cycles and 528 K measurement cycles:

=========== ====== ========
CAL_REPEATS Cycles Time
=========== ====== ========
1           532    33.25 us
4           2116   132.25 us
7           3700   231.25 us
=========== ====== ========

The specification allows 256 us. The default is 7 rather than 4 because, with
comparator noise at its 0.6 mV limit, 4 repeats leave each weight 0.12 unit rms
from its true value, so an element at 31.1 units rounds to 32 often enough that
about 3% of calibrations keep one wrong weight. At 7 repeats the scatter is 0.09
unit rms and 0.05% of calibrations are affected (``scripts/calibration_noise_mc.py``,
seed 7). Transistor benches run K = 1, and the logic bench and the model the
default.

Modes
-----

======================= ==================================================================
State                   Behaviour
======================= ==================================================================
Reset (RST_N low)       PD high, DOUT 0, CAL_DONE and CAL_ERR low, weights cleared
Sleep (EN low)          PD high at once, sequence abandoned without VALID, weights and DOUT kept
Wake (EN rise, done)    4 settling cycles, then conversions
First enable (not done) 4 settling cycles, calibration, then conversions
Recalibration (CAL)     after the conversion under way, conversions stop until it completes
======================= ==================================================================

EN clears both synchroniser flip-flops and the sequencer asynchronously. A host
may therefore stop CLK together with EN, and the controller restarts from the
settling cycles when both return instead of resuming an old calibration or
conversion. The synchroniser output is low for two rising edges after EN rises,
and while it is low the sequencer stays idle and VALID and weight writes are
blocked. Conversion cycle 0 starts on the fourth rising edge after EN, so the
first VALID comes with the 20th rising edge, 19 to 20 cycles after EN (1.19 to
1.25 us) and at most 21 cycles when the synchroniser goes metastable.

A calibration writes its prefix sums into a shadow set, which is copied to the live
set, together with CAL_DONE and CAL_ERR, on the rising edge that ends the T31
measurement. A calibration cut short by EN low leaves the live weights, CAL_DONE
and CAL_ERR as they were, and the next EN rise calibrates again if CAL_DONE is
still low. CAL is synchronised with two flip-flops and only a rise while EN is high
is taken. A request that arrives during a calibration is dropped.

Registers
---------

=================== ======== ===================================================
Register            Bits     Contents
=================== ======== ===================================================
prefix[0:30]        31 x 10  live P(1) to P(31), whole units, saturating
shadow_prefix[0:30] 31 x 10  prefix sums of the calibration under way
ce_weight           10       W(CE) in 1/16 unit
sum                 8 to 11  half-unit readings of the current element
dp, dn              2 x 38   array controls, loaded on the falling edge
dout, cal_done,     12       outputs, reset by RST_N only
cal_err
=================== ======== ===================================================

Cosimulation wrapper
--------------------

``rtl/adc_ctl.sv`` wraps the controller for ngspice's d_cosim with Icarus
(``simulation="ivlng"``). The ngspice Icarus shim carries each port in one 32-bit
word, so a wider port loses its upper bits and hangs the simulation once its low
bits change (doc/notes/controller-cosim-port-width.rst). The 93 outputs are
therefore split into three ports. The shim lists the nodes of a port from
its left index, so every node list runs from the top bit down.

========== =====================================================================
Port       Bits
========== =====================================================================
in[4:0]    COMP_OUT, CAL, EN, RST_N, CLK (in[0])
out_high   out[92:64]: CAL_ERR, CAL_DONE, VALID, DOUT[9:0], PD, CM_EN, COMP_CLK,
           SAMPLE, DN[37:26]
out_mid    out[63:32]: DN[25:0], DP[37:32]
out_low    out[31:0]: DP[31:0]
========== =====================================================================

Inside out[92:0], DP is out[37:0], DN out[75:38], SAMPLE out[76], COMP_CLK
out[77], CM_EN out[78], PD out[79], DOUT out[89:80], VALID out[90], CAL_DONE
out[91] and CAL_ERR out[92]. A deck instantiates it as::

    .model ctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/adc_ctl.vvp"] delay=10p
    actl [comp_d cal_d en_d rst_n_d clk_d] [out92 out91 ... out1 out0] ctl

``tb/adc_ctl_wake.sv`` (module ``adc_ctl_wake``) has the same ports. When RST_N
rises it writes prefix sums of 31-unit elements and CAL_DONE into the controller,
so the wake and sleep benches start converting without a calibration. The ramp's
build, ``build/rtl/adc_ctl.vvp``, has ``tb/adc_ctl_record.sv`` (module
``adc_ctl_record``) on top, which writes each measured weight in 1/16 unit and, once
CAL_DONE rises, the 31 prefix sums into ``weights.txt`` of the run folder, for the
agreement bench. It also writes the level k and binary code b of every conversion
into ``decisions.txt``, so that the calibration bench can read the same conversions
with other weights. Every build uses CAL_REPEATS = 1.

Two properties of the bridges must be kept. The adc_bridge must have one threshold
(``in_low = in_high``), and the dac_bridge edges of 100 to 300 ps must be set
explicitly (doc/notes/controller-cosim-unknown-edges.rst). Paths in sim_args are
lower-cased by ngspice, so build paths stay in lower case.
``benches/blocks/cosim_smoke.sp`` runs the woken wrapper for 5 us with the
comparator held high (``ngspice -b benches/blocks/cosim_smoke.sp`` from the project
root). It shows SAMPLE from 635.8 to 979.5 ns, the first strobe at 1010.7 ns, VALID
every 1 us from 1635.7 ns and the code 992.

Verification
------------

``make -f rtl/logic.mk rtl logic-bench reset-test`` builds both wrappers and runs
the two benches in Icarus.

``tb/tb_sar_controller.sv`` drives the controller with a behavioural array and
comparator. The array forms the top-plate difference from the dp and dn states,
with VREF = 1.2 V and 1046 units of top-plate capacitance (1001 active units and
about 4.5% parasitic), so one unit step is 2.29 mV. The comparator has an offset
and 0.6 mV rms of Gaussian noise from $dist_normal with a fixed seed, and decides
10 ns after each strobe. Monitors check every SAMPLE width, every strobe (none with
the top plates connected, the first half a cycle after SAMPLE falls, half a cycle
wide), that no element other than BT is driven alike on both sides, that BT and CE
are idle in conversions, and that every VALID follows 10 strobes and the last
SAMPLE by 10.5 cycles with EN high and a code within one of the ideal quantiser
of the array in use. The bench prints a line for each case, ``failures = N`` and
``cal_time_us = X`` (EN rise to CAL_DONE).

=========================================== ====== =================================================
Case                                        Result Figures at K = 7
=========================================== ====== =================================================
1 ideal array, 24 calibrations              pass   mean raw error -0.004 unit, every whole weight 31
2 offset +8 mV, spread array, 32 runs       pass   mean raw error -0.003 unit, CAL_ERR low
2 offset -8 mV, spread array, 32 runs       pass   mean raw error +0.021 unit, CAL_ERR low
5 ramp over the whole range                 pass   3976 codes, worst error 1 code
8 against the Python model, 7 cases         pass   224 sums, 889 weights, 14 flags, 416 codes equal
3a EN low 60 us into a first calibration    pass   full calibration after the next EN rise
3b EN low in conversion cycle 0             pass   no VALID, first VALID on the 20th edge
3c EN low for 3 cycles mid-conversion       pass   no VALID, first VALID on the 20th edge
3d CAL then EN low                          pass   live weights unchanged, CAL_DONE high
3e recalibration to the end                 pass   weights replaced at its end only
4a EN and CLK stopped during calibration    pass   full calibration after restart
4b EN and CLK stopped during conversion     pass   outputs idle, first VALID on the 20th edge
6 wake                                      pass   19.98 cycles (1.249 us) after EN
7 PD on EN low with the clock stopped       pass   PD high, no clock edge
=========================================== ====== =================================================

Case 8 (``tb/tb_model_vectors.sv``) replays the decisions that the Python model
took in seven fixed-seed cases (ideal, spread and stepped arrays, offsets of +7.5
and -7.5 LSB, an element out of range that sets CAL_ERR, and conversions of a ramp
and a sine), written by ``python3 -m rhinocal.logic_vectors``. It compares every
measurement's sum, mean and weight, the stored CE weight and prefix sums, CAL_ERR,
CAL_DONE and every output code with the model's. A missing, truncated or garbled
vector file fails the case.

The spread array has elements of 30.6, 30.7, 30.8, 31.2, 31.3 and 31.4 units, and
the ramp and mode cases use an array with four elements of 30 units, so that a
wrong element order would move codes. The bench prints ``cal_time_us = 231.25``.

One calibration at K = 4 with 0.6 mV of comparator noise scatters each raw weight
by about 0.12 unit rms, and the mean of the 31 weights by about 0.07 unit rms, most
of it through the shared CE reading. The worst single weight seen in 88 runs was
0.475 unit from its true value, and at K = 7 the worst seen was 0.375 unit. A bound
of 1/16 unit on each weight therefore cannot hold for one calibration, and the
bench applies it to the mean over many calibrations,
where it catches a missing quarter-unit correction (about -0.5 unit) or a clipped
polarity. The same bench passes at K = 3, 5, 6 and 7. At K = 1 and 2 every mode
case passes and case 1 fails on its statistics alone, as expected.

``tb/tb_reset.sv`` starts with every input unknown, applies RST_N and checks all 93
output bits for X and Z in reset with EN low and high, after one clock, after
release and after eight clocks with EN high. It prints ``unknown_outputs = 0``.

``yosys -p "read_slang rtl/sar_controller.sv; synth -top sar_controller; stat"``
gives 3045 generic cells, 767 of them flip-flops. Mapped to sky130_fd_sc_hd at tt
the design is about 3100 cells and 34300 um². The commit enable of the 310 live
prefix flip-flops has a fanout of several hundred and must be buffered by the flow
to meet the half-cycle paths.

Layout flow
-----------

``flow/run.sh`` takes the controller through the kit's stock OpenROAD flow on
sky130hd (``flow/config.mk``) with the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C,
1.95 V) Liberty, a 62.5 ns clock and a 5% derate in ``flow/sar_controller.sdc``, at
35% utilisation on a 340 um square die. Each corner is then timed alone
(``flow/corner_slack.tcl``), because the flow's own reports mix the two corners'
clock latencies, and ``rhinocal/flow_report.py`` reads the figures. COMP_CLK is a
generated clock on its port, comp_out counts from it, and dp, dn, SAMPLE, CM_EN and
PD must be out within 5 ns of the falling edge that launches them.

The run of ``signoff sim`` on the flow bench of 2026-12-25 (routed layout) gave:

===================== ========= =================================
Figure                Value     Note
===================== ========= =================================
route_violations      0         after five detailed-route passes
slack_slow_ns         0.624     hold; setup 3.069
slack_fast_ns         0.207     hold; setup 4.332
===================== ========= =================================

The final netlist holds 4005 cells, 778 of them flip-flops. After routing the script
checks that COMP_CLK is one and2 of clk and strobe and SAMPLE one and2 of
sample_rise and sample_fall, with only buffers after them. The margin that keeps
COMP_CLK free of glitches (strobe changing only after the fall of clk has reached
the gate) is not in any slack figure, since OpenSTA finds no gating check through
that gate; one path report at the fast corner shows strobe changing 0.50 ns after
the fall of clk reaches it. A run takes 13 to 18 minutes and 23 to 32 CPU-minutes.

