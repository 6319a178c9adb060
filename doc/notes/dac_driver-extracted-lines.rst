dac_driver: output pfet too slow for the extracted element lines
================================================================

With the extracted array in the converter, ``benches/settle.sp`` (``signoff sim``
through a configuration that includes signoff/rhinocal.toml) left 1.18 LSB at the
strobe after the 8-element move at ss, -20 C, 1.62 V, against 0.0007 LSB with
the schematic array and its estimated wire loads. An extracted thermometer line
carries 0.8 to 1.2 pF besides its 31 units, most of it to the neighbouring lines
and the shield, where 36 fF had been estimated. The top plate pulled down by the
1 um nfets settled within about 6 ns. The one pulled up by the 3 um output pfets,
which have only 1.2 V of gate drive, settled with a time constant of about 5 ns and
was still 1.3 LSB short 26 ns after the lines moved.

The width of the output pfet was swept with the lines moving 15 ns before the
strobe, the settling time that the bit cycle allows at ss and cold. The residue was
0.40 LSB at 6 um, 0.083 LSB at 7 um, 0.020 LSB at 8 um and 0.0045 LSB at 9 um
(ngspice runs of the settle deck as signoff wrote it for ss, with the width and
the move time edited). The output pfet is now 8 um.

In ``driver_settle.sp`` at ss, -20 C, 1.62 V, the 8 um pfet settles the rising and
falling moves in 3.3 and 3.0 ns (8.4 and 6.6 ns at 3 um). The VREF dip grows from
3.0 to 5.3 mV, the supply energy of the 8-element move from 1.44 to 1.51 pJ up and
from 1.79 to 1.85 pJ down, and the charge through both output devices at once from
0.11 to 0.24 fC. ``leakage.sp`` at ff, 85 C, 1.98 V gives 2.26 nA for 76 drivers
with IN high and 1.48 nA with IN low (1.39 nA at 3 um).

With the 8 um pfet and the extracted array, the settle bench leaves 0.0006, 0.0003
and 0.0003 LSB at tt, ss and ff, and 0.021 LSB at ss with the lines moving 15 ns
before the strobe (``--at t_logic=16.25n``).
