* Calibration and series switch on-resistance and leakage

* supply power and the enables
vsupply vdd 0 {vdd}
von enon 0 {vdd}
voff enoff 0 0

* sweep a closed switch from 0 to vdd with 1 mV across it
vshare share 0 0.5
esignal signal 0 share 0 {vdd}
vdrop signal far 1m
xon signal far enon vdd 0 tgate

* hold an open switch at 0.6 V with 0.4 V either way across it
vnear near 0 0.6
vaway away 0 1.0
xoff near away enoff vdd 0 tgate

.control
* find the largest on-resistance over the sweep
dc vshare 0 1 0.01
let ron = 1m/abs(i(vdrop))
let level = v(signal)
meas dc ron_max_ohm max ron
* read the mid value at 0.6 V
* The virtual grounds sit at the input common mode, 0.6 V, which is above vcm at slow_cold.
meas dc ron_mid_ohm find ron when level=0.6

* take the largest leakage of either side
setplot const
let leak_na = 0
foreach side 0.2 1.0
  alter vaway dc=$side
  op
  if abs(i(vnear))*1e9 > const.leak_na
    let const.leak_na = abs(i(vnear))*1e9
  end
  if abs(i(vaway))*1e9 > const.leak_na
    let const.leak_na = abs(i(vaway))*1e9
  end
end
setplot const
print leak_na
.endc
.end
