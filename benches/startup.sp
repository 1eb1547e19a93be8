Start-up of the self-biased second stage in autozero, from an empty and from a full hold capacitor
.include spice/comparator.spice

.include benches/comparator_supplies.spice

* TWO COMPARATORS ON ONE BIAS GENERATOR
* One starts from an empty hold capacitor and held gate, the other from full ones; their
* tails only add gate load to the bias lines, as neighbouring columns do.
xempty col ramp sum_empty sum_empty out_empty az pd vtail vtailc vdd vss vssa comparator
xfull col ramp sum_full sum_full out_full az pd vtail vtailc vdd vss vssa comparator
* the logic's comparator inputs
ccomp_empty out_empty 0 5f
ccomp_full out_full 0 5f
.ic v(xempty.xsecond_held)=0 v(xempty.hold)=0
.ic v(xfull.xsecond_held)={vdd} v(xfull.hold)={vdd}

.control
tran 1n 4u
* Settled means within 2 mV of the level at 4 us, for the held gate and for the first stage's
* output, which the second stage's input device copies; the larger of the two errors counts.
meas tran empty_held_end find v(xempty.xsecond_held) at=4u
meas tran empty_first_end find v(xempty.first) at=4u
meas tran full_held_end find v(xfull.xsecond_held) at=4u
meas tran full_first_end find v(xfull.first) at=4u
let empty_held_error = abs(v(xempty.xsecond_held) - empty_held_end)
let empty_first_error = abs(v(xempty.first) - empty_first_end)
let empty_error = (empty_held_error + empty_first_error + abs(empty_held_error - empty_first_error))/2
let full_held_error = abs(v(xfull.xsecond_held) - full_held_end)
let full_first_error = abs(v(xfull.first) - full_first_end)
let full_error = (full_held_error + full_first_error + abs(full_held_error - full_first_error))/2
meas tran empty_settle when empty_error=2m cross=last
meas tran full_settle when full_error=2m cross=last
let empty_settle_ns = empty_settle*1e9
let full_settle_ns = full_settle*1e9
let settle_ns = (empty_settle_ns + full_settle_ns + abs(empty_settle_ns - full_settle_ns))/2
print empty_settle_ns full_settle_ns
print settle_ns
.endc
.end
