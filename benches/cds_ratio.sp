cds_ratio: C_R and C_S with their wiring, plate to plate with every gate open

vwell vwell 0 {vdd}
vavss avss 0 0
vin in 0 0.9
vvref vref 0 0.5
vshr shr 0 0
vshs shs 0 0
vshs_b shs_b 0 {vdd}
vshr_bot shr_bot 0 0
vshs_bot shs_bot 0 0
vcr_a cr_a 0 dc 0.5 ac 1
vcr_b cr_b 0 dc 0.5
vcs_t cs_t 0 dc 0.5 ac 0
vcs_b cs_b 0 dc 0.5
xsample in vref shr shs shs_b shr_bot shs_bot cr_a cr_b cs_t cs_b vwell avss cds_sh

* one top plate driven at a time, so coupling across the two is left out
.control
save i(vcr_b) i(vcs_b)
ac lin 1 1meg 1meg
let cr_ff = 1e15*abs(imag(i(vcr_b)))/(2*pi*1e6)
alter @vcr_a[acmag] = 0
alter @vcs_t[acmag] = 1
ac lin 1 1meg 1meg
let cs_ff = 1e15*abs(imag(i(vcs_b)))/(2*pi*1e6)
let ratio = ac1.cr_ff/cs_ff
let cr_ff = ac1.cr_ff
print cr_ff cs_ff ratio
.endc
.end
