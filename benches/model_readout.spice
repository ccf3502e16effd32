model_readout: the column samples, the column switch and the readout amplifier, four steps and a long hold
.include $ROOT/benches/readout_column.spice
.param vs=0.6 t_col_end=6.42u

.control
set num_threads=1
option reltol=1e-4
save v(avdd) v(out) v(col) v(shr_bot) v(shs_bot) v(ctia) v(cs_t) v(cs_b) v(cr_a) v(cr_b)

* reads of one 2.5 us column slot, 0.1, 0.35 and 0.6 V over the reset level for
* the line and 1.05 V for the top of the output's swing
tran 1n 6.5u
let half = v(avdd)[0]/2
meas tran t_vr_0 when v(shr_bot)=$&half fall=1
meas tran t_vs_0 when v(shs_bot)=$&half fall=2
let t_vr_0 = t_vr_0 - 5n
let t_vs_0 = t_vs_0 - 5n
meas tran vr_0 find v(ctia) at=$&t_vr_0
meas tran vs_0 find v(ctia) at=$&t_vs_0
meas tran out_0 find v(out) when v(col)=$&half fall=1
print vr_0 vs_0 out_0

alterparam vs=0.85
reset
tran 1n 6.5u
let half = v(avdd)[0]/2
meas tran t_vr_1 when v(shr_bot)=$&half fall=1
meas tran t_vs_1 when v(shs_bot)=$&half fall=2
let t_vr_1 = t_vr_1 - 5n
let t_vs_1 = t_vs_1 - 5n
meas tran vr_1 find v(ctia) at=$&t_vr_1
meas tran vs_1 find v(ctia) at=$&t_vs_1
meas tran out_1 find v(out) when v(col)=$&half fall=1
print vr_1 vs_1 out_1

alterparam vs=1.1
reset
tran 1n 6.5u
let half = v(avdd)[0]/2
meas tran t_vr_2 when v(shr_bot)=$&half fall=1
meas tran t_vs_2 when v(shs_bot)=$&half fall=2
let t_vr_2 = t_vr_2 - 5n
let t_vs_2 = t_vs_2 - 5n
meas tran vr_2 find v(ctia) at=$&t_vr_2
meas tran vs_2 find v(ctia) at=$&t_vs_2
meas tran out_2 find v(out) when v(col)=$&half fall=1
meas tran col_on when v(col)=$&half rise=1
meas tran col_off when v(col)=$&half fall=1
let t_before = col_on - 5n
meas tran bus_reset find v(out) at=$&t_before
print vr_2 vs_2 out_2 col_on col_off bus_reset
linearize v(out)
wrdata readout_step.txt v(out)

alterparam vs=1.55
reset
tran 1n 6.5u
let half = v(avdd)[0]/2
meas tran t_vr_3 when v(shr_bot)=$&half fall=1
meas tran t_vs_3 when v(shs_bot)=$&half fall=2
let t_vr_3 = t_vr_3 - 5n
let t_vs_3 = t_vs_3 - 5n
meas tran vr_3 find v(ctia) at=$&t_vr_3
meas tran vs_3 find v(ctia) at=$&t_vs_3
meas tran out_3 find v(out) when v(col)=$&half fall=1
print vr_3 vs_3 out_3

* the samples held for 30 us with the column off, full scale stored
alterparam vs=1.2
alterparam t_col=40u
alterparam t_col_end=41u
alterparam t_bus_off=45u
reset
tran 10n 35u
let stored = v(cs_t) - v(cs_b) - v(cr_a) + v(cr_b)
meas tran stored_5 find stored at=5u
meas tran stored_35 find stored at=35u
let droop_v_per_us = (stored_35 - stored_5)/30
print droop_v_per_us
.endc
.end
