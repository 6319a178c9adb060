adc_core: the ramp bench outgrew its run limit on the extracted array
=====================================================================

The ramp bench simulates 50.5 us: calibration at enable with CAL_REPEATS = 1, then
16 conversions. On the schematic array in the first cut it took 20 to 32 minutes a
corner. Once the converter took the extracted array, it did not finish within 40
minutes at xtrtol 7, nor within 90 minutes at xtrtol 3 with KLU, in fresh-clone CI
runs that simulated every bench side by side on 8 cores. The function, function_corners
and power rows then have no figure.

The first 4 us of the ramp deck (0.5 us before EN, then calibration) were timed at
tt, one thread each, with up to seven runs sharing the machine:

============================================================== ==========
Deck settings                                                  Minutes
============================================================== ==========
schematic array, xtrtol 7, sparse solver                       6.2
schematic array, xtrtol 3, KLU                                 6.6
extracted array, xtrtol 7, KLU                                 6.1
extracted array, xtrtol 7, sparse solver                       8.3
extracted array, xtrtol 3, KLU                                 8.5
extracted array, xtrtol 3, sparse solver                       10.7
extracted array, xtrtol 3, KLU, first-cut switches and drivers 8.3
============================================================== ==========

The extracted array costs about 1.35 times the schematic one, xtrtol 3 about 1.35
times xtrtol 7, and KLU saves about a fifth. The sampler and driver changes cost
nothing measurable. The same deck run to 8 us (extracted array, xtrtol 7, sparse
solver) took 13.4 minutes, so calibration costs about 1.3 minutes a microsecond,
and the whole ramp about an hour a corner at these settings. At that cost the three
ramps alone take more than CI's budget of CPU time (then 180 CPU-minutes, now 200).

Counting the steps found the cause. Between edges the step stayed near 0.15 ns,
capped at first by the tran command's 0.2 ns step and, once the cap was raised, by
the supplies ringing with the bench's 2 nH leads (doc/notes/decap-supply-resonance.rst).
The decap cell now damps that resonance, the converter decks let the step grow to
5 ns (tmax) and run with device bypass. The first 1.6 us of the ramp deck then need
3452 accepted points and 15322 iterations instead of 11386 and 39255.

The whole ramp deck at tt, on the extracted array with an earlier form of the damped
decap (half of each supply's units behind a resistor, 4254 points over the first
1.6 us), and with the wake and sleep decks beside it for its first 12 minutes, took
30 minutes (1784 CPU-seconds): 142648 accepted points, about 178 a
clock cycle in calibration and conversion alike, and 4.5 Newton iterations a point.
It gave fit_error_lsb 0.43, power_uw 77.1 and CAL_DONE at 33.75 us. Runs that
share the machine's 8 MB cache slow each other down: three 1.6 us decks at once
each took 1.7 to 1.8 times as long as one beside a single other.

These counts and times come from decks run by hand outside signoff, without its
compatibility setting (ngbehavior=hsa). With that setting the first 1.6 us need the
same iterations (15318 against 15322). In the sign-off runs the ramp took longer
than the hand-run deck: 42 to 46 minutes a corner in the fresh-clone run of
2026-12-25 on 8 cores, and 43 to 47 minutes in a fresh-clone run held to two
cores by taskset. The 1.6 us deck took 2.2 ms an iteration in one run
(17779 iterations in 39 s) and 4.3 ms in a later one (15318 iterations in 66 s), so
the time of an iteration on this machine varies by up to two times between runs. Each ngspice run holds about 370 MB, because the
kit's binned model cards sit inside its device subcircuits and are copied for every
instance (100 nfet_01v8 instances alone take 97 MB).

Where an iteration goes
-----------------------

A profile of the first 0.9 us of the ramp deck at tt (perf, sampled) put about a
third of the time in the capacitors: 25% in their load and 11% in their truncation
error, nearly all of it waiting for memory while walking the 4300 capacitor
instances (2592 units of the two extracted arrays, 1640 extracted coupling
capacitors and the decap), which lie scattered among the per-instance model copies.
The MOSFET models take most of the rest and the KLU solver about 13%. rusage gives
load 70%, truncation 11% and factor 10% of the analysis time. The time steps cluster
after each clock edge: of about 165 accepted points a cycle, some 60 follow each edge
within 7 ns, at 30 to 250 ps, while the supplies and the array settle, and about 27%
of all attempted points are rejected.

Further attempts
----------------

The first 1.6 us of the ramp deck at tt were run with one change each, counting
iterations (15318 as committed):

