First integrator input-referred offset with DAC

.param bitv=1

* Bias the integrator and the reference
xbias ib_ota1 ib_ota2 ib_ref vcm vdd 0 bias
xload2 ib_ota2 ib_ota2 0 0 sg13_lv_nmos w=2u l=1u
xref ib_ref iref_src iref_snk vdd 0 reference

* Set code 7 with calibration off, the second integrator resting at vcm
xint inp inn vgp vgn v1p v1n vcm vcm vdd vdd vdd 0 0 vcm ib_ota1 vdd 0 integrator1

* Give each array a DC path, in the bench only
rdcp v1n vgp 5meg
rdcn v1p vgn 5meg

* Hold the DAC static (bit = 1 pulls Idac out of vgp and pushes it into vgn)
xdac dacp dacn bit bitb 0 iref_src iref_snk vdd 0 dac
vmdacp dacp vgp 0
vmdacn dacn vgn 0
ebit bit 0 vdd 0 {bitv}
ebitb bitb 0 vdd 0 {1-bitv}

* Feed the differential input vdiff around 0.6 V through 1 kOhm per leg
vdiff diff 0 0.8
vincm incm 0 0.6
einp srcp incm diff 0 0.5
einn srcn incm diff 0 -0.5
rinp srcp inp_m 1k
rinn srcn inn 1k
vminp inp_m inp 0

vdd vdd 0 {vdd}

.control
* settle the fallback operating point
* When Newton and stepping fail (seen at slow_cold), ngspice finds the operating point by a transient.
* It runs 500 us, as the DC path (5 MOhm with up to 12.5 pF) needs about 300 us to settle, and ramps
* the supplies over its first 100 us, without which one mismatch sample at slow_cold stopped with
* "timestep too small".
optran 1 1 1 100n 500u 100u

set failed = 0

foreach b 1 0
  alterparam bitv=$b
  reset

  * Estimate the balance from the DAC's differential current at full scale
  let guess = 1.6*$b - 0.8
  alter vdiff dc=$&guess
  op
  let rleg = (v(srcp) - v(vgp))/i(vminp)
  let estimate = (i(vmdacn) - i(vmdacp))*rleg
  set estimate = "$&estimate"
  echo "offset: bit=$b Idac $&i(vmdacp) A and $&i(vmdacn) A, input leg $&rleg Ohm, balance near $estimate V"

  * Sweep the input from the estimate both ways and find where v1 crosses zero
  * Each sweep starts near the balance and carries every point's solution to the next, since an op
  * from scratch far from the balance did not always converge at slow_cold. The DC path's gain is
  * about 50, so 25 mV each way spans v1 well past its linear range.
  set found = 0
  foreach way 1 -1
    let stop = $estimate + $way*0.025
    let stride = $way*2.5e-4
    dc vdiff $estimate $&stop $&stride
    let v1 = v(v1p) - v(v1n)
    let cm = (v(v1p) + v(v1n))/2 - v(vcm)
    let n = length(v1)
    let m = n - 2
    set m = "$&m"
    let lo = v1[0,$m]
    let hi = v1[1,$m+1]
    let mask = abs((lo ge 0) - (hi ge 0))
    let crossings = mean(mask)*length(mask)
    if crossings > 0
      let frac = lo/(lo - hi + 1 - mask)
      let xlo = v(diff)[0,$m]
      let xhi = v(diff)[1,$m+1]
      let cmlo = cm[0,$m]
      let cmhi = cm[1,$m+1]
      let first = vecmin(abs(xlo - $estimate)*mask + 1e3*(1 - mask))
      let pick = mask*(abs(abs(xlo - $estimate) - first) lt 1e-9)
      let balance = mean(pick*(xlo + frac*(xhi - xlo)))*length(pick)
      let cmoff = mean(pick*(cmlo + frac*(cmhi - cmlo)))*length(pick)
      set found = 1
      set sweep = $curplot
    end
  end
  if $found = 0
    echo "offset: bit=$b v1 does not cross zero within 25 mV of the estimate"
    set failed = 1
  else
    let balance = {$sweep}.balance
    let cmoff = {$sweep}.cmoff
    echo "offset: bit=$b balance input $&balance V, v1 common mode $&cmoff V off vcm"
    if abs(cmoff) > 0.05
      echo "offset: bit=$b operating point check failed"
      set failed = 1
    end
  end
  if $b = 1
    set sweep1 = $sweep
  else
    set sweep0 = $sweep
  end
end

if $failed = 0
  * Average the two states, as a balanced bitstream does, over the 0.8 V full scale
  * The figure is the differential input that holds v1 at zero with the bit balanced.
  let offset_fs = ({$sweep1}.balance + {$sweep0}.balance)/2/0.8
  echo "offset_fs = $&offset_fs"
end
.endc
.end
