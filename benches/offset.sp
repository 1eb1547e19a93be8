Column offset after dual CDS at zero signal
.include spice/comparator.spice
.include spice/column.spice
.param charge_fc=0 t_light=2.9u
.include benches/column_supplies.spice
.include benches/column_logic.spice

* SEQUENCE
* A shutter clears the photodiode, no light falls, and one row is read up to its signal trip.
vrst_n rst_n 0 pwl(0 0 100n 0 100.5n {vdd})
vsleep sleep 0 0
vshutter shutter 0 pwl(0 0 2.3u 0 2.3005u {vdd} 2.34u {vdd} 2.3405u 0)
vstart start 0 pwl(0 0 3.2u 0 3.2005u {vdd} 3.24u {vdd} 3.2405u 0)

* COUPLING RATIO PROBES
* During the wake, sum and hold float on their capacitors with the comparator biased. A 50 MHz
* current drives the ramp from 1.45 to 1.75 us and then the column line from 1.8 to 2.1 us,
* about 20 mV on either, and neither carries current outside its window. A .ac run would be
* simpler, but the logic's co-simulation can't be started a second time in one ngspice run.
.param probe_frequency=50meg
bramp_probe 0 ramp i = 20u*sin({2*pi*probe_frequency}*(time - 1.45u))*u(time - 1.45u)*u(1.75u - time)
bcolumn_probe 0 col i = 10u*sin({2*pi*probe_frequency}*(time - 1.8u))*u(time - 1.8u)*u(2.1u - time)

.save v(col) v(ramp) v(out) v(az) v(sel) v(ramp_run) v(xcolumn.sum) v(xcolumn.xcomparator.hold)
.control
set wr_singlescale
set wr_vecnames
tran 0.5n 8.2u
wrdata offset.txt v(col) v(ramp) v(out) v(az) v(sel) v(ramp_run) v(xcolumn.sum) v(xcolumn.xcomparator.hold)
.endc
.end
