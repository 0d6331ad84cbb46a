* Resonator zero of the first integrator against its RC product

* supplies, references and bias
vsupply vdd 0 {vdd}
vcm vcm 0 {vdd/2}
ibias vdd ib 5u

* differential input and second-integrator output, each around vcm
vinp sourcep 0 dc {vdd/2} ac 0
vinn sourcen 0 dc {vdd/2} ac 0
rsourcep sourcep inp 1k
rsourcen sourcen inn 1k
vv2p v2p 0 dc {vdd/2} ac 0
vv2n v2n 0 dc {vdd/2} ac 0

* nominal code 7, calibration off
vd0 d0 0 {vdd}
vd1 d1 0 {vdd}
vd2 d2 0 {vdd}
vd3 d3 0 0
vcal cal 0 0

xdut inp inn vgp vgn v1p v1n v2p v2n d0 d1 d2 d3 cal vcm ib vdd 0 integrator1

* DAC output capacitance and next-stage load
cdacp vgp 0 50f
cdacn vgn 0 50f
cloadp v1p 0 0.5p
cloadn v1n 0 0.5p

* DC path for the operating point, bench only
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
+ ns13=0 ns14=0 ns15=0 ns16=0 ns17=0 ns18=0 ns19=0 ns20=0
.if (continued == 1)
.nodeset v(ib)={ns0} v(vgp)={ns1} v(vgn)={ns2} v(v1p)={ns3} v(v1n)={ns4} v(xdut.xamp_cmfb)={ns5}
+ v(xdut.xamp_cmtail)={ns6} v(xdut.xamp_loadn)={ns7} v(xdut.xamp_loadp)={ns8}
+ v(xdut.xamp_nbias)={ns9} v(xdut.xamp_pbias)={ns10} v(xdut.xamp_pload)={ns11}
+ v(xdut.xamp_reference)={ns12} v(xdut.xamp_sense)={ns13} v(xdut.xamp_sourcen)={ns14}
+ v(xdut.xamp_sourcep)={ns15} v(xdut.xamp_stage1n)={ns16} v(xdut.xamp_stage1p)={ns17}
+ v(xdut.xamp_tail)={ns18} v(xdut.xamp_zeron)={ns19} v(xdut.xamp_zerop)={ns20}
.endif

* second integrator gain Cs/Ci = 0.172, a capacitor ratio that holds at every corner
.control
* keep the transient fallback for the start of the continuation
* Gmin stepping at zero strength can still fail (one offset mismatch sample at slow_cold), and
* ngspice's own short fallback then stopped with "timestep too small". The sweep and the final Newton
* solve do not depend on where this fallback ends.
optran 1 1 1 100n 500u 100u

* reach the operating point by continuation
set nodes = ( ib vgp vgn v1p v1n )
foreach inner cmfb cmtail loadn loadp nbias pbias pload reference sense sourcen sourcep stage1n stage1p tail zeron zerop
  set nodes = ( $nodes xdut.xamp_$inner )
end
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
  echo "operating point check failed: op left the end of the continuation"
  quit 1
end
if abs(v(v1p)-v(vcm)) > 0.05 | abs(v(v1n)-v(vcm)) > 0.05
  echo "operating point check failed: v1 off vcm"
  quit 1
end

* input path, then resonator path
alter vinp acmag=0.5
alter vinn acmag=-0.5
ac lin 1 100k 100k
alter vinp acmag=0
alter vinn acmag=0
alter vv2p acmag=0.5
alter vv2n acmag=-0.5
ac lin 1 100k 100k

* tau = R C and Rg C; the resonator must subtract from v1
let input = ac1.v(v1p)-ac1.v(v1n)
let feedback = ac2.v(v1p)-ac2.v(v1n)
let tau_input = 1/(2*pi*1e5*mag(input))
let tau_resonator = 1/(2*pi*1e5*mag(feedback))
let resonator_sign = real(feedback/input)/abs(real(feedback/input))
let zero_hz = sqrt(0.172/(390.625e-9*tau_resonator))/(2*pi)
let zero_sqrt_rc = zero_hz*sqrt(tau_input)
let rc_ns = tau_input*1e9
print resonator_sign rc_ns zero_hz zero_sqrt_rc
.endc
.end
