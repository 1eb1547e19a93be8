Analog power-down current entered from the end of a conversion
.include spice/comparator.spice
.include spice/column.spice
.param charge_fc=0 t_light=2.9u
.include benches/column_supplies.spice
.include benches/column_logic.spice

* SEQUENCE
* sleep is raised during the read, so the sequencer powers down as soon as the row is done
* and the comparator enters power-down with sum far above hold.
vrst_n rst_n 0 pwl(0 0 100n 0 100.5n {vdd})
vsleep sleep 0 pwl(0 0 4u 0 4.0005u {vdd})
vshutter shutter 0 pwl(0 0 2.3u 0 2.3005u {vdd} 2.34u {vdd} 2.3405u 0)
vstart start 0 pwl(0 0 3.2u 0 3.2005u {vdd} 3.24u {vdd} 3.2405u 0)

.save v(pd) i(vvdd) i(vvdd5)
.control
set wr_singlescale
set wr_vecnames
tran 0.5n 17u
wrdata powerdown.txt v(pd) i(vvdd) i(vvdd5)
.endc
.end
