controller: binary trial left over from the previous code
=========================================================

In the first ramp through the behavioural array of tb/tb_sar_controller.sv,
every input from 31 to 62 units came out as code 31, and the other segments
failed the same way. The binary register still held the previous result during
the thermometer search, so the old B16 to B1 stayed in the trial, the decisions
compared the input against P(k) plus the old binary value, and T_k was dropped.

The binary register keeps the last code only until DOUT is registered, and the
first thermometer decision (falling edge of cycle 6) now clears it. The same ramp
then gave every code within one of the ideal quantiser.
