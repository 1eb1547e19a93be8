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

Code cleared before it was read in back-to-back rows
----------------------------------------------------

With start held high, the next row's reset step clears the counter two cycles after the signal
count ends. The wake run's first row converted a 400 mV step correctly (the trips were 400.5 codes
apart) but its code read 0, because d was the counter itself. The column logic now copies the
count into an output register on the first edge after ready rises and holds it until the next
row ends, so a row's code is read out while the next row converts.

Noise run stopped on a row-driver pull-down
-------------------------------------------

The first noise run failed on a negative term from the row driver's reset-gate pull-down, a
fully-on nfet_g5v0d10v5. The post script knew only the pixel's select device. In a count the
transfer-gate and select-gate pull-downs are fully on as well; their terms are now replaced by
4kT times their measured on-resistance, taken at the column. The reset-gate pull-down is on only
because the .noise operating point holds the floating diffusion in reset, so, like the reset
device, it counts as sampled and removed by CDS.
