readout_offset: input offset of the readout amplifier in the column state, dark column
.include readout_column.spice
* col is held 3 us, past any slot length, so the figure is the settled offset
.param vr=0.5 vs=0.5 t_col=3.92u t_col_end=6.92u

.control
set num_threads=1
option reltol=1e-4
save v(out) v(col) v(avdd) v(bus_in) v(vref) v(v0) v(cs_t) v(cs_b) v(cr_a) v(cr_b)
tran 1n 7.0u
let half = v(avdd)[0]/2
meas tran t_col_on when v(col)=$&half rise=1
meas tran t_col_off when v(col)=$&half fall=1
let t_before = t_col_on - 10n
let t_end = t_col_off - 5n

* the column's stored levels, and the ideal output they give
let signal_level = v(cs_t) - v(cs_b)
let reset_level = v(cr_a) - v(cr_b)
meas tran stored_s find signal_level at=$&t_before
meas tran stored_r find reset_level at=$&t_before
meas tran vref_end find v(vref) at=$&t_end
meas tran out_end find v(out) at=$&t_end
meas tran bus_end find v(bus_in) at=$&t_end

* input offset as the column sees it, and the output error it makes
let input_offset_mv = (bus_end - vref_end)*1e3
meas tran v0_end find v(v0) at=$&t_end
let output_error_mv = (out_end - (stored_s - stored_r + 2*vref_end - v0_end))*1e3
print input_offset_mv output_error_mv
.endc
.end
