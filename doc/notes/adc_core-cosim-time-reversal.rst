adc_core: d_cosim reported time reversal
=========================================

The first runs of the whole converter gave about 50 lines of
``Error: time reversal in Icarus Shim VPI`` a microsecond, each less than 47 ps
back. The analog-to-digital bridges had 50 ps delays, so an input event was
posted ahead of the analog time. Icarus was advanced to that event, and when
ngspice then rejected the step and retried it at an earlier time, the shim could
not follow.

The bridge delays are now 1 ps, below the 1 ps tick of the controller's
timescale, so a retried step never lies a whole tick behind Icarus. A 2 us run of
the converter then gave no such line. The controller samples COMP_OUT half a
clock cycle after the comparator has resolved, so the shorter delay changes no
decision.
