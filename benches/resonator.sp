* Resonator zero of the first integrator against its RC product

* supplies, references and bias
vsupply vdd 0 {vdd}
vcm vcm 0 {vdd/2}
ibias vdd ib 5u

* differential input and second-integrator output, each around vcm
vinp sourcep 0 dc {vdd/2} ac 0
vinn sourcen 0 dc {vdd/2} ac 0
rsourcep sourcep inp 1k
rsourcen sourcen inn 1k
vv2p v2p 0 dc {vdd/2} ac 0
vv2n v2n 0 dc {vdd/2} ac 0

* nominal code 7, calibration off
vd0 d0 0 {vdd}
vd1 d1 0 {vdd}
vd2 d2 0 {vdd}
vd3 d3 0 0
vcal cal 0 0

xdut inp inn vgp vgn v1p v1n v2p v2n d0 d1 d2 d3 cal vcm ib vdd 0 integrator1

* DAC output capacitance and next-stage load
cdacp vgp 0 50f
cdacn vgn 0 50f
cloadp v1p 0 0.5p
cloadn v1n 0 0.5p

* DC path for the operating point, bench only
rdcp v1n vgp 5meg
rdcn v1p vgn 5meg

* second integrator gain Cs/Ci = 0.172, a capacitor ratio that holds at every corner
.control
op
if abs(v(v1p)-v(vcm)) > 0.05 | abs(v(v1n)-v(vcm)) > 0.05
  echo "operating point check failed: v1 off vcm"
  quit 1
end

* input path, then resonator path
alter vinp acmag=0.5
alter vinn acmag=-0.5
ac lin 1 100k 100k
alter vinp acmag=0
alter vinn acmag=0
alter vv2p acmag=0.5
alter vv2n acmag=-0.5
ac lin 1 100k 100k

* tau = R C and Rg C; the resonator must subtract from v1
let input = ac1.v(v1p)-ac1.v(v1n)
let feedback = ac2.v(v1p)-ac2.v(v1n)
let tau_input = 1/(2*pi*1e5*mag(input))
let tau_resonator = 1/(2*pi*1e5*mag(feedback))
let resonator_sign = real(feedback/input)/abs(real(feedback/input))
let zero_hz = sqrt(0.172/(390.625e-9*tau_resonator))/(2*pi)
let zero_sqrt_rc = zero_hz*sqrt(tau_input)
let rc_ns = tau_input*1e9
print resonator_sign rc_ns zero_hz zero_sqrt_rc
.endc
.end
