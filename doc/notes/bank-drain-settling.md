# Bank drains in the stepped-code transient

The model bench compares the model's static frequency with a stepped-code transient that keeps the trim bench's timing, 10 ns a code with the reading taken from 4 ns after each edge. When a code turns bank units off, their drains leave 0 V and recharge towards VBSW through the 61 kOhm bias resistors, with a time constant near 21 ns (the model's taudrain at tt, extracted). The reading is taken while those drains sit well below VBSW, with more junction capacitance on the tank, so it reads low.

At tt (extracted) the model stands 0.17 % above the transistors at code 4, where three units turn off, 0.06 % at code 2, where one unit turns off, and within 0.1 % at the other codes. At ss_hot the same codes read 0.28 % and 0.10 %. The other codes scatter by under 0.2 % either way at the four locked corners. The error stays inside the model agreement row, so the transient keeps the trim bench's timing. Waiting three time constants at every code would more than double its run time. The trim bench's readings carry the same offset at those codes.
