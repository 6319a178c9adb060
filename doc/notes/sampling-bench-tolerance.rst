sampling: the third harmonic read low at the project's reltol
=============================================================

The sampling bench ran at the project's reltol of 1e-3. When the model's short form
of the same deck was checked against tighter tolerances, the held samples moved by up
to 0.13 mV between 1e-3 and 1e-4, and the third harmonic read -84.1 dBc at 1e-3
against -76.1 dBc at 1e-4 and -75.9 dBc at 1e-5 (tt, extracted array). The Newton
tolerance of 1 mV on a node near 1 V is of the order of the distortion products
being measured, so the figure at 1e-3 was an artefact of convergence.

Both the sampling bench and the model's sampler deck now set reltol 1e-4 for their
transient. At tt the sampling bench then gives hd3_dbc -75.68 (was -82.56),
hold_droop_lsb 0.0098 (was 0.0096) and device_v_max 2.0447 V (was 1.9763 V), from
``signoff sim signoff/rhinocal.toml sampling --corner tt`` on 2026-12-25, extracted
array and schematic switches. The third harmonic still meets its -68 dBc row. The
device-voltage row, which was met at tt, is now missed at every corner
(doc/notes/bootstrap_switch-terminal-overstress.rst). The crossing runs in
doc/corners.rst were made at 1e-3.
