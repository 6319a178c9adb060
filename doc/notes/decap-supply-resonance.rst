decap: the supplies rang with the bench's lead inductance
=========================================================

The bench feeds VDDA and VCCD through 1 ohm and 2 nH each. With the decap cell's
50.9 pF on VDDA and 21.8 pF on VCCD placed directly across the supplies, the two
networks resonated near 490 MHz and 740 MHz with a Q of about 6 and 9 (peak
impedance 38 and 87 ohm). Every clock edge left a ring of a few millivolts on
VCCD that lasted the whole half cycle.

The VCCD units themselves came from an earlier, faster ring of the buffers alone
(doc/notes/adc_core-vccd-ringing.rst); with them in place the lead and the cell
rang at these lower frequencies instead.

The ring did not upset a decision, but it set the converter's run time. Between
edges ngspice kept its step near 0.15 ns to follow the ring, so a raised step cap
(tmax) saved nothing. The first 1.6 us of the ramp deck at tt (extracted array,
xtrtol 3, KLU) were run with the changes below. Device evaluation takes about 70%
of the time, so the time follows the Newton iterations; wall times are left out
because two to four of these runs shared the machine's cache.

============================================== ================ ==========
Deck                                           Accepted points  Iterations
============================================== ================ ==========
as it was, tmax 0.2 ns                         11386            39255
tmax 2 ns                                      10418            40984
leads shorted, tmax 0.2 ns                     9076             30008
leads shorted, tmax 5 ns                       1968             9664
10 ohm across each lead, tmax 5 ns             3048             13790
half the units behind a resistor, tmax 5 ns    4245             18101
the same with bypass                           4254             17779
all units direct, 14 VDDA and 6 VCCD units
more behind a resistor, bypass                 4828             20010
the same with 12 VCCD units behind 12 ohm      3913             16919
the same with 24 VCCD units behind 7 ohm       3452             15322
the same with the VCCD lead shorted            2712             12939
============================================== ================ ==========

With bypass the same iterations took about a fifth less time (39 s against 48 s,
each beside one other run). Shorting the VREF lead changed nothing, shorting the
VDDA lead saved 3%, and doubling the damped VDDA units 4%. The VCCD lead costs the
most, since every buffer edge draws from it.

The bench's leads stay as they are. Moving half of each supply's units behind a
resistor raised the sampling bench's largest device voltage at tt from 1.985 V to
2.013 V, because the direct decap left for the fastest edges was halved. The cell
therefore keeps all its original units direct and adds damped ones: 14 units (25.5
pF) on VDDA behind 11.5 ohm and 24 units (43.7 pF) on VCCD behind 7 ohm, each a
res_generic_po resistor near the value that gives the lowest peak impedance. The
impedance of lead and cell, computed from their ideal elements, then peaks at 15 ohm
on VDDA and 11 ohm on VCCD, against 40 and 92 ohm before. With 12 damped VCCD units
the sampling bench at tt read 1.981 V (signoff sim of the sampling bench at tt).
VREF already sees 5 ohm in its source, which gives a Q near 1, and has no damped
units. The added units take about 0.035 mm2.
