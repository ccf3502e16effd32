offset: a dark pixel with dark neighbours through the whole channel, first frame and steady state
.include channel_read.spice

* A frame of one row, read twice: the first read follows the global reset,
* the second follows the row's own reset by its first read.
.param q0=0 q_rest=0
.model seq_logic d_cosim simulation="ivlng" delay=10p
+ sim_args=["$ROOT/build/sequencer/readout_sequencer_cosim.vvp" "+write0=1:1:0"]

.control
save v(out) v(col) v(row0) v(avdd_clean) v(bus_in) v(bl) v(xarray.pd0)
+ v(xchannel.cs_t) v(xchannel.cs_b) v(xchannel.cr_a) v(xchannel.cr_b)
tran 2n 16.3u
let half = v(avdd_clean)[0]/2
meas tran dark_0 find v(out) when v(col)=$&half fall=1
meas tran dark_1 find v(out) when v(col)=$&half fall=2
let first_frame_offset_mv = (dark_0 - (2*0.5 - 0.65))*1e3
let offset_mv = (dark_1 - (2*0.5 - 0.65))*1e3
print offset_mv first_frame_offset_mv

* Parts of the steady-state read: the stored difference just before col
* closes (the column), the readout amplifier's input while the bus is in
* reset, and the pixel against the bitline just before its row is selected.
meas tran t_col when v(col)=$&half rise=2
let t_before = t_col - 10n
let signal_level = v(xchannel.cs_t) - v(xchannel.cs_b)
let reset_level = v(xchannel.cr_a) - v(xchannel.cr_b)
meas tran stored_s find signal_level at=$&t_before
meas tran stored_r find reset_level at=$&t_before
meas tran bus_reset find v(bus_in) at=$&t_before
let column_mv = (stored_s - stored_r)*1e3
let readout_input_mv = (bus_reset - 0.5)*1e3
meas tran t_row when v(row0)=$&half rise=3
let t_pixel = t_row - 20n
let pixel_error = v(xarray.pd0) - v(bl)
meas tran pixel_before find pixel_error at=$&t_pixel
let pixel_mv = pixel_before*1e3
print column_mv readout_input_mv pixel_mv
.endc
.end
