First integrator with DAC, bias and reference: differential PSRR from 10 Hz to 20 kHz

.include spice/integrator1.spice

.param bitv=1 vbal=0.4 acin=0 acsup=0

* Bias and reference
xbias ib_ota1 ib_ota2 ib_ref vcm vdd 0 bias
xload2 ib_ota2 ib_ota2 0 0 sg13_lv_nmos w=2u l=1u
xref ib_ref iref_src iref_snk vdd 0 reference

* Integrator at code 7, calibration off, second integrator resting at vcm
xint inp inn vgp vgn v1p v1n vcm vcm vdd vdd vdd 0 0 vcm ib_ota1 vdd 0 integrator1

* DC path across each array, in the bench only
rdcp v1n vgp 5meg
rdcn v1p vgn 5meg

* DAC held static: bit = 1 pulls Idac out of vgp and pushes it into vgn
xdac vgp vgn bit bitb 0 iref_src iref_snk vdd 0 dac
ebit bit 0 vdd 0 {bitv}
ebitb bitb 0 vdd 0 {1-bitv}

* Inputs through 1 kOhm per leg; vbal cancels the static DAC current
vinp srcp 0 dc {0.6 + vbal/2} ac {acin/2}
vinn srcn 0 dc {0.6 - vbal/2} ac {acin/2} 180
rinp srcp inp 1k
rinn srcn inn 1k

vdd vdd 0 dc {vdd} ac {acsup}

.control
set failed = 0
set aclist = ( )

foreach b 1 0
  alterparam bitv=$b
  alterparam acin=0
  alterparam acsup=0

  * Balance the DAC by its DC input, four Newton steps on v1
  set bal = 0.4
  if $b = 0
    set bal = -0.4
  end
  foreach step 1 2 3 4
    alterparam vbal=$bal
    reset
    op
    let v1 = v(v1p) - v(v1n)
    let gain = 5e6/101e3
    let nextbal = $bal - v1/gain
    set bal = "$&nextbal"
  end
  alterparam vbal=$bal
  reset
  op
  let offp = v(v1p) - v(vcm)
  let offn = v(v1n) - v(vcm)
  echo "psrr: bit=$b balance input $bal V, v1p-vcm $&offp V, v1n-vcm $&offn V"
  if abs(offp) > 0.05 or abs(offn) > 0.05
    echo "psrr: bit=$b operating point check failed"
    set failed = 1
  end

  * Differential input to differential output
  alterparam acin=1
  alterparam acsup=0
  reset
  ac dec 10 10 20k
  let hin = v(v1p) - v(v1n)
  set aclist = ( $aclist $curplot )

  * Supply to differential output
  alterparam acin=0
  alterparam acsup=1
  reset
  ac dec 10 10 20k
  let hsup = v(v1p) - v(v1n)
  set aclist = ( $aclist $curplot )
end

if $failed = 0
  * Plots: input and supply transfers for bit = 1, then for bit = 0
  set in1 = $aclist[1]
  set sup1 = $aclist[2]
  set in0 = $aclist[3]
  set sup0 = $aclist[4]
  let in1 = {$in1}.hin
  let sup1 = {$sup1}.hsup
  let in0 = {$in0}.hin
  let sup0 = {$sup0}.hsup
  let psrr1 = vecmin(db(abs(in1)/abs(sup1)))
  let psrr0 = vecmin(db(abs(in0)/abs(sup0)))
  let psrrbal = vecmin(db(abs((in1 + in0)/2)/abs((sup1 + sup0)/2)))
  let psrr_db = psrr1
  if psrr0 < psrr_db
    let psrr_db = psrr0
  end
  if psrrbal < psrr_db
    let psrr_db = psrrbal
  end
  echo "psrr_state1_db = $&psrr1"
  echo "psrr_state0_db = $&psrr0"
  echo "psrr_balanced_db = $&psrrbal"
  echo "psrr_db = $&psrr_db"
end
.endc
.end
