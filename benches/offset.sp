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

.save v(col) v(ramp) v(out) v(az) v(sel) v(ramp_run)
.control
set wr_singlescale
set wr_vecnames
tran 0.5n 8.2u
wrdata offset.txt v(col) v(ramp) v(out) v(az) v(sel) v(ramp_run)
.endc
.end
