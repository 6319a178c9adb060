comparator: systematic offset of the first layout
=================================================

The first extracted layout had an offset of 1.19 mV without mismatch, where the
schematic has 0.03 mV (``signoff sim signoff/comparator.toml comparator_offset
--corner tt --samples 0``, with and without ``--schematic``, 2026-12-25). Runs of the
same deck with parts of the extracted capacitance removed gave 0.35 mV without the
capacitors on amp_p and amp_n, and 0.83 mV without those on set and reset, so both
the preamplifier outputs and the latch outputs were loaded unequally.

The input pair was drawn in the order A B B A A B B A, every drain collected on one
met3 line for each output. The two lines ran at different heights over the row, and
the A drains at both ends faced the shorted dummies while every B drain faced a tail
strip. amp_n had 3.2 fF to VSSA and 4.6 fF to tail, amp_p 1.1 fF and 6.6 fF. The pair
is now drawn in the order A B B A B A A B with the drains facing outwards, which maps
each half onto the other with A and B exchanged, as the latch halves map. Each output
line runs high on its own side and low on the other, and the two cross at the axis
through met2 and met4. The offset fell to 0.39 mV.

The lines that carry each latch output to the opposite cross-coupled gates ran at
two heights in the channel, set next to the clk_n line and reset next to the CLK
line. A rising strobe lifts reset through 0.84 fF and the falling clk_n pulls set
down through 0.84 fF, and both favour reset. The clk_n line now runs under the nfet
row, away from the channel, which gave 0.24 mV. The cross lines now run low on their
own side and high on the other, crossing at the axis through met4 and met1, so that
both see CLK alike. The offset without mismatch was then 0.009 mV. With MR3 and MR4
removed and the MIM capacitors on amp_p, amp_n and latch_tail added, it is -0.046 mV
on the layout and 0.034 mV on the schematic.
