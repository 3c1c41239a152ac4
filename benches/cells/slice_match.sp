illo_slice mismatch, 30 fixed-seed samples at 45 units
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include ../../cells/illo_slice.spice
.param vsup=1.8 vcmv=0.974 vcp=1.039 vcn=0.768
.temp 27

vdd vdd 0 {vsup}
vcm vcm 0 {vcmv}
vcasp vcasp 0 {vcp}
vcasn vcasn 0 {vcn}
btail tail 0 i=45*0.2692u*(temper+273.15)/300.15

* inputs shorted, outputs held at vcm
voutp outp 0 {vcmv}
voutn1 outn1 0 {vcmv}
voutn2 outn2 0 {vcmv}
xslice vdd 0 vcm vcm outp outn1 outn2 tail vcasp vcasn illo_slice units=45

.control
set num_threads=1
let n = 30
let ip = vector(n)
let in1 = vector(n)
let in2 = vector(n)
let k = 0
while k < n
  let seed = k + 1
  setseed $&seed
  mc_source
  op
  let ip[k] = i(voutp)
  let in1[k] = i(voutn1)
  let in2[k] = i(voutn2)
  let k = k + 1
end

* the input offset nulls outp, so it is -i(outp)/gm, with gm from slice_dc (43.6 uS)
let gm = 43.6e-6
let vos = -ip/gm
let copies = (ip + in1)/sqrt(2)
let scale = sqrt(n/(n - 1))
let sigma_vos_mv = 1e3*scale*sqrt(mean(vos*vos) - mean(vos)^2)
let sigma_outp_na = 1e9*scale*sqrt(mean(ip*ip) - mean(ip)^2)
let sigma_outn1_na = 1e9*scale*sqrt(mean(in1*in1) - mean(in1)^2)
let sigma_outn2_na = 1e9*scale*sqrt(mean(in2*in2) - mean(in2)^2)
let sigma_copy_na = 1e9*scale*sqrt(mean(copies*copies) - mean(copies)^2)
let half_tail = 45*0.2692e-6/2
let sigma_outp_pct = 1e-7*sigma_outp_na/half_tail
let sigma_copy_pct = 1e-7*sigma_copy_na/half_tail
echo sigma_vos_mv = $&sigma_vos_mv
echo sigma_outp_na = $&sigma_outp_na
echo sigma_outn1_na = $&sigma_outn1_na
echo sigma_outn2_na = $&sigma_outn2_na
echo sigma_outp_pct = $&sigma_outp_pct
echo sigma_copy_na = $&sigma_copy_na
echo sigma_copy_pct = $&sigma_copy_pct
.endc
.end
