Input-referred noise of the column at its trip point (.noise estimate)
.include spice/comparator.spice
.include spice/column.spice
.param charge_fc=10 t_light=0.6u
.include benches/column_supplies.spice
.options sparse

* CONTROLS
* During a count the comparator's sum, hold and held gate float on their capacitors. In a DC
* operating point nothing holds them there, so the bench first runs the autozero from power-up,
* reads the three levels, and then holds each node at its level through 1e9 H for the .noise
* run. The fixture is open in the transient and above 10 Hz, where CDS weights the noise by
* less than 1e-7, and it makes no noise of its own. The column then sits as in a count:
* selected, autozero open, the floating diffusion held at its reset level. The transient that
* follows clears the photodiode, lights it with charge_fc and transfers the charge, which gives
* the photodiode capacitance and the pixel gain for the kT/C terms.
vpd pd_source 0 0
vaz az_source 0 {vdd}
vrst rst_source 0 pwl(0 {vdd} 0.5u {vdd} 0.5005u 0)
vtx tx_source 0 pwl(0 0 0.1u 0 0.1005u {vdd} 0.4u {vdd} 0.4005u 0 1.0u 0 1.0005u {vdd} 1.5u {vdd} 1.5005u 0)
vsel sel_source 0 {vdd}
rpd pd_source pd 1k
raz az_source az 1k
rrst rst_source rst 1k
rtx tx_source tx 1k
rsel sel_source sel 1k
ccomp comp 0 5f

* OPERATING-POINT FIXTURE
vfix_sum fix_sum 0 0
lfix_sum fix_sum xcolumn.sum 1e9
vfix_hold fix_hold 0 0
lfix_hold fix_hold xcolumn.xcomparator.hold 1e9
vfix_held fix_held 0 0
lfix_held fix_held xcolumn.xcomparator.xsecond_held 1e9

* RAMP AT ITS IDLE LEVEL
vramp_source ramp_source 0 dc 0.3 ac 1
rramp ramp_source ramp 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 2u uic
meas tran pd_dark find v(photodiode) at=0.55u
meas tran pd_lit find v(photodiode) at=0.95u
meas tran col_dark find v(col) at=0.95u
meas tran col_signal find v(col) at=1.95u
let light_charge = 10e-15
print light_charge pd_dark pd_lit col_dark col_signal > pixel_levels.txt
meas tran sum_level find v(xcolumn.sum) at=2u
meas tran hold_level find v(xcolumn.xcomparator.hold) at=2u
meas tran held_level find v(xcolumn.xcomparator.xsecond_held) at=2u
alter vfix_sum dc=sum_level
alter vfix_hold dc=hold_level
alter vfix_held dc=held_level
alter vaz dc=0
noise v(xcolumn.xcomparator.first) vramp_source dec 50 100 10g 1
setplot noise1
wrdata noise_density.txt all
op
let ron_select = 1/@m.xcolumn.xpixel.xmselect.msky130_fd_pr__pfet_g5v0d10v5[gds]
let ron_transfer_pulldown = 1/@m.xcolumn.xrow.xmtransfer_down.msky130_fd_pr__nfet_g5v0d10v5[gds]
let ron_select_pulldown = 1/@m.xcolumn.xrow.xmselect_down.msky130_fd_pr__nfet_g5v0d10v5[gds]
print ron_select ron_transfer_pulldown ron_select_pulldown > pixel_ron.txt
.endc
.end
