readout_step: column-state settling of the readout amplifier after a 0.75 V step
.include readout_column.spice

* Vs - Vr = 0.9 V puts the output at 1.25 V, 0.75 V above the bus reset level
.param vr=0.5 vs=1.4 t_col=3.92u t_col_end=6.92u

.control
set num_threads=1
option reltol=1e-4
save v(out) v(col) v(avdd) vamp_supply#branch
tran 1n 7.0u
let half = v(avdd)[0]/2
meas tran t_col_on when v(col)=$&half rise=1
meas tran out_start find v(out) at=3.8u
let t_1us = t_col_on + 1u
let t_2us = t_col_on + 2u
let t_2p5us = t_col_on + 2.5u
let t_3us = t_col_on + 3u - 10n
meas tran out_1us find v(out) at=$&t_1us
meas tran out_2us find v(out) at=$&t_2us
meas tran out_2p5us find v(out) at=$&t_2p5us
meas tran out_final find v(out) at=$&t_3us
let step_v = out_final - out_start
let error_1us_mv = abs(out_1us - out_final)*1e3
let error_2us_mv = abs(out_2us - out_final)*1e3
let error_2p5us_mv = abs(out_2p5us - out_final)*1e3

* settling time to 0.5 mV of the value at 3 us
let out_error = abs(v(out) - out_final)*(time lt t_3us)
meas tran t_last when out_error=0.5m cross=last
let t_settle_us = (t_last - t_col_on)*1e6

* supply current of the amplifier in the bus reset before the column
meas tran amp_supply avg vamp_supply#branch from=2.8u to=3.8u
let amp_current_ua = amp_supply*1e6
print step_v error_1us_mv error_2us_mv error_2p5us_mv t_settle_us amp_current_ua
.endc
.end