====================================================== ========== ======================
Change                                                 Iterations Result
====================================================== ========== ======================
abstol 1e-10                                           15179      not worth a change
vntol 1e-5                                             15166      not worth a change
abstol 1e-10 and vntol 1e-5                            14787      not worth a change
chgtol 3e-14                                           13754      not tried further
chgtol 1e-13                                           11498      decision errors
chgtol 3e-13                                           9698       not tried further
chgtol 1e-12                                           7491       not tried further
step cap (tmax) 2 ns instead of 5 ns                   15706      more
step cap (tmax) 1 ns instead of 5 ns                   17184      more
method gear instead of trapezoidal                     19100      more
bridge edges 500 ps instead of 200 ps                  15784      more
xmu 0.4 instead of 0.5                                 13555      adopted, see below
bridge edges 500 ps and xmu 0.4                        13919      not adopted
VREF lead 0.1 nH (diagnostic only)                     15238      VREF does not matter
all three supply leads 0.1 nH (diagnostic only)        12473      VDDA and VCCD cost 19%
====================================================== ========== ======================

chgtol sets the floor of the charge tolerance in the truncation error, so it loosens
the step control on every node holding less than that charge, the latch nodes first.
The whole wake deck at tt with chgtol 1e-13 gave the codes 646 646 646 640 646 646
646 646 against 643 eight times as committed (the same deck run beside it), so a
looser charge tolerance moves decisions by more than an LSB and none was adopted.
The bench's 2 nH leads are part of the bench conditions and stay.

xmu is the trapezoidal rule's coefficient: below one half it adds a little of the
backward Euler rule's damping, which quiets the rule's own ringing after each edge
without loosening the step control. The whole wake deck at tt (the deck of the
sign-off run of commit 329f3a0, run by hand with the three settings side by side) gave:

========== ========== ================ ======================== =========
xmu        Iterations CPU-seconds      Codes                    wake_us
========== ========== ================ ======================== =========
0.5        92858      292              643 eight times          1.1979
0.4        80601      245              643 eight times          1.1979
0.3        80852      241              643 eight times          1.1979
========== ========== ================ ======================== =========

The converter decks (ramp, sleep, wake and the agreement bench's ramp) run at 0.4
since (benches/controller.inc); the block decks keep the plain trapezoidal rule.

Transparent huge pages for ngspice's heap (GLIBC_TUNABLES=glibc.malloc.hugetlb=1,
exported by the Makefile) leave the iterations unchanged and cut the time of the
1.6 us deck from 90 s to 83 s in two pairs of runs side by side, since most of the
misses above also missed the page tables.

In the fresh-clone run of 2026-12-25 on commit 79a959e, with huge pages, the model
bench and the flow, the three ramps took 31 to 34 minutes each and the whole run
175.2 CPU-minutes, and on the next commit, alone on the machine, 30 to 36 minutes
and 178.0 CPU-minutes (README).

Decks side by side
------------------

The first 1.6 us of the ramp deck at tt (the deck of the sign-off run of commit
329f3a0, 15318 iterations, huge pages) were run by hand on this 8-core machine with
one, two, four, six and eight copies started at once, timing each copy's user time:

=============== ===================================
Copies at once  CPU-seconds of each copy
=============== ===================================
1               44.1, 48.1, 38.8 (three runs)
2               56.6, 58.2
4               55.9, 56.5, 55.3, 55.1; 50.3, 52.0, 49.7, 51.0
6               68.2, 66.6, 65.7, 65.8, 68.5, 68.8
8               68.8, 71.2, 69.4, 71.7, 73.4, 70.1, 69.7, 71.3
=============== ===================================

The machine's own spread is large (a single copy took 39 to 48 seconds), but eight
copies side by side each took about 1.6 times as long as one alone and four about 1.2
times. Each copy holds about 350 MB and walks most of it in every iteration, so the
copies share the 8 MB cache and the memory's bandwidth. The sign-off therefore runs at
most four tools at once for a time (``SIGNOFF_JOBS`` in the Makefile, which passes
``-j`` to ``signoff run``). The whole ramp deck gains less from this
than the short decks: the agreement bench's ramp at tt, run alone on the machine by
``make agreement`` before xmu was changed, took 29 minutes, against 27 to 31 minutes
for the ramps of the CI run of commit 329f3a0, which for most of their time shared the
machine with two to four other tools.

The fourth ramp
---------------

The agreement bench runs the ramp deck once more at tt. Three attempts were made to
make room for it in CI's budget, which was then 180 CPU-minutes:

1. Looser tolerances (abstol, vntol, chgtol; the table above). Only chgtol saved
   much, and it moved a wake decision by six codes, so none was adopted.
2. Transparent huge pages for ngspice's heap: about 9% off every deck, adopted.
   The fresh-clone CI runs of commits 79a959e to 329f3a0, without the agreement
   bench, then took 155.8 to 178.0 CPU-minutes.
3. xmu 0.4 in the converter decks and at most four tools at once, both adopted. The
   ramp bench at tt then took 25.5 minutes alone (``make typ``), with the same
   16 codes, fit_error_lsb 0.4309 and power_uw 77.31 against 77.11. With the
   agreement bench in ``signoff/rhinocal.toml``, the fresh-clone ``.ci/run`` of
   commit 74ad52e (8 cores, HOME empty, alone on the machine) passed with every
   row met but device_voltage, and code_error_max of 1, yet took 60.2 minutes and
   188.1 CPU-minutes: the three ramps 31.2 minutes each side by side, the agreement
   bench 25.3, the wakes 14.8 together, the flow 13.7 on two threads, and the three
   planted faults 6 minutes on the clock. Its ramp at ff gave 500 where the runs at
   xmu 0.5 gave 501 for the tenth code, and fit_error_lsb 0.4779 against 0.474.

