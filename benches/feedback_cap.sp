feedback_cap: Cf with its wiring, from out to inn with the reset gates open

vavdd avdd 0 {vdd}
vavss avss 0 0
vinn inn 0 dc 0.5
vout out 0 dc 0.9 ac 1
vrst rst 0 0
vrst_b rst_b 0 {vdd}
xfeedback inn out rst rst_b avss ctia_feedback

.control
save i(vinn)
ac lin 1 1meg 1meg
let cf_ff = 1e15*abs(imag(i(vinn)))/(2*pi*1e6)
print cf_ff
.endc
.end
