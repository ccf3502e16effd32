startup: AVDD ramps from 0, then a dark and a full-scale read, and both again in steady state
.include channel_read.spice

* AVDD ramps from 0 in 10 us with the logic in reset and no initial condition
* on any node. The bias lines take about 12 us after the ramp to settle (the
* wake-up time), so the logic is released 15 us after it, runs its global
* reset with all 128 row lines on row_rail, and reads frames of two rows (dark,
* full scale). The second frame is the steady-state reference for the step.
.param supply_start=0 t_ramp=10u t_logic=25u
.param q0=0 q1=70f q_rest=0 t_on=30u t_off=30.9u t_frame=13u
.model seq_logic d_cosim simulation="ivlng" delay=10p
+ sim_args=["$ROOT/build/sequencer/readout_sequencer_cosim.vvp" "+write0=1:2:0"]

.control
save v(out) v(col) v(avdd_clean)
tran 2n 54.4u
let half = vecmax(v(avdd_clean))/2
meas tran dark_0 find v(out) when v(col)=$&half fall=1
meas tran full_1 find v(out) when v(col)=$&half fall=2
meas tran dark_2 find v(out) when v(col)=$&half fall=3
meas tran full_3 find v(out) when v(col)=$&half fall=4
let startup_dark_mv = (dark_0 - (2*0.5 - 0.65))*1e3
let startup_step_mv = ((full_1 - dark_0) - (full_3 - dark_2))*1e3
print startup_dark_mv startup_step_mv
.endc
.end
