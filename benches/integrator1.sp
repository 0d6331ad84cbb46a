* First integrator loop gain and margins at one code

* supply power, vcm and bias
* The bias input gets 100 MOhm across its ideal source, as a real mirror output would have, so
* the operating point converges at slow_cold.
vsupply vdd 0 {vdd}
vcmref vcmdc 0 {vdd/2}
vcmac vcm vcmdc dc 0 ac 0
vsecond v2cm 0 {vdd/2}
ibias vdd ib 5u
rbias vdd ib 100meg

* feed the inputs at 0.6 V through 1 kOhm per leg
vin source 0 0.6
rsourcep source inp 1k
rsourcen source inn 1k

* set the code bits, calibration off
vd0 d0 0 {vdd*(code-2*floor(code/2))}
vd1 d1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vd2 d2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vd3 d3 0 {vdd*floor(code/8)}
vcal cal 0 0

xdut inp inn vgp vgn v1p v1n v2cm v2cm d0 d1 d2 d3 cal vcm ib vdd 0 integrator1

* load with the DAC output capacitance and the next stage
cdacp vgp 0 50f
cdacn vgn 0 50f
cloadp v1p 0 0.5p
cloadn v1n 0 0.5p

* give the loop a DC path, bench only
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

* prepare differential test currents
igroundtest vgn vgp dc 0 ac 0
ioutputtest v1n v1p dc 0 ac 0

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

* check the operating point
op
let endp = {$sweep}.v(v1p)
let endn = {$sweep}.v(v1n)
let drift = abs(v(v1p)-endp[20]) + abs(v(v1n)-endn[20])
if drift > 1e-3
  echo "operating point check failed: op left the end of the continuation"
  quit 1
end
let offsetp = abs(v(v1p)-v(vcm))
let offsetn = abs(v(v1n)-v(vcm))
let supply_ua = -i(vsupply)*1e6
print offsetp offsetn supply_ua
if offsetp > 0.05
  echo "operating point check failed: v1p off vcm"
  quit 1
end
if offsetn > 0.05
  echo "operating point check failed: v1n off vcm"
  quit 1
end

* inject at the virtual grounds, at the outputs, then on vcm
* The sweeps stop at 200 MHz, ten times the loop crossover.
alter igroundtest acmag=1
ac dec 20 1 200meg
alter igroundtest acmag=0
alter ioutputtest acmag=1
ac dec 20 1 200meg
alter ioutputtest acmag=0
alter vcmac acmag=1
ac dec 20 1 200meg

* solve the two-port for the loop gain
* The two injections fix the feedback network and the amplifier as a two-port. The loop gain follows
* as if the loop were broken at the amplifier input, and equals Middlebrook's double injection there.
let g1 = ac1.v(vgp)-ac1.v(vgn)
let o1 = ac1.v(v1p)-ac1.v(v1n)
let g2 = ac2.v(vgp)-ac2.v(vgn)
let o2 = ac2.v(v1p)-ac2.v(v1n)
let beta = g2/o2
let feedback = 1/(g1/beta-o1)
let output = 1/(o2-o1*g2/g1)
let drive = output*o1/g1-feedback
let amplifier = drive/(output-feedback*beta)
let loop = -beta*amplifier

* read the differential margin and the amplifier gain
let loop_db = db(loop)
let loop_phase = cph(loop)*180/pi
let loop_phase = loop_phase-360*floor((loop_phase[0]+180)/360)
meas ac ugf_hz when loop_db=0
meas ac ugf_phase find loop_phase at=ugf_hz
let amplifier_db = db(amplifier)
meas ac dc_gain find amplifier_db at=1
meas ac gain_1mhz find amplifier_db at=1e6

* read the common-mode margin
* The output common mode follows vcm as T/(1+T). The bench's DC path closes a weak positive
* common-mode loop through the input pair's tail, so T can start at 180 degrees, and the margin
* is read as the angle between T and -1 at the last crossover.
let follow = (v(v1p)+v(v1n))/2
let cm_loop = follow/(1-follow)
let cm_db = db(cm_loop)
let cm_phase = ph(cm_loop)*180/pi
meas ac cm_ugf_hz when cm_db=0 fall=last
meas ac cm_ugf_phase find cm_phase at=cm_ugf_hz

* print the figures
let gain_db = dc_gain
let phase_margin_deg = 180+ugf_phase
let cm_phase_margin_deg = 180-abs(cm_ugf_phase)
let ugf_mhz = ugf_hz/1e6
let gbw_mhz = 10^(gain_1mhz/20)
let cm_ugf_mhz = cm_ugf_hz/1e6
print ugf_mhz gbw_mhz cm_ugf_mhz
print gain_db phase_margin_deg cm_phase_margin_deg
.endc
.end
