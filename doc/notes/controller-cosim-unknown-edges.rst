controller: clock edges through x in d_cosim
============================================

With an adc_bridge of in_low = 0.7 V and in_high = 1.1 V, a toggle flip-flop in
Icarus changed state once at the first clock edge and then never again. The
bridge reports a level between its two thresholds as unknown, so every clock edge
reached the Verilog as 0, x, 1 or 1, x, 0. A transition into or out of x counts as
an edge, so each rising clock edge clocked the flip-flop twice, and the
controller's falling-edge flip-flops would be clocked twice in the same way.

The bridges into d_cosim now have a single threshold (in_low = in_high = vccd/2),
and the same toggle flip-flop changed state on every rising edge.
