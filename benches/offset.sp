First integrator input-referred offset with DAC

.param bitv=1 input=0.8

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

* Feed the differential input vdiff around 0.6 V through 1 kOhm per leg
vdiff diff 0 {input}
vincm incm 0 0.6
einp srcp incm diff 0 0.5
einn srcn incm diff 0 -0.5
rinp srcp inp_m 1k
rinn srcn inn 1k
vminp inp_m inp 0

vdd vdd 0 {vdd}

.control
* keep the transient fallback for the start of the continuation
* Gmin stepping at zero strength can still fail (one offset mismatch sample at slow_cold), and
* ngspice's own short fallback then stopped with "timestep too small". The sweep and the final Newton
* solve do not depend on where this fallback ends.
optran 1 1 1 100n 500u 100u

set failed = 0
set nodes = ( ib_ota1 vcm vgp vgn v1p v1n iref_src iref_snk xbias.pg xbias.pc xbias.nb xbias.ng )
foreach inner cmfb cmtail loadn loadp nbias pbias pload reference sense sourcen sourcep stage1n stage1p tail zeron zerop
  set nodes = ( $nodes xint.xamp_$inner )
end

foreach b 1 0
  alterparam bitv=$b

  * Estimate the balance from the DAC's differential current at full scale
  * The operating point at full scale and the start of the sweeps at the estimate are each reached by
  * continuation.
  let guess = 1.6*$b - 0.8
  set input = "$&guess"
  foreach stage 0 1
    alterparam input=$input
    alterparam continued=0
    reset
    dc vstrength 0 1 0.05
    set start = $curplot
    set index = 0
    foreach node $nodes
      let final = v($node)[20]
      alterparam ns$index=$&final
      let next = $index+1
      set index = "$&next"
    end
    alterparam continued=1
    reset
    if $stage = 0
      op
      * v1 swings by about 0.5 V at full scale and settles there only to several millivolts, so the
      * check reads the virtual grounds, which carry the estimate.
      let endp = {$start}.v(vgp)
      let endn = {$start}.v(vgn)
      let drift = abs(v(vgp)-endp[20]) + abs(v(vgn)-endn[20])
      if drift > 1e-3
        echo "offset: bit=$b operating point left the end of the continuation"
        set failed = 1
      end
      let rleg = (v(srcp) - v(vgp))/i(vminp)
      let estimate = (i(vmdacn) - i(vmdacp))*rleg
      set estimate = "$&estimate"
      echo "offset: bit=$b Idac $&i(vmdacp) A and $&i(vmdacn) A, input leg $&rleg Ohm, balance near $estimate V"
      set input = "$estimate"
    end
  end

  * Sweep the input from the estimate both ways and find where v1 crosses zero
  * Each sweep starts near the balance and carries every point's solution to the next, since an op
  * from scratch far from the balance did not always converge at slow_cold. The DC path's gain is
  * about 50, so 25 mV each way spans v1 well past its linear range.
  set found = 0
  foreach way 1 -1
    let stop = $estimate + $way*0.025
    let stride = $way*2.5e-4
    dc vdiff $estimate $&stop $&stride
    let endp = {$start}.v(v1p)
    let endn = {$start}.v(v1n)
    * The sweep's first point is found by gmin stepping from the nodesets, and at the estimate the DC
    * path's gain of 50 leaves v1 settled only to a few tenths of a millivolt.
    let drift = abs(v(v1p)[0]-endp[20]) + abs(v(v1n)[0]-endn[20])
    if drift > 1e-3
      echo "offset: bit=$b sweep left the end of the continuation"
      set failed = 1
    end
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
