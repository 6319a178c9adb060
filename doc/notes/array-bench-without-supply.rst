array: a plain deck of the array bench is refused
=================================================

The first array bench was a plain deck with a post script. The spec check refused
it at every corner because the deck never used {vdd}, which the corners set, and
asked for a reason in the row. The locked row array_dnl has none, and the array
holds no supply or bias-dependent device (the kit's cap_mim_m3_1 is a linear
capacitor), so there was nothing true to feed from {vdd}.

The bench is now a command with cell cdac. ``benches/array.sp`` includes
``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, which ngspice expands from the
environment, and writes its table to ``$SIGNOFF_DIR``. The command then runs
``rhinocal/array_levels.py``, because a command bench takes no post script.
