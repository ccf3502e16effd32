ota_gain: CTIA amplifier open-loop DC gain with its output held at 0.5 to 1.3 V
.include ../circuits/bias_mirror.spice

vavdd avdd 0 {vdd}
vavss avss 0 0
vinp inp 0 0.5
ibias avdd ibias 2u
xbias ibias vbn vbnc vbp vbpc vbn_ro vbp_ro avdd avss bias_mirror

* Each copy's inn is servoed through 1 GH, so its output sits at one level at
* DC while the 10 Hz test signal drives inn through 1 F.
vac ac 0 dc 0 ac 1
.subckt held inp vbn vbnc vbp vbpc avdd avss ac out level=0.5
xota inp inn out vbn vbnc vbp vbpc avss avdd avss ctia_ota
bservo servo 0 v = 0.5 + v(out) - {level}
lservo servo inn 1g
cac inn ac 1
.ends held
x050 inp vbn vbnc vbp vbpc avdd avss ac out050 held level=0.5
x070 inp vbn vbnc vbp vbpc avdd avss ac out070 held level=0.7
x090 inp vbn vbnc vbp vbpc avdd avss ac out090 held level=0.9
x110 inp vbn vbnc vbp vbpc avdd avss ac out110 held level=1.1
x130 inp vbn vbnc vbp vbpc avdd avss ac out130 held level=1.3

.control
save v(out050) v(out070) v(out090) v(out110) v(out130)
op
let out_low = v(out050)
let out_high = v(out130)
ac lin 1 10 10
let g050 = db(v(out050))
let g070 = db(v(out070))
let g090 = db(v(out090))
let g110 = db(v(out110))
let g130 = db(v(out130))
let low = (g050 + g070 - abs(g050 - g070))/2
let high = (g110 + g130 - abs(g110 - g130))/2
let dc_gain_db = (low + high - abs(low - high))/2
let dc_gain_db = (dc_gain_db + g090 - abs(dc_gain_db - g090))/2
let gain_050_db = g050
let gain_130_db = g130
print dc_gain_db gain_050_db gain_130_db op1.out_low op1.out_high
.endc
.end
