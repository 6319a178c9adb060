cm_switch: transmission gates too weak at mid-rail, then too leaky near the rail
================================================================================

The first cm_switch used transmission gates of standard-threshold devices.
At ss, -20 C and 1.62 V, with both terminals at 0.9 V, a 1 um nfet_01v8 measured
3 Mohm and a 1 um pfet_01v8 (well on VDDA) 0.5 Mohm, so in ``cm_switch.sp`` the
differential fell only from 69.5 mV to 63.3 mV in the 62 ns allowed.

Low-threshold devices (pfet_01v8_lvt of 10 and 20 um at 0.35 um, nfet_01v8_lvt
beside them) tied the plates in 35 ns at ss, -20 C, 1.62 V. The same bench at
ff, 85 C and 1.62 V then moved a plate held at 1.5 V by 14 mV in 1 us, against a
limit of 0.06 mV. With VDDA at 1.62 V the gate of an open pfet sits only 0.12 V
above a plate at 1.5 V, which no threshold choice can turn both on at 0.9 V and
off there.

The switches are now nfet_01v8 devices whose common gate is bootstrapped from
VCM, as in bootstrap_switch. Their gate drive is about VDDA in either case, and
an open switch has its gate at VSSA with every terminal at 0.3 V or more. The
tie takes 18.6 ns at ss, -20 C, 1.62 V, and a held plate moves by less than
1 uV in 1 us at ff, 85 C, 1.62 V.
