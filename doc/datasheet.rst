Column ADC channel: datasheet
=============================

The channel converts one pixel column of an automotive camera sensor to a 10-bit code. It is a
hard macro on SKY130 that contains the row driver, a 4T pixel, a 4 uA cascoded column sink, a
cascode bias generator with power-down, an AC-coupled two-stage comparator with autozero, and
the logic: a double-data-rate up/down counter and the row sequencer. The ramp is shared by all
columns and comes from outside.

A row is converted by dual correlated double sampling. The pixel's reset level is stored on the
coupling capacitors during autozero (analog CDS), the counter counts down while the ramp rises
to the reset trip and up while it rises to the signal trip, and the difference is the code
(digital CDS). The comparator therefore trips at its autozero level in both counts, so its
offset and delay cancel. One code is 1 mV of column-line step on a 1 V full scale.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 10 22 52

   * - Pin
     - Direction
     - Domain
     - Function
   * - clk
     - in
     - vdd logic
     - 50 MHz clock. The counter advances on both edges.
   * - rst_n
     - in
     - vdd logic
     - Asynchronous reset, low active. The sequencer starts asleep.
   * - start
     - in
     - vdd logic
     - Starts a row read when the sequencer is idle.
   * - shutter
     - in
     - vdd logic
     - Clears the photodiode (rst and tx together) when idle. It has priority over start.
   * - sleep
     - in
     - vdd logic
     - Powers the analog blocks down. It is taken only between rows, so a read always finishes.
   * - ramp
     - in
     - analog, vdd
     - Shared ramp, 1 mV for each clock edge (0.1 V/us), through the ramp generator's 1 kohm.
   * - ramp_arm, ramp_run
     - out
     - vdd logic
     - Controls of the shared ramp generator: step 64 codes down, then rise.
   * - ibias
     - in
     - analog
     - 1 uA reference current into the bias generator.
   * - d[9:0]
     - out
     - vdd logic
     - Code of the last row, copied when ready rises and held until the next row ends.
   * - ready
     - out
     - vdd logic
     - High while the sequencer is idle.
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
     - Comparator, bias generator, row driver's low side and logic.
   * - vssa
     - supply
     - 0 V
     - First stage's ground, kept apart from the logic's return.
   * - vdd5
     - supply
     - 4.5 to 5.5 V
     - Pixel, column sink, row driver's level shifters and the bias generator's sink branch
       (g5v0d10v5 devices).

Temperature range is -40 to 125 C.

Row timing
----------

Every step is counted in 20 ns clock cycles by the sequencer. The controls change on the rising
edge that enters a step.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Step
     - Cycles
     - What happens
   * - wake
     - 100
     - After sleep falls, pd is released and the bias lines settle (2.0 us) before idle.
   * - shutter
     - 25
     - rst high for the whole step and tx for its first 20 cycles clear the photodiode.
       Light is collected from the end of this step to the hold step of the read.
   * - reset
     - 25
     - sel, rst and az high. The floating diffusion is reset to vdd5 and the counter cleared.
   * - autozero
     - 25
     - sel and az high. The comparator's two inputs store the column's reset level.
   * - arm
     - 10
     - The ramp steps 64 codes down, so the comparator starts on the right side of its trip.
   * - reset count
     - 64
     - The ramp rises 128 codes and the counter counts down until the reset trip.
   * - hold
     - 50
     - The ramp returns to its armed level. tx is high from cycle 5 for 25 cycles and moves the
       photodiode's charge onto the floating diffusion.
   * - signal count
     - 576
     - The ramp rises 1152 codes and the counter counts up until the signal trip.
   * - done
     - 1
     - The code is copied to d as ready rises.

A read takes 751 cycles (15.0 us). The transistor benches stop the signal count at 288 cycles
(576 codes) to keep the runs short. A full-scale read with the whole count is a separate run
(`Dark signal, lag and full scale`_).

Results
-------

RESULTS_TABLE

Area
----

AREA_TABLE

Power
-----

POWER_TABLE

Noise
-----

NOISE_TABLE

.. image:: datasheet_noise.png

Dark signal, lag and full scale
-------------------------------

DARK_TEXT

Transfer and linearity
----------------------

MODEL_TEXT

.. image:: datasheet_transfer.png

One conversion
--------------

.. image:: datasheet_conversion.png

The column line, the ramp, and the comparator's output with az, from the conversion bench at tt
(400 mV step, comparator extracted). The dotted lines mark the reset and the signal trips.

Layout and schematics
---------------------

.. image:: comparator.png

The comparator as drawn in Magic (``layout/comparator.tcl``), with its capacitor array of 50 fF
units, the first stage's NMOS in a deep n-well, and dummies around both.

.. image:: first_stage.png

.. image:: second_stage.png

The first stage (differential pair with a cascoded 3 uA tail, its autozero T-switches and the
replica that sets their middle nodes) and the self-biased second stage (held load gate behind a
T-switch, with its own replica), from ``xschem/``.

The plots are made by ``make datasheet`` from the folder of a whole ``signoff run``
(``doc/plots.py`` and the Makefile's schematic rule); the PNGs are generated files.
