* First integrator time constant against the array code

.param code=0

* supply power, vcm and bias
vsupply vdd 0 {vdd}
vcm vcm 0 {vdd/2}
vsecond v2cm 0 {vdd/2}
ibias vdd ib 5u
rbias vdd ib 100meg

* drive a differential input around 0.6 V through 1 kOhm per leg
vinp sourcep 0 dc 0.6 ac 0.5
vinn sourcen 0 dc 0.6 ac -0.5
rsourcep sourcep inp 1k
rsourcen sourcen inn 1k

* set the code bits, calibration off
vd0 d0 0 {vdd*(code-2*floor(code/2))}
vd1 d1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vd2 d2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vd3 d3 0 {vdd*floor(code/8)}
vcal cal 0 0

xdut inp inn vgp vgn v1p v1n v2cm v2cm d0 d1 d2 d3 cal vcm ib vdd 0 integrator1

* load with the DAC output capacitance and the next stage
cdacp vgp 0 50f
cdacn vgn 0 50f
cloadp v1p 0 0.5p
cloadn v1n 0 0.5p

* give the loop a DC path, bench only
rdcp v1n vgp 5meg
rdcn v1p vgn 5meg

.control
* settle the fallback operating point
* When Newton and stepping fail (seen at slow_cold), ngspice finds the operating point by a transient.
* It runs 500 us, as the DC path (5 MOhm with up to 12.5 pF) needs about 300 us to settle. Its own
* shorter fallback stopped with "timestep too small" on the reduced extraction.
optran 1 1 1 100n 500u 0

* step through the codes and check each operating point
setplot const
let tau = vector(16)
let code = 0
while code < 16
  alterparam code = $&code
  reset
  op
  if abs(v(v1p)-v(vcm)) > 0.05
    echo "operating point check failed at code $&code"
    quit 1
  end
  if abs(v(v1n)-v(vcm)) > 0.05
    echo "operating point check failed at code $&code"
    quit 1
  end

* read tau = 1/(2 pi f |H|) at 100 kHz, differential in and out
  ac lin 1 100k 100k
  let gain = mag(v(v1p)-v(v1n))
  let tau_ns = 1e9/(2*pi*1e5*gain)
  let const.tau[const.code] = tau_ns
  echo "code $&const.code tau_ns $&tau_ns"
  let const.code = const.code + 1
end

* derive the steps and the range around code 8
setplot const
let step = vector(15)
let index = 0
while index < 15
  let step[index] = (tau[index+1]-tau[index])/tau[index]*100
  let index = index + 1
end
let monotonic = 1
if vecmin(step) <= 0
  let monotonic = 0
end
let step_min_pct = vecmin(step)
let step_max_pct = vecmax(step)
let range_low_pct = (tau[8]-tau[0])/tau[8]*100
let range_high_pct = (tau[15]-tau[8])/tau[8]*100
print monotonic step_min_pct step_max_pct range_low_pct range_high_pct
.endc
.end
