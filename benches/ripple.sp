ripple: dark and full-scale reads with a 100 mV, 25 MHz square on AVDD, against clean reads
* Rows 0 to 2 (full, dark, full) are read clean. The square (100 mV peak to peak,
* 1 ns edges, centred on the corner's supply) starts at the reset of read 3, so rows 3
* (dark) and 4 (full) are read under it, each after the same neighbour as its clean twin.
.include channel_read.spice
.param q0=70f q1=0 q2=70f q3=0 q4=70f q_rest=70f ripple=0.1 t_ripple=22.745u
.model seq_logic d_cosim simulation="ivlng" delay=10p
+ sim_args=["$ROOT/build/sequencer/readout_sequencer_cosim.vvp" "+write0=1:5:0"]

.control
save v(out) v(col) v(avdd_clean)
tran 2n 35.8u
let half = v(avdd_clean)[0]/2
meas tran clean_dark find v(out) when v(col)=$&half fall=2
meas tran clean_full find v(out) when v(col)=$&half fall=3
meas tran ripple_dark find v(out) when v(col)=$&half fall=4
meas tran ripple_full find v(out) when v(col)=$&half fall=5
.endc
.end
