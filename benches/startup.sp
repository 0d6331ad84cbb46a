Bias and reference start-up

.param tramp=100u

* Load the bias outputs with the users' diodes
xbias ib_ota1 ib_ota2 ib_ref vcm vdd 0 bias
vm_ota1 ib_ota1 d_ota1 0
vm_ota2 ib_ota2 d_ota2 0
xload1 d_ota1 d_ota1 0 0 sg13_lv_nmos w=2u l=1u
xload2 d_ota2 d_ota2 0 0 sg13_lv_nmos w=2u l=1u

* Load the reference with the DAC, outputs at mid-supply
vm_ref ib_ref ib_ref_in 0
xref ib_ref_in iref_src_out iref_snk_out vdd 0 reference
vm_src iref_src iref_src_out 0
vm_snk iref_snk_out iref_snk 0
xdac outp outn 0 vdd 0 iref_src iref_snk vdd 0 dac
eout outp 0 vdd 0 0.5
vshort outn outp 0

* Ramp the supply from zero with every node at zero
vdd vdd 0 pwl 0 0 {tramp} {vdd}

.option method=gear reltol=1e-4

.control
save v(vdd) i(vm_ota1) i(vm_ota2) i(vm_ref) i(vm_src) i(vm_snk)
set failed = 0
set settle = 0

foreach ramp 100u 1u
  alterparam tramp=$ramp
  reset
  tran 10n 160u 0 50n uic

  * Find the supply reaching 90%
  let last = length(time) - 1
  let vtop = v(vdd)[last]
  let below = v(vdd) lt 0.9*vtop
  let t90 = vecmin(time + 1*below)

  * Find the last time each current is 5% off its final value
  foreach meter vm_ota1 vm_ota2 vm_ref vm_src vm_snk
    let final = i($meter)[last]
    let afinal = abs(final)
    if afinal < 2e-6 or afinal > 12e-6
      echo "startup: ramp $ramp, $meter ends at $&final A, block not running"
      set failed = 1
    end
    let away = abs(i($meter)/final - 1) gt 0.05
    let tlast = vecmax(time*away)
    let ts = tlast - t90
    echo "startup: ramp $ramp, $meter final $&final A, settled $&ts s after 90% supply"
    if ts > $settle
      set settle = "$&ts"
    end
  end
end

if $failed = 0
  let settle_us = 1e6*$settle
  echo "settle_us = $&settle_us"
end
.endc
.end