The agreement bench therefore stays outside CI (``make agreement``), and its row
stands in ``signoff/pending`` with its figure. The fresh-clone ``.ci/run`` of the next
commit, fd8794c, without it, took 50.1 minutes and 162.2 CPU-minutes, with ramps of 30
to 32 minutes side by side. In whole CI runs the cap of four tools did not show the
gain of the hand-timed decks: those ramps took as long as the ramps of the runs of
79a959e to 329f3a0 at xmu 0.5 with every core in use (27 to 36 minutes), and the
spread of the machine is larger than the difference.

The agreement bench in CI
-------------------------

CI's budget is now 60 minutes on 8 cores, half of CI's 120-minute limit, and at most
200 CPU-minutes. The fresh-clone run of commit bd9c3a0 took 42.5 minutes and 135.6
CPU-minutes without the agreement bench, and ``make agreement`` alone took 22.9
CPU-minutes, so the bench is back in ``signoff/rhinocal.toml``.

signoff hands its tools the cores in the order of the locked rows, and the agreement
row comes after the ramp, sleep, wake, noise and twelve model runs. At four tools at
once the three ramps hold three cores for some 25 minutes while the fourth works
through the short benches, so the agreement bench's ramp starts only when the ramps
end. That is why the run of 74ad52e took 60.2 minutes. Whole CI runs gave no sign that
the cap saves CPU time: 155.8 to 178.0 CPU-minutes on every core at xmu 0.5 (which costs
about 13% more iterations in the converter decks) against 135.6 to 162.2 at four tools
and xmu 0.4. The sign-off therefore runs one tool a core again (``SIGNOFF_JOBS`` is the
number of cores), and the agreement bench starts within the first minutes beside the
three ramps.

The fresh-clone run of commit 1abe65a bore this out. The three ramps and the wakes
started together at 17:44:35, the agreement bench at 17:46:21 once the short benches
before it had cores, and the four ramp decks ended within 85 seconds of each other:
the ramps after 10.6 to 11.7 minutes and the agreement bench after 10.2. The flow took
6.6 minutes beside them, and the three planted faults 1.4 minutes at the end. The run
took 14.6 minutes and 72.0 CPU-minutes in all. The ramps ran about twice as fast as
the 23 to 25 minutes of the run of baedf80, with the same codes, although the deck
now holds a few more devices (doc/notes/device-voltage-mend.rst), so the difference
lies in the machine (an 8-core AMD EPYC in this run).

Fresh-clone CI runs
-------------------

Each run below is a fresh clone's ``.ci/run`` on 8 cores with HOME empty, timed by
/usr/bin/time (CPU-minutes are the user and system time of every process):

=================== ============================================ ======= ===========
Commit              Sign-off                                     Minutes CPU-minutes
=================== ============================================ ======= ===========
79a959e to 329f3a0  every core, xmu 0.5, no agreement bench      36–41   155.8–178.0
74ad52e             four tools at once, xmu 0.4, agreement bench 60.2    188.1
fd8794c             four tools at once, no agreement bench       50.1    162.2
baedf80             four tools at once, no agreement bench       44.4    136.6
bd9c3a0             four tools at once, no agreement bench       42.5    135.6
bd9c3a0, 2 cores    the same, held to two cores by taskset       61.7    116.5
1abe65a             one tool a core, agreement bench             14.6    72.0
12276b3             the same, extracted comparator in converter  24.1    104.2
43ae3b2             the same, schematic comparator               18.9    90.3
b028705             the same, schematic comparator               16.8    79.6
039845f             the same, extracted comparator in converter  19.5    93.3
ebd9eb4             the same                                     19.8    93.3
377c369             the same                                     19.4    91.1
a49ac8f             the same                                     26.3    126.9
a222299             the same                                     20.4    99.8
=================== ============================================ ======= ===========

An earlier run of 2026-12-25 with fewer benches (no model and no flow) took 191.7
CPU-minutes on 8 cores and, held to two cores, 95.1 minutes and 178.4 CPU-minutes. The
runs of fd8794c and baedf80 made the same figures, so their difference of 25.6
CPU-minutes is the machine's. The run of a49ac8f, whose design is that of 377c369,
gave the same verdicts and the same power and device_voltage_core values (the others
were not compared), so its 35.8 CPU-minutes more are the machine's too; the run of
a222299, with the same design, used 99.8. The run of 12276b3 ended with SIGNOFF FAIL
(doc/notes/comparator-extracted-in-converter.rst). The runs from 12276b3 on also sign
the drawn comparator (about 1.5 minutes), and their ramps run the dynamic
preamplifier, whose decisions take some 5 ns instead of under 1 ns. From 039845f the
converter benches run on the extracted comparator again.
