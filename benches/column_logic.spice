* CLOCK
vclock clock_source 0 pulse(0 {vdd} 0 0.5n 0.5n 9.5n 20n)
rclock clock_source clock 100
cclock clock 0 20f

* LOGIC
* Bridges switch at half the supply with 0.2 ns edges; their outputs reach the column's
* control buffers through 1 kohm, about a standard cell's drive.
ato_logic [clock comp rst_n start sleep shutter]
+ [d_clock d_comp d_rst_n d_start d_sleep d_shutter] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n
alogic [d_clock d_comp d_rst_n d_start d_sleep d_shutter]
+ [d_pd d_az d_rst d_tx d_sel d_ramp_arm d_ramp_run d_ready
+ d_d9 d_d8 d_d7 d_d6 d_d5 d_d4 d_d3 d_d2 d_d1 d_d0] column_logic
.model column_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/column_logic_bench.vvp"]
afrom_logic [d_pd d_az d_rst d_tx d_sel d_ramp_arm d_ramp_run d_ready
+ d_d9 d_d8 d_d7 d_d6 d_d5 d_d4 d_d3 d_d2 d_d1 d_d0]
+ [pd_logic az_logic rst_logic tx_logic sel_logic ramp_arm ramp_run ready
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] from_logic
.model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n
rpd pd_logic pd 1k
raz az_logic az 1k
rrst rst_logic rst 1k
rtx tx_logic tx 1k
rsel sel_logic sel 1k
ccomp comp 0 5f

* RAMP GENERATOR
* 1 uA into 10 pF gives 0.1 V/us, one code a clock edge. Out of a run the integrator
* resets in about 10 ns; the armed level sits 64 codes below the 0.3 V idle level.
cramp_integrator ramp_rise 0 10p
bramp_charge 0 ramp_rise i = 1u*v(ramp_run)/{vdd} - 1m*v(ramp_rise)*(1 - v(ramp_run)/{vdd})
bramp ramp_source 0 v = 0.3 - 0.064*v(ramp_arm)/{vdd} + v(ramp_rise)
rramp ramp_source ramp 1k

