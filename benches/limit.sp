Search-edge limit on v1

.param bitv=1 vd=0

* Bias the reference as in the modulator
xbias ib_ota1 ib_ota2 ib_ref vcm vdd 0 bias
xload1 ib_ota1 ib_ota1 0 0 sg13_lv_nmos w=2u l=1u
xload2 ib_ota2 ib_ota2 0 0 sg13_lv_nmos w=2u l=1u
xref ib_ref iref_src iref_snk vdd 0 reference

* Hold the DAC outputs at virtual grounds of 0.6 V, as benches of the DAC do
xdac outp outn bit bitb dcal iref_src iref_snk vdd 0 dac
voutp outp 0 0.6
voutn outn 0 0.6
ebit bit 0 vdd 0 {bitv}
ebitb bitb 0 vdd 0 {1-bitv}
vdcal dcal 0 0

* Draw an input leg like the integrator's, 0.4 V across
xrin1 rin_top rin_mid 0 rppd w=2u l=386.6u m=1 b=0
xrin2 rin_mid rin_bot 0 rppd w=2u l=386.6u m=1 b=0
vrin_top rin_top 0 1.0
vrin_bot rin_bot 0 0.6

* Load the limit in calibration mode, outputs at virtual grounds at vcm
xlim v1p v1n lgp lgn iref_snk cal vdd 0 limit
vcal cal 0 {vdd}
bvg lgx 0 v = v(vcm)
vlgp lgp lgx 0
vlgn lgn lgx 0

* Drive v1 around vcm through 1 kOhm per side, ramped slowly in both directions
vd vd 0 pwl(0 0 20u 0.4 280u 0.66 300u 0 320u -0.4 580u -0.66)
bv1p v1ps 0 v = v(vcm) + 0.5*v(vd)
bv1n v1ns 0 v = v(vcm) - 0.5*v(vd)
rv1p v1ps v1p 1k
rv1n v1ns v1n 1k

* Power the blocks
vsup vdd 0 {vdd}

.control
set failed = 0

* Let the fallback operating point ramp the supplies over 100 us, which the reference's pnp needs at slow_cold
optran 1 1 1 100n 500u 100u

* Measure Idac times R in both bit states, at the end of a settling transient
* An operating point that needs ngspice's transient fallback (seen at slow_cold) returns currents that
* are not DC, so the currents are read after 100 us of settling and checked against the leg's balance.
foreach b 1 0
  alterparam bitv=$b
  reset
  tran 1u 100u 0 1u
  meas tran itop find i(vrin_top) at=100u
  meas tran ibot find i(vrin_bot) at=100u
  meas tran ip find i(voutp) at=100u
  meas tran in find i(voutn) at=100u
  let rin = 0.4/ibot
  let idiff = abs(in - ip)/2
  if abs(itop + ibot) > 1e-3*abs(ibot)
    echo "limit: bit=$b input leg not settled to DC"
    set failed = 1
  end
  if idiff < 2e-6 or idiff > 6e-6
    echo "limit: bit=$b Idac out of range, reference not running"
    set failed = 1
  end
  let idr = idiff*rin
  set idr$b = "$&idr"
  echo "limit: bit=$b Idac=$&idiff A, Rin=$&rin Ohm, Idac*R=$&idr V"
end
let idr = ($idr1 + $idr0)/2
set idac_r = "$&idr"

* Ramp v1 with the limit on
* Start from a fresh operating point: at ss with fast passives the ramp's operating point ended in NaN
* when it followed the settling transients directly.
reset
tran 0.5u 580u 0 0.5u
let ilim = (i(vlgn) - i(vlgp))/2
let vdiff = v(v1p) - v(v1n)
let icm = (i(vlgn) + i(vlgp))/2
meas tran full_pos find ilim at=280u
meas tran full_neg find ilim at=580u
let half_pos = full_pos/2
let half_neg = full_neg/2
let low_pos = full_pos/10
let high_pos = 0.9*full_pos
meas tran t_pos when ilim=half_pos rise=1 from=20u to=280u
meas tran t_neg when ilim=half_neg fall=1 from=320u to=580u
meas tran t_low when ilim=low_pos rise=1 from=20u to=280u
meas tran t_high when ilim=high_pos rise=1 from=20u to=280u
meas tran level_pos find vdiff at=t_pos
meas tran level_neg find vdiff at=t_neg
meas tran knee_low find vdiff at=t_low
meas tran knee_high find vdiff at=t_high
meas tran cm_worst max icm from=20u to=280u

if full_pos < 4.5e-6 or full_neg > -4.5e-6
  echo "limit: steered current below the 4.5 uA a period can need"
  set failed = 1
end

if $failed = 0
  let level_v = (level_pos - level_neg)/2
  let idac_r_v = $idac_r
  let limit_over_idac_r = level_v/idac_r_v
  let knee_width_mv = 1000*(knee_high - knee_low)
  let full_ua = 1e6*(full_pos - full_neg)/2
  let cm_ua = 1e6*cm_worst
  echo "limit: level +$&level_pos V, $&level_neg V; 10% to 90% of the current over $&knee_width_mv mV"
  echo "limit: steered current $&full_ua uA, common-mode current at most $&cm_ua uA"
  echo "idac_r_v = $&idac_r_v"
  echo "level_v = $&level_v"
  echo "limit_over_idac_r = $&limit_over_idac_r"
end
.endc
.end
