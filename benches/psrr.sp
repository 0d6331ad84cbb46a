First integrator PSRR with DAC

.param bitv=1 vbal=0.4 acin=0 acsup=0

* Bias the integrator and the reference
xbias ib_ota1 ib_ota2 ib_ref vcm vdd 0 bias
xload2 ib_ota2 ib_ota2 0 0 sg13_lv_nmos w=2u l=1u
xref ib_ref iref_src iref_snk vdd 0 reference

* Set code 7 with calibration off, the second integrator resting at vcm
xint inp inn vgp vgn v1p v1n vcm vcm vdd vdd vdd 0 0 vcm ib_ota1 vdd 0 integrator1

* Give each array a DC path, in the bench only
* Newton and every stepping fail with the 5 MOhm paths closed from the start (slow_cold), so the
* control block brings them in by a DC sweep of their strength from 0 to 1. At zero strength each
* path's series source takes all of v1 and a differential clamp of 1 MOhm holds v1, and both fade out
* by full strength, where the bench is the same as with plain resistors.
vstrength strength 0 1
rdcp v1n pathvgp 5meg
rdcn v1p pathvgn 5meg
bpathvgp pathvgp vgp v = (1-v(strength))*(v(v1n)-v(vgp))
bpathvgn pathvgn vgn v = (1-v(strength))*(v(v1p)-v(vgn))
bclampvgp vgp 0 i = (1-v(strength))*(v(v1p)-v(v1n))/2meg
bclampvgn vgn 0 i = (1-v(strength))*(v(v1n)-v(v1p))/2meg

* nodesets from the end of that sweep, left out before it
* Newton needs them on OTA1's inner nets (the extraction's names) as well as on the ports.
.param continued=0 ns0=0 ns1=0 ns2=0 ns3=0 ns4=0 ns5=0 ns6=0 ns7=0 ns8=0 ns9=0 ns10=0 ns11=0 ns12=0
+ ns13=0 ns14=0 ns15=0 ns16=0 ns17=0 ns18=0 ns19=0 ns20=0 ns21=0 ns22=0 ns23=0 ns24=0 ns25=0 ns26=0
+ ns27=0
.if (continued == 1)
.nodeset v(ib_ota1)={ns0} v(vcm)={ns1} v(vgp)={ns2} v(vgn)={ns3} v(v1p)={ns4} v(v1n)={ns5}
+ v(iref_src)={ns6} v(iref_snk)={ns7} v(xbias.pg)={ns8} v(xbias.pc)={ns9} v(xbias.nb)={ns10}
+ v(xbias.ng)={ns11} v(xint.xamp_cmfb)={ns12} v(xint.xamp_cmtail)={ns13} v(xint.xamp_loadn)={ns14}
+ v(xint.xamp_loadp)={ns15} v(xint.xamp_nbias)={ns16} v(xint.xamp_pbias)={ns17}
+ v(xint.xamp_pload)={ns18} v(xint.xamp_reference)={ns19} v(xint.xamp_sense)={ns20}
+ v(xint.xamp_sourcen)={ns21} v(xint.xamp_sourcep)={ns22} v(xint.xamp_stage1n)={ns23}
+ v(xint.xamp_stage1p)={ns24} v(xint.xamp_tail)={ns25} v(xint.xamp_zeron)={ns26}
+ v(xint.xamp_zerop)={ns27}
.endif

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
* keep the transient fallback for the start of the continuation
* Gmin stepping at zero strength can still fail (one offset mismatch sample at slow_cold), and
* ngspice's own short fallback then stopped with "timestep too small". The sweep and the final Newton
* solve do not depend on where this fallback ends.
optran 1 1 1 100n 500u 100u

set failed = 0
set aclist = ( )
set nodes = ( ib_ota1 vcm vgp vgn v1p v1n iref_src iref_snk xbias.pg xbias.pc xbias.nb xbias.ng )
foreach inner cmfb cmtail loadn loadp nbias pbias pload reference sense sourcen sourcep stage1n stage1p tail zeron zerop
  set nodes = ( $nodes xint.xamp_$inner )
end

foreach b 1 0
  alterparam bitv=$b
  alterparam acin=0
  alterparam acsup=0

  * Balance the DAC by its DC input, first from the leg current, then on v1
  * Each operating point is reached by continuation: the first at a guess gives the leg current, the
  * search steps the balance until v1 is within 2 mV, and the last is the one that the sweeps use.
  let firstguess = 0.8*$b - 0.4
  set bal = "$&firstguess"
  set phase = 0
  set step = 0
  while $phase < 3
    alterparam vbal=$bal
    alterparam continued=0
    reset
    dc vstrength 0 1 0.05
    set sweep = $curplot
    set index = 0
    foreach node $nodes
      let final = v($node)[20]
      alterparam ns$index=$&final
      let next = $index+1
      set index = "$&next"
    end
    alterparam continued=1
    reset
    op
    let endp = {$sweep}.v(v1p)
    let endn = {$sweep}.v(v1n)
    let drift = abs(v(v1p)-endp[20]) + abs(v(v1n)-endn[20])
    if drift > 1e-3
      echo "psrr: bit=$b operating point left the end of the continuation"
      set failed = 1
    end

    if $phase = 0
      let rleg = (v(srcp) - v(vgp))/i(vminp)
      let firstbal = -2*i(vmdacp)*rleg
      set bal = "$&firstbal"
      set stride = 0.005
      set lastsign = 0
      set phase = 1
    else
      if $phase = 2
        set phase = 3
      else
        let v1 = v(v1p) - v(v1n)
        if abs(v1) < 0.002
          set phase = 2
        else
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
          if $step = 20
            set phase = 2
          end
        end
      end
    end
  end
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
