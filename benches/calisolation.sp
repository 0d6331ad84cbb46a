First integrator isolation from the input during calibration

.param calv=0
.option method=gear reltol=1e-4

* bias the integrator
xbias ib_ota1 ib_ota2 ib_ref vcm vdd 0 bias
xload2 ib_ota2 ib_ota2 0 0 sg13_lv_nmos w=2u l=1u
xload3 ib_ref ib_ref 0 0 sg13_lv_nmos w=2u l=1u

* set code 7, the second integrator resting at vcm
ecal cal 0 vdd 0 {calv}
xint inp inn vgp vgn v1p v1n vcm vcm vdd vdd vdd 0 cal vcm ib_ota1 vdd 0 integrator1

* load the virtual grounds with the DAC output capacitance
cdacp vgp 0 50f
cdacn vgn 0 50f

* give each array a DC path, in the bench only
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
+ ns13=0 ns14=0 ns15=0 ns16=0 ns17=0 ns18=0 ns19=0 ns20=0 ns21=0 ns22=0 ns23=0 ns24=0 ns25=0
.if (continued == 1)
.nodeset v(ib_ota1)={ns0} v(vcm)={ns1} v(vgp)={ns2} v(vgn)={ns3} v(v1p)={ns4} v(v1n)={ns5}
+ v(xbias.pg)={ns6} v(xbias.pc)={ns7} v(xbias.nb)={ns8} v(xbias.ng)={ns9} v(xint.xamp_cmfb)={ns10}
+ v(xint.xamp_cmtail)={ns11} v(xint.xamp_loadn)={ns12} v(xint.xamp_loadp)={ns13}
+ v(xint.xamp_nbias)={ns14} v(xint.xamp_pbias)={ns15} v(xint.xamp_pload)={ns16}
+ v(xint.xamp_reference)={ns17} v(xint.xamp_sense)={ns18} v(xint.xamp_sourcen)={ns19}
+ v(xint.xamp_sourcep)={ns20} v(xint.xamp_stage1n)={ns21} v(xint.xamp_stage1p)={ns22}
+ v(xint.xamp_tail)={ns23} v(xint.xamp_zeron)={ns24} v(xint.xamp_zerop)={ns25}
.endif

* drive the sensor inputs through 1 kOhm per leg
vinp srcp 0 dc 0.6 ac 0.5
vinn srcn 0 dc 0.6 ac 0.5 180
rinp srcp inp 1k
rinn srcn inn 1k

vdd vdd 0 {vdd}

.control
* keep the transient fallback for the start of the continuation
* Gmin stepping at zero strength can still fail (one offset mismatch sample at slow_cold), and
* ngspice's own short fallback then stopped with "timestep too small". The sweep and the final Newton
* solve do not depend on where this fallback ends.
optran 1 1 1 100n 500u 100u

set failed = 0
set aclist = ( )

set nodes = ( ib_ota1 vcm vgp vgn v1p v1n xbias.pg xbias.pc xbias.nb xbias.ng )
foreach inner cmfb cmtail loadn loadp nbias pbias pload reference sense sourcen sourcep stage1n stage1p tail zeron zerop
  set nodes = ( $nodes xint.xamp_$inner )
end

foreach mode 0 1
  alterparam calv=$mode

  * reach the operating point by continuation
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

  * check the operating point
  op
  let endp = {$sweep}.v(v1p)
  let endn = {$sweep}.v(v1n)
  let drift = abs(v(v1p)-endp[20]) + abs(v(v1n)-endn[20])
  if drift > 1e-3
    echo "calisolation: cal=$mode operating point left the end of the continuation"
    set failed = 1
  end
  let offp = v(v1p) - v(vcm)
  let offn = v(v1n) - v(vcm)
  echo "calisolation: cal=$mode v1p-vcm $&offp V, v1n-vcm $&offn V"
  if abs(offp) > 0.05 or abs(offn) > 0.05
    echo "calisolation: cal=$mode operating point check failed"
    set failed = 1
  end

  * sweep the input transfer
  ac dec 10 10 20k
  let h = v(v1p) - v(v1n)
  set aclist = ( $aclist $curplot )
end

if $failed = 0
  * compare the two modes
  set normal = $aclist[1]
  set calibration = $aclist[2]
  let hnormal = {$normal}.h
  let hcal = {$calibration}.h
  let gain_normal = db(hnormal)
  let gain_cal = db(hcal)
  let low_normal = gain_normal[0]
  let low_cal = gain_cal[0]
  echo "calisolation: at 10 Hz normal $&low_normal dB, calibration $&low_cal dB"
  let isolation_db = vecmin(db(abs(hnormal)/abs(hcal)))
  echo "isolation_db = $&isolation_db"
end
.endc
.end
