* Calibration and series switch on-resistance and leakage

* supply
vsupply vdd 0 {vdd}
von enon 0 {vdd}
voff enoff 0 0

* closed switch: signal swept from 0 to vdd, 1 mV across it
vshare share 0 0.5
esignal signal 0 share 0 {vdd}
vdrop signal far 1m
xon signal far enon vdd 0 tgate

* open switch at 0.6 V with 0.4 V either way across it
vnear near 0 0.6
vaway away 0 1.0
xoff near away enoff vdd 0 tgate

.control
dc vshare 0 1 0.01
let ron = 1m/abs(i(vdrop))
let level = v(signal)
meas dc ron_max_ohm max ron
* The virtual grounds sit at the input common mode, 0.6 V.
meas dc ron_mid_ohm find ron when level=0.6

* open switch, largest leakage of either side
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
