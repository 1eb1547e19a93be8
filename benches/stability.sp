Autozero loop of the comparator, broken at the first stage's feedback input by a Tian probe
.include spice/comparator.spice

.include benches/comparator_supplies.spice

* COMPARATOR WITH ITS LOOP OPEN AT fb
xcomparator col ramp sum fb out az pd vtail vtailc vdd vss vssa comparator
* the logic's comparator input
ccomp out 0 5f

* TIAN PROBE
* vprobe's positive side is the first stage's input (sum), its negative side the loop's
* return (fb); iprobe injects into the return side. Neither changes the operating point.
vprobe sum fb dc 0 ac 0
iprobe 0 fb dc 0 ac 0

.control
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 50 10 10g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 50 10 10g
* Middlebrook's combination of the voltage and current loop gains (Tian et al., 2001)
let tv = -ac1.v(fb)/ac1.v(sum)
let ti = -(1 + ac2.i(vprobe))/ac2.i(vprobe)
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = cph(loop)*180/pi
let dc_gain_db = loop_db[0]
print dc_gain_db
meas ac unity_hz when loop_db=0 fall=1
meas ac phase_at_unity find loop_deg at=unity_hz
let phase_margin_deg = 180 + phase_at_unity
let unity_mhz = unity_hz/1e6
print unity_mhz
print phase_margin_deg
.endc
.end
