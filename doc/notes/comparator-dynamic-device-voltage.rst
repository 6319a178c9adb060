comparator: device voltages of the dynamic preamplifier and latch
=================================================================

The first schematic of the dynamic comparator passed its own transient bench, but
``signoff sim signoff/rhinocal.toml settle --corner tt`` read 2.052 V across MLP,
from gate to drain, over the 1.98 V row, against 1.942 V for the former design.
Three nodes left the rails.

- latch_p and latch_n fell 0.23 V below VSSA at each strobe. They were held at VSSA
  by two reset nfets on clk_n while CLK was low, and floated once those turned off,
  so the falling clk_n pulled them down through the nfets' gate overlap.
- latch_tail rose to 2.02 V at each reset. ML0 turns off as CLK falls, while the
  preamplifier outputs are still rising and the pfet pair is still inverted, and the
  pair's channel charge went into the floating tail.
- The preamplifier outputs rose up to 0.19 V above VDDA at each strobe, in the
  sampling bench at tt (1.986 V from drain to body of MINP). As the mirror pulls the
  tail down, the pair turns on, and the channel it forms takes its charge partly from
  the precharged drains. The rise is largest for the inputs near the top of their
  range.

A slower clock inverter (MCP 0.42/0.5 and 0.42/2 um), meant to keep ML0 on until the
outputs had risen, made it worse: 1.987 V and then 2.158 V, because clk_n itself was
kicked above VDDA while it rose slowly.

The reset nfets on latch_p and latch_n were removed, so those nodes now discharge
through MXP1 and MXP2 to set and reset and rest near 0.55 V. CLT, a 4 by 4 um MIM
capacitor, holds the latch tail, and CAP and CAN, 2 by 2 um each, add 8 fF to each
preamplifier output. The settle bench then read 1.928 V at tt and 1.762 V at ss, and
the sampling bench 1.935 V at tt, none of them set by the comparator. CAP and CAN
raised the supply current at 16 MHz strobes from 2.64 to 2.92 uA at tt. The resolve
time at ss was 6.1 ns before these changes and is 7.7 ns after them.

CAP and CAN were removed later: the drawn lines give each preamplifier output about
12 fF to the supplies and the tail, which holds the kick of the pair in the extracted
cell (doc/notes/comparator-power-extracted.rst).
