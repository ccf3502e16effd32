ripple: dark and full-scale reads under a 100 mV, 25 MHz square on AVDD at eight phases, against clean reads
.include channel_read.spice

* Frames of two rows, row 0 dark and row 1 at full scale, each row exposed for
* one frame. Frame 0 follows the global reset and frame 1 is the clean
* reference. The square (1 ns edges, centred on the corner's supply) starts
* with frame 2 and runs through frame 9. Its period is a frame over 325.125,
* so each frame meets it 5 ns later in its cycle than the one before: the
* eight frames under it read at eight phases of the ripple against the clock.
.param q0=0 q1=70f q_rest=70f t_on=7.245u t_off=8.145u t_frame=13u
.param ripple=0.1 t_ripple=29.245u t_ripple_period={13u/325.125}
.model seq_logic d_cosim simulation="ivlng" delay=10p
+ sim_args=["$ROOT/build/sequencer/readout_sequencer_cosim.vvp" "+write0=1:2:0"]

.control
save v(out) v(col) v(avdd_clean)
tran 2n 133.3u
let half = v(avdd_clean)[0]/2
meas tran clean_dark find v(out) when v(col)=$&half fall=3
meas tran clean_full find v(out) when v(col)=$&half fall=4
meas tran ripple_dark_0 find v(out) when v(col)=$&half fall=5
meas tran ripple_full_0 find v(out) when v(col)=$&half fall=6
meas tran ripple_dark_1 find v(out) when v(col)=$&half fall=7
meas tran ripple_full_1 find v(out) when v(col)=$&half fall=8
meas tran ripple_dark_2 find v(out) when v(col)=$&half fall=9
meas tran ripple_full_2 find v(out) when v(col)=$&half fall=10
meas tran ripple_dark_3 find v(out) when v(col)=$&half fall=11
meas tran ripple_full_3 find v(out) when v(col)=$&half fall=12
meas tran ripple_dark_4 find v(out) when v(col)=$&half fall=13
meas tran ripple_full_4 find v(out) when v(col)=$&half fall=14
meas tran ripple_dark_5 find v(out) when v(col)=$&half fall=15
meas tran ripple_full_5 find v(out) when v(col)=$&half fall=16
meas tran ripple_dark_6 find v(out) when v(col)=$&half fall=17
meas tran ripple_full_6 find v(out) when v(col)=$&half fall=18
meas tran ripple_dark_7 find v(out) when v(col)=$&half fall=19
meas tran ripple_full_7 find v(out) when v(col)=$&half fall=20
.endc
.end
