DAC full scale and supply sensitivity

.param bitv=1 calv=0

* Bias the OTA loads and the reference
xbias ib_ota1 ib_ota2 ib_ref vcm vdd 0 bias
xload1 ib_ota1 ib_ota1 0 0 sg13_lv_nmos w=2u l=1u
xload2 ib_ota2 ib_ota2 0 0 sg13_lv_nmos w=2u l=1u
xref ib_ref iref_src iref_snk vdd 0 reference

* Hold the DAC outputs at virtual grounds of 0.6 V
xdac outp outn bit bitb cal iref_src iref_snk vdd 0 dac
voutp outp 0 0.6
voutn outn 0 0.6

* Drive the logic from the supply, as the latch does
ebit bit 0 vdd 0 {bitv}
ebitb bitb 0 vdd 0 {1-bitv}
ecal cal 0 vdd 0 {calv}

* Draw an input leg like the integrator's, 0.4 V across
xrin1 rin_top rin_mid 0 rppd w=2u l=385.5u m=1 b=0
xrin2 rin_mid rin_bot 0 rppd w=2u l=385.5u m=1 b=0
vrin_top rin_top 0 1.0
vrin_bot rin_bot 0 0.6

vdd vdd 0 dc {vdd} ac 1

.control
set failed = 0

foreach b 1 0
  alterparam bitv=$b
  alterparam calv=0
  reset

  * Measure Idac at each virtual ground
  op
  let rin = 0.4/i(vrin_bot)
  let ip = i(voutp)
  let in = i(voutn)
  let idiff = abs(in - ip)/2
  if idiff < 2e-6 or idiff > 6e-6
    echo "dac: bit=$b Idac out of range, reference not running"
    set failed = 1
  end
  let idr = idiff*rin
  let cm = 1e6*(ip + in)
  set idc = "$&idiff"
  set ipc = "$&ip"
  set inc = "$&in"
  set idr$b = "$&idr"
  set cm$b = "$&cm"
  echo "dac: bit=$b Idac=$&idiff A, Rin=$&rin Ohm, Idac*R=$&idr V, common mode $&cm uA"

  * Sweep the supply transfer of the differential current
  ac dec 10 10 20k
  let sd = 100*abs((i(voutn) - i(voutp))/2)/$idc
  let smax = vecmax(sd)
  set sens$b = "$&smax"
  echo "dac: bit=$b supply sensitivity up to 20 kHz $&smax %/V"

  * Switch the calibration cell on
  alterparam calv=1
  reset
  op
  let calp = i(voutp) - $ipc
  let caln = i(voutn) - $inc
  let ratio = calp/$idc
  set cal$b = "$&ratio"
  echo "dac: bit=$b cal adds $&calp A at outp and $&caln A at outn"
end

if $failed = 0
  let idac_r_v = ($idr1 + $idr0)/2
  let supply_sens_pct_per_v = $sens1
  if $sens0 > $sens1
    let supply_sens_pct_per_v = $sens0
  end
  let cm_current_ua = $cm1
  if abs($cm0) > abs($cm1)
    let cm_current_ua = $cm0
  end
  let cal_ratio = $cal1
  echo "idac_r_v = $&idac_r_v"
  echo "supply_sens_pct_per_v = $&supply_sens_pct_per_v"
  echo "cm_current_ua = $&cm_current_ua"
  echo "cal_ratio = $&cal_ratio"
end
.endc
.end
