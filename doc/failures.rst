Design failures
===============

Each entry is a failure met while designing the column, with its cause and the fix.

Counter window one cycle long
-----------------------------

The first counter registered en on the rising edge and comp apart from it, so its count window
ran one cycle past en. The comparator returns high as soon as the ramp stops at the start of the
hold step, and that return was counted, so d read one or two codes high. en is now folded into
every comp sample, and the window lines up with ramp_run.

Parity lost with a free-running clock
-------------------------------------

Starting the up count on a rising or a falling edge by the held LSB, as read from Um et al.
(Fig. 7), still lost a code on every even reset count, because our clock runs freely and the
window opens with the ramp. The counter now applies every sample of a count one edge later when
the held parity does not suit the next edge, so no sample is dropped.
