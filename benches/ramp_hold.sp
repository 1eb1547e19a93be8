Move of hold while the ramp rises 400 mV with autozero open, against a run with a flat ramp
.include spice/comparator.spice

* SUPPLIES, REFERENCE AND BIAS GENERATOR
.include benches/comparator_bias.spice

* CONTROLS
vaz az_source 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
raz az_source az 1k
vpd pd_source 0 0
rpd pd_source pd 1k

* COLUMN LINE, RAMPS AND THE FIXTURE THAT HOLDS SUM STILL
* Both comparators see the same column line. It falls 1 V after the release, which takes sum
* about 450 mV below hold, so the first stage stays far from its trip and no kickback reaches
* hold. One ramp rises 400 mV at 0.1 V/us, the other stays flat; the difference of hold's two
* moves removes leakage and the column step's tail. sum couples onto hold through the pair
* and the wiring, a move that the two counts of a conversion share and cancel, so a kit
* capacitor of Cramp's size from an inverted ramp holds sum still in both runs and leaves the
* ramp's own stray onto hold.
vcol col_source 0 pwl(0 3.5 2.5u 3.5 2.51u 2.5)
rcol col_source col 10k
ccolumn_line col 0 1.5p
vramp_rise rise_source 0 pwl(0 0.3 3u 0.3 7u 0.7)
rramp_rise rise_source ramp_rise 1k
vramp_flat flat_source 0 0.3
rramp_flat flat_source ramp_flat 1k
vstill_rise still_rise_source 0 pwl(0 0.7 3u 0.7 7u 0.3)
rstill_rise still_rise_source still_rise 1k
xstill_rise_a sum_rise still_rise sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
xstill_rise_b sum_rise still_rise sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
vstill_flat still_flat_source 0 0.7
rstill_flat still_flat_source still_flat 1k
xstill_flat_a sum_flat still_flat sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
xstill_flat_b sum_flat still_flat sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1

* COMPARATORS, fb joined to sum as at the column level
xrise col ramp_rise sum_rise sum_rise out_rise az pd vtail vtailc vdd vss vssa comparator
xflat col ramp_flat sum_flat sum_flat out_flat az pd vtail vtailc vdd vss vssa comparator
ccomp_rise out_rise 0 5f
ccomp_flat out_flat 0 5f

.control
tran 2n 7.1u
meas tran rise_start find v(xrise.hold) at=3u
meas tran rise_end find v(xrise.hold) at=7u
meas tran flat_start find v(xflat.hold) at=3u
meas tran flat_end find v(xflat.hold) at=7u
meas tran sum_start find v(sum_rise) at=3u
meas tran sum_end find v(sum_rise) at=7u
meas tran hold_level find v(xrise.hold) at=7u
let sum_margin_mv = (hold_level - sum_end)*1000
let sum_move_mv = (sum_end - sum_start)*1000
print sum_move_mv sum_margin_mv
let ramp_hold_mv = abs((rise_end - rise_start) - (flat_end - flat_start))*1000
print ramp_hold_mv
.endc
.end
