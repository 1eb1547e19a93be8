Middle strip of the extracted tile: its analog code with both neighbours' column lines stepping 900 mV between the trips, against none
.include spice/column_tile.spice
.include benches/comparator_bias.spice
.param neighbour_step=0.9

* ROW TIMING
* As the sequencer runs it at 50 MHz: autozero released at 3 us, the ramp armed one cycle
* later, a 64-cycle reset count, a 50-cycle hold and the signal count. The control block
* below repeats these times as numbers.
.param t_release=3u
.param t_reset_count={t_release + 200n}
.param t_hold={t_reset_count + 1.28u}
.param t_step={t_hold + 100n}
.param t_signal_count={t_hold + 1u}
.param t_stop={t_signal_count + 5.2u}

* CONTROLS
vaz az_source 0 pwl(0 {vdd} {t_release} {vdd} {t_release + 1n} 0)
raz az_source az 1k
vpd pd_source 0 0
rpd pd_source pd 1k

* BENCH RAMP
* 1 uA into 10 pF, 1 mV a clock edge, reset in about 10 ns out of a count; armed 64 codes
* below its 0.3 V idle level. Its 1 kohm output drives the three strips' band.
varm ramp_arm 0 pwl(0 0 {t_release + 20n} 0 {t_release + 20.5n} {vdd})
vrun ramp_run 0 pwl(0 0 {t_reset_count} 0 {t_reset_count + 0.5n} {vdd} {t_hold} {vdd}
+ {t_hold + 0.5n} 0 {t_signal_count} 0 {t_signal_count + 0.5n} {vdd})
cramp_integrator ramp_rise 0 10p
bramp_charge 0 ramp_rise i = 1u*v(ramp_run)/{vdd} - 1m*v(ramp_rise)*(1 - v(ramp_run)/{vdd})
bramp ramp_source 0 v = 0.3 - 0.064*v(ramp_arm)/{vdd} + v(ramp_rise)
rramp ramp_source ramp 1k

* COLUMN LINES
* Each line hangs on a selected pixel's follower, about 10 kohm, and steps down in the hold
* with a 200 ns edge: the middle strip by 400 mV, both neighbours by neighbour_step.
vcol0 col_source0 0 pwl(0 3.5 {t_step} 3.5 {t_step + 200n} {3.5 - neighbour_step})
vcol1 col_source1 0 pwl(0 3.5 {t_step} 3.5 {t_step + 200n} 3.1)
vcol2 col_source2 0 pwl(0 3.5 {t_step} 3.5 {t_step + 200n} {3.5 - neighbour_step})
rcol0 col_source0 col0 10k
rcol1 col_source1 col1 10k
rcol2 col_source2 col2 10k
ccol0 col0 0 1.5p
ccol1 col1 0 1.5p
ccol2 col2 0 1.5p
cout0 out0 0 5f
cout1 out1 0 5f
cout2 out2 0 5f

xtile col0 col1 col2 out0 out1 out2 ramp az pd vtail vtailc vbias vcasc vdd vss vssa column_tile

.control
save v(ramp) v(out1) v(vdd) v(col0) v(col1) v(col2)
tran 1n 10.68u
let out_above_half = v(out1) - v(vdd)/2
meas tran armed find v(ramp) at=3.2u
meas tran reset_trip when out_above_half=0 fall=1 td=3.2u
meas tran reset_level find v(ramp) at=reset_trip
meas tran signal_start find v(ramp) at=5.48u
meas tran signal_trip when out_above_half=0 fall=1 td=5.48u
meas tran signal_level find v(ramp) at=signal_trip
let stepped_code = 1000*((signal_level - signal_start) - (reset_level - armed))

alterparam neighbour_step=0
reset
tran 1n 10.68u
let out_above_half = v(out1) - v(vdd)/2
meas tran armed find v(ramp) at=3.2u
meas tran reset_trip when out_above_half=0 fall=1 td=3.2u
meas tran reset_level find v(ramp) at=reset_trip
meas tran signal_start find v(ramp) at=5.48u
meas tran signal_trip when out_above_half=0 fall=1 td=5.48u
meas tran signal_level find v(ramp) at=signal_trip
let still_code = 1000*((signal_level - signal_start) - (reset_level - armed))

let stepped_code_lsb = tran1.stepped_code
let still_code_lsb = still_code
let crosstalk_signed_lsb = stepped_code_lsb - still_code_lsb
let crosstalk_lsb = abs(crosstalk_signed_lsb)
print stepped_code_lsb still_code_lsb crosstalk_signed_lsb crosstalk_lsb
.endc
.end
