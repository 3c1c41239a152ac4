illo_slice transfer, gm and excess phase with ideal bias
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/illo_slice.spice
.param vsup=1.8 vcmv=0.974 vcp=1.039 vcn=0.768
.temp 27

vdd vdd 0 {vsup}
vcm vcm 0 {vcmv}
vcasp vcasp 0 {vcp}
vcasn vcasn 0 {vcn}
vdiff diff 0 dc 0 ac 1
ep45 inp45 vcm diff 0 0.5
en45 inn45 vcm diff 0 -0.5
ep1 inp1 vcm diff 0 0.5
en1 inn1 vcm diff 0 -0.5

* 45-unit and 1-unit slices, outputs held at vcm
btail45 tail45 0 i=45*0.2692u*(temper+273.15)/300.15
vop45 op45 0 {vcmv}
von145 on145 0 {vcmv}
von245 on245 0 {vcmv}
xs45 vdd 0 inp45 inn45 op45 on145 on245 tail45 vcasp vcasn illo_slice units=45
btail1 tail1 0 i=0.2692u*(temper+273.15)/300.15
vop1 op1 0 {vcmv}
von11 on11 0 {vcmv}
von21 on21 0 {vcmv}
xs1 vdd 0 inp1 inn1 op1 on11 on21 tail1 vcasp vcasn illo_slice units=1

* switched-off slice
vop0 op0 0 {vcmv}
von10 on10 0 {vcmv}
von20 on20 0 {vcmv}
xs0 vdd 0 inp1 inn1 op0 on10 on20 tail0 vcasp vcasn illo_slice units=1
itail0 tail0 0 0

.control
set num_threads=1
op
echo op_check_tail = $&v(tail45)
let iq_outp_na = i(vop45)*1e9
let iq_outn1_na = i(von145)*1e9
let idd_ua = -i(vdd)*1e6
let off_outp_pa = i(vop0)*1e12
let off_outn1_pa = i(von10)*1e12
echo iq_outp_na = $&iq_outp_na
echo iq_outn1_na = $&iq_outn1_na
echo idd_ua = $&idd_ua
echo off_outp_pa = $&off_outp_pa
echo off_outn1_pa = $&off_outn1_pa

dc vdiff -0.4 0.4 0.005
let gp = deriv(i(vop45))
let gn1 = deriv(i(von145))
let gn2 = deriv(i(von245))
let gp1 = deriv(i(vop1))
meas dc gmp_si find gp at=0
meas dc gmn1_si find gn1 at=0
meas dc gmn2_si find gn2 at=0
meas dc gmu_si find gp1 at=0
let gm_outp_us = gmp_si*1e6
let gm_outn1_us = gmn1_si*1e6
let gm_outn2_us = gmn2_si*1e6
let gm_unit_us = gmu_si*1e6
echo gm_outp_us = $&gm_outp_us
echo gm_outn1_us = $&gm_outn1_us
echo gm_outn2_us = $&gm_outn2_us
echo gm_unit_us = $&gm_unit_us
meas dc imax_si find i(vop45) at=0.4
meas dc imin_si find i(vop45) at=-0.4
let iout_max_ua = imax_si*1e6
let iout_min_ua = imin_si*1e6
echo iout_max_ua = $&iout_max_ua
echo iout_min_ua = $&iout_min_ua

ac dec 20 1k 100Meg
let ph_p45 = 180/PI*cph(i(vop45))
let ph_n45 = 180/PI*cph(-i(von145))
let ph_p1 = 180/PI*cph(i(vop1))
let ph_n1 = 180/PI*cph(-i(von11))
let gmag = mag(i(vop45))
meas ac gmac_si find gmag at=1k
let gm_ac_us = gmac_si*1e6
echo gm_ac_us = $&gm_ac_us
meas ac phase_outp_45_deg find ph_p45 at=250k
meas ac phase_outn1_45_deg find ph_n45 at=250k
meas ac phase_outp_1_deg find ph_p1 at=250k
meas ac phase_outn1_1_deg find ph_n1 at=250k
.endc
.end
