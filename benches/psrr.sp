First integrator PSRR with DAC

.param bitv=1 vbal=0.4 acin=0 acsup=0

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

* Feed the inputs through 1 kOhm per leg, with vbal cancelling the static DAC current
vinp srcp 0 dc {0.6 + vbal/2} ac {acin/2}
vinn srcn 0 dc {0.6 - vbal/2} ac {acin/2} 180
rinp srcp inp_m 1k
rinn srcn inn 1k
vminp inp_m inp 0

vdd vdd 0 dc {vdd} ac {acsup}

.control
* settle the fallback operating point
* When Newton and stepping fail (seen at slow_cold), ngspice finds the operating point by a transient.
* It runs 500 us, as the DC path (5 MOhm with up to 12.5 pF) needs about 300 us to settle. Its own
* shorter fallback stopped with "timestep too small" on the reduced extraction, and so did this one
* with the supplies switched on at once (two mismatch samples at slow_cold), so they ramp over 100 us.
optran 1 1 1 100n 500u 100u

set failed = 0
set aclist = ( )

foreach b 1 0
  alterparam bitv=$b
  alterparam acin=0
  alterparam acsup=0

  * Balance the DAC by its DC input, first from the leg current, then on v1
  let firstguess = 0.8*$b - 0.4
  alterparam vbal=$&firstguess
  reset
  op
  let rleg = (v(srcp) - v(vgp))/i(vminp)
  let firstbal = -2*i(vmdacp)*rleg
  set bal = "$&firstbal"
  set stride = 0.005
  set lastsign = 0
  set step = 0
  while $step < 20
    alterparam vbal=$bal
    reset
    op
    let v1 = v(v1p) - v(v1n)
    if abs(v1) < 0.002
      break
    end
    let rleg = (v(srcp) - v(vgp))/i(vminp)
    if abs(v1) < 0.5
      let nextbal = $bal - v1*rleg/5e6
    else
      * Widen the step while v1 keeps its sign, and narrow it once the sign flips.
      let direction = v1/abs(v1)
      if $lastsign = 0
        let nextstride = $stride
      else
        if direction = $lastsign
          let nextstride = 2*$stride
        else
          let nextstride = $stride/2
        end
      end
      set stride = "$&nextstride"
      set lastsign = "$&direction"
      let nextbal = $bal - $stride*direction
    end
    set bal = "$&nextbal"
    let nextstep = $step + 1
    set step = "$&nextstep"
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

  * Sweep the differential input transfer
  alterparam acin=1
  alterparam acsup=0
  reset
  ac dec 10 10 20k
  let hin = v(v1p) - v(v1n)
  set aclist = ( $aclist $curplot )

  * Sweep the supply transfer
  alterparam acin=0
  alterparam acsup=1
  reset
  ac dec 10 10 20k
  let hsup = v(v1p) - v(v1n)
  set aclist = ( $aclist $curplot )
end

if $failed = 0
  * Collect the transfers of both states, bit = 1 first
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
