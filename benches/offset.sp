offset: a dark pixel with dark neighbours through the whole channel
.include channel_read.spice
.param q0=0 q_rest=0

.control
save v(out) v(col) v(avdd_clean)
tran 2n 7.2u
let half = v(avdd_clean)[0]/2
meas tran dark_0 find v(out) when v(col)=$&half fall=1
let offset_mv = (dark_0 - (2*0.5 - 0.65))*1e3
print offset_mv
.endc
.end
