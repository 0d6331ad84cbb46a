Search-edge limit switched off, at the first integrator

.param bitv=1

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

* Build two first integrators at code 7 with their own bias, calibration off, one with the limit attached and off
vsecond v2cm 0 {vdd/2}
vcode1 c1 0 {vdd}
vcode0 c0 0 0
vcaloff caloff 0 0
xbiasa iba iba2 iba3 vcma vdd 0 bias
xbiasb ibb ibb2 ibb3 vcmb vdd 0 bias
xloada2 iba2 iba2 0 0 sg13_lv_nmos w=2u l=1u
xloada3 iba3 iba3 0 0 sg13_lv_nmos w=2u l=1u
xloadb2 ibb2 ibb2 0 0 sg13_lv_nmos w=2u l=1u
xloadb3 ibb3 ibb3 0 0 sg13_lv_nmos w=2u l=1u
vinpa srcpa 0 dc 0.6 ac 0
vinna srcna 0 dc 0.6 ac 0 180
vinpb srcpb 0 dc 0.6 ac 0
vinnb srcnb 0 dc 0.6 ac 0 180
rinpa srcpa inpa 1k
rinna srcna inna 1k
rinpb srcpb inpb 1k
rinnb srcnb innb 1k
xinta inpa inna vgpa vgna v1pa v1na v2cm v2cm c1 c1 c1 c0 caloff vcma iba vdd 0 integrator1
xintb inpb innb vgpb vgnb v1pb v1nb v2cm v2cm c1 c1 c1 c0 caloff vcmb ibb vdd 0 integrator1
xlimoff v1pa v1na lvgpa lvgna iref_snk caloff vdd 0 limit
vleakp lvgpa vgpa 0
vleakn lvgna vgna 0

* Give each array a DC path, in the bench only, as in the PSRR bench
* Newton and every stepping fail with the 5 MOhm paths closed from the start (slow_cold), so the
* control block brings them in by a DC sweep of their strength from 0 to 1. At zero strength each
* path's series source takes all of v1 and a differential clamp of 1 MOhm holds v1, and both fade out
* by full strength, where the bench is the same as with plain resistors.
vstrength strength 0 1
rdcpa v1na pathvgpa 5meg
rdcna v1pa pathvgna 5meg
bpathvgpa pathvgpa vgpa v = (1-v(strength))*(v(v1na)-v(vgpa))
bpathvgna pathvgna vgna v = (1-v(strength))*(v(v1pa)-v(vgna))
rdcpb v1nb pathvgpb 5meg
rdcnb v1pb pathvgnb 5meg
bpathvgpb pathvgpb vgpb v = (1-v(strength))*(v(v1nb)-v(vgpb))
bpathvgnb pathvgnb vgnb v = (1-v(strength))*(v(v1pb)-v(vgnb))
bclampvgpa vgpa 0 i = (1-v(strength))*(v(v1pa)-v(v1na))/2meg
bclampvgna vgna 0 i = (1-v(strength))*(v(v1na)-v(v1pa))/2meg
bclampvgpb vgpb 0 i = (1-v(strength))*(v(v1pb)-v(v1nb))/2meg
bclampvgnb vgnb 0 i = (1-v(strength))*(v(v1nb)-v(v1pb))/2meg

* nodesets from the end of that sweep, left out before it
* Newton from the sweep's end needs them on the inner nets of every block (OTA1 by the extraction's
* names), where the other benches need only OTA1 and the ports.
.param continued=0 ns0=0 ns1=0 ns2=0 ns3=0 ns4=0 ns5=0 ns6=0 ns7=0 ns8=0 ns9=0 ns10=0 ns11=0 ns12=0
+ ns13=0 ns14=0 ns15=0 ns16=0 ns17=0 ns18=0 ns19=0 ns20=0 ns21=0 ns22=0 ns23=0 ns24=0 ns25=0 ns26=0
+ ns27=0 ns28=0 ns29=0 ns30=0 ns31=0 ns32=0 ns33=0 ns34=0 ns35=0 ns36=0 ns37=0 ns38=0 ns39=0 ns40=0
+ ns41=0 ns42=0 ns43=0 ns44=0 ns45=0 ns46=0 ns47=0 ns48=0 ns49=0 ns50=0 ns51=0 ns52=0 ns53=0 ns54=0
+ ns55=0 ns56=0 ns57=0 ns58=0 ns59=0 ns60=0 ns61=0 ns62=0 ns63=0 ns64=0 ns65=0 ns66=0 ns67=0 ns68=0
+ ns69=0 ns70=0 ns71=0 ns72=0 ns73=0 ns74=0 ns75=0 ns76=0 ns77=0 ns78=0 ns79=0 ns80=0 ns81=0 ns82=0
+ ns83=0 ns84=0 ns85=0 ns86=0 ns87=0 ns88=0 ns89=0 ns90=0 ns91=0 ns92=0 ns93=0 ns94=0 ns95=0 ns96=0
+ ns97=0 ns98=0 ns99=0 ns100=0 ns101=0 ns102=0 ns103=0 ns104=0 ns105=0 ns106=0 ns107=0 ns108=0
+ ns109=0 ns110=0 ns111=0 ns112=0 ns113=0 ns114=0 ns115=0 ns116=0 ns117=0 ns118=0 ns119=0 ns120=0
+ ns121=0 ns122=0 ns123=0 ns124=0 ns125=0 ns126=0 ns127=0 ns128=0 ns129=0 ns130=0 ns131=0 ns132=0
+ ns133=0 ns134=0 ns135=0 ns136=0 ns137=0 ns138=0 ns139=0 ns140=0 ns141=0 ns142=0 ns143=0 ns144=0
+ ns145=0 ns146=0 ns147=0 ns148=0 ns149=0 ns150=0 ns151=0 ns152=0 ns153=0 ns154=0 ns155=0 ns156=0 ns157=0 ns158=0 ns159=0 ns160=0 ns161=0 ns162=0
.if (continued == 1)
.nodeset v(vcm)={ns0} v(ib_ota1)={ns1} v(ib_ota2)={ns2} v(ib_ref)={ns3} v(iref_src)={ns4}
+ v(iref_snk)={ns5} v(rin_mid)={ns6} v(iba)={ns7} v(ibb)={ns8} v(vcma)={ns9} v(vcmb)={ns10}
+ v(vgpa)={ns11} v(vgna)={ns12} v(v1pa)={ns13} v(v1na)={ns14} v(vgpb)={ns15} v(vgnb)={ns16}
+ v(v1pb)={ns17} v(v1nb)={ns18} v(xinta.xamp_cmfb)={ns19} v(xintb.xamp_cmfb)={ns20}
+ v(xinta.xamp_cmtail)={ns21} v(xintb.xamp_cmtail)={ns22} v(xinta.xamp_loadn)={ns23}
+ v(xintb.xamp_loadn)={ns24} v(xinta.xamp_loadp)={ns25} v(xintb.xamp_loadp)={ns26}
+ v(xinta.xamp_nbias)={ns27} v(xintb.xamp_nbias)={ns28} v(xinta.xamp_pbias)={ns29}
+ v(xintb.xamp_pbias)={ns30} v(xinta.xamp_pload)={ns31} v(xintb.xamp_pload)={ns32}
+ v(xinta.xamp_reference)={ns33} v(xintb.xamp_reference)={ns34} v(xinta.xamp_sense)={ns35}
+ v(xintb.xamp_sense)={ns36} v(xinta.xamp_sourcen)={ns37} v(xintb.xamp_sourcen)={ns38}
+ v(xinta.xamp_sourcep)={ns39} v(xintb.xamp_sourcep)={ns40} v(xinta.xamp_stage1n)={ns41}
+ v(xintb.xamp_stage1n)={ns42} v(xinta.xamp_stage1p)={ns43} v(xintb.xamp_stage1p)={ns44}
+ v(xinta.xamp_tail)={ns45} v(xintb.xamp_tail)={ns46} v(xinta.xamp_zeron)={ns47}
+ v(xintb.xamp_zeron)={ns48} v(xinta.xamp_zerop)={ns49} v(xintb.xamp_zerop)={ns50}
+ v(xbias.pg)={ns51} v(xbiasa.pg)={ns52} v(xbiasb.pg)={ns53} v(xbias.pc)={ns54} v(xbiasa.pc)={ns55}
+ v(xbiasb.pc)={ns56} v(xbias.nb)={ns57} v(xbiasa.nb)={ns58} v(xbiasb.nb)={ns59} v(xbias.ng)={ns60}
+ v(xbiasa.ng)={ns61} v(xbiasb.ng)={ns62} v(xlimoff.cal_b)={ns63} v(xlimoff.da)={ns64}
+ v(xlimoff.db)={ns65} v(xlimoff.ea)={ns66} v(xlimoff.eb)={ns67} v(xlimoff.ga)={ns68}
+ v(xlimoff.gb)={ns69} v(xlimoff.gr)={ns70} v(xlimoff.ng)={ns71} v(xlimoff.oa1)={ns72}
+ v(xlimoff.oa2)={ns73} v(xlimoff.ob1)={ns74} v(xlimoff.ob2)={ns75} v(xlimoff.pa)={ns76}
+ v(xlimoff.pl)={ns77} v(xlimoff.pr)={ns78} v(xlimoff.qa)={ns79} v(xlimoff.qb)={ns80}
+ v(xlimoff.sa)={ns81} v(xlimoff.sb)={ns82} v(xlimoff.snkn)={ns83} v(xlimoff.snkp)={ns84}
+ v(xlimoff.srcn)={ns85} v(xlimoff.srcp)={ns86} v(xlimoff.ta)={ns87} v(xlimoff.tb)={ns88}
+ v(xlimoff.ua)={ns89} v(xlimoff.ub)={ns90} v(xlimoff.xa)={ns91} v(xlimoff.xb)={ns92}
+ v(xlimoff.xpd)={ns93} v(xlimoff.xr)={ns94} v(xlimoff.ya)={ns95} v(xlimoff.yb)={ns96}
+ v(xref.dl)={ns97} v(xref.ea)={ns98} v(xref.eb)={ns99} v(xref.gd)={ns100} v(xref.gdg)={ns101}
+ v(xref.gs)={ns102} v(xref.gsg)={ns103} v(xref.ib_lo)={ns104} v(xref.kick)={ns105}
+ v(xref.na)={ns106} v(xref.nag)={ns107} v(xref.pcc)={ns108} v(xref.pg)={ns109} v(xref.prt)={ns110}
+ v(xref.rx)={ns111} v(xref.ta)={ns112} v(xref.tail)={ns113} v(xref.tap)={ns114} v(xref.tb)={ns115}
+ v(xref.va)={ns116} v(xref.vb)={ns117} v(xref.x1)={ns118} v(xref.x2)={ns119} v(xref.x3)={ns120}
+ v(xref.x4)={ns121} v(xref.xn)={ns122} v(xref.xs)={ns123} v(xref.y3)={ns124} v(xref.y4)={ns125}
+ v(xref.ya)={ns126} v(xref.yb)={ns127} v(xref.ys)={ns128} v(xdac.cal_b)={ns129} v(xdac.cn)={ns130}
+ v(xdac.cp)={ns131} v(xdac.gd)={ns132} v(xdac.gdg)={ns133} v(xdac.gs)={ns134} v(xdac.gsg)={ns135}
+ v(xdac.ng)={ns136} v(xdac.pa)={ns137} v(xdac.pd)={ns138} v(xdac.sn)={ns139} v(xdac.sp)={ns140}
+ v(xdac.xcn)={ns141} v(xdac.xcp)={ns142} v(xdac.xnd)={ns143} v(xdac.xns)={ns144}
+ v(xdac.xpd)={ns145} v(xdac.xps)={ns146}
+ v(xdac.pa2)={ns147} v(xdac.pa2_f)={ns148} v(xdac.pd2)={ns149} v(xdac.pk_src)={ns150} v(xdac.xk)={ns151}
+ v(xdac.xpk)={ns152} v(xdac.gk)={ns153} v(xdac.gkg)={ns154} v(xdac.nk)={ns155} v(xdac.ng2)={ns156}
+ v(xdac.ng2_f)={ns157} v(xdac.xk2)={ns158} v(xdac.xpn)={ns159} v(xdac.tm)={ns160} v(xdac.byp)={ns161}
+ v(xdac.bypb)={ns162}
.endif

* Power the blocks
vsup vdd 0 dc {vdd} ac 0

.control
* keep the transient fallback for the start of the continuation
* Gmin stepping at zero strength can still fail (one offset mismatch sample at slow_cold), and
* ngspice's own short fallback then stopped with "timestep too small". The sweep and the final Newton
* solve do not depend on where this fallback ends.
optran 1 1 1 100n 500u 100u

set failed = 0

* Reach the operating point by continuation
set nodes = ( vcm ib_ota1 ib_ota2 ib_ref iref_src iref_snk rin_mid iba ibb vcma vcmb vgpa vgna v1pa v1na vgpb vgnb v1pb v1nb )
foreach inner cmfb cmtail loadn loadp nbias pbias pload reference sense sourcen sourcep stage1n stage1p tail zeron zerop
  set nodes = ( $nodes xinta.xamp_$inner xintb.xamp_$inner )
end
foreach inner pg pc nb ng
  set nodes = ( $nodes xbias.$inner xbiasa.$inner xbiasb.$inner )
end
foreach inner cal_b da db ea eb ga gb gr ng oa1 oa2 ob1 ob2 pa pl pr qa qb sa sb snkn snkp srcn srcp ta tb ua ub xa xb xpd xr ya yb
  set nodes = ( $nodes xlimoff.$inner )
end
foreach inner dl ea eb gd gdg gs gsg ib_lo kick na nag pcc pg prt rx ta tail tap tb va vb x1 x2 x3 x4 xn xs y3 y4 ya yb ys
  set nodes = ( $nodes xref.$inner )
end
foreach inner cal_b cn cp gd gdg gs gsg ng pa pd sn sp xcn xcp xnd xns xpd xps pa2 pa2_f pd2 pk_src xk xpk gk gkg nk ng2 ng2_f xk2 xpn tm byp bypb
  set nodes = ( $nodes xdac.$inner )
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
let endpa = {$sweep}.v(v1pa)
let endpb = {$sweep}.v(v1pb)
let drift = abs(v(v1pa)-endpa[20]) + abs(v(v1pb)-endpb[20])
if drift > 1e-3
  echo "limitoff: operating point left the end of the continuation"
  set failed = 1
end
if abs(v(rin_top) - 1) > 1e-6 or abs(i(vrin_top) + i(vrin_bot)) > 1e-3*abs(i(vrin_bot))
  echo "limitoff: operating point is not DC"
  set failed = 1
end
if $failed = 1
  * Stop here, as every later analysis would start from the same wrong point.
  quit 1
end
let rin = 0.4/i(vrin_bot)
set rinv = "$&rin"

* Check the integrators' operating points and the limit's leakage
let offa = abs(v(v1pa) - v(v1na))
let offb = abs(v(v1pb) - v(v1nb))
let cma = abs((v(v1pa) + v(v1na))/2 - v(vcma))
let leak_p_na = 1e9*i(vleakp)
let leak_n_na = 1e9*i(vleakn)
echo "limitoff: v1 offsets $&offa V and $&offb V, common mode off by $&cma V"
echo "limitoff: current into vgp $&leak_p_na nA, into vgn $&leak_n_na nA"
let leak_worst = abs(leak_p_na)
if abs(leak_n_na) > leak_worst
  let leak_worst = abs(leak_n_na)
end
set leak = "$&leak_worst"
if offa > 0.05 or offb > 0.05 or cma > 0.05
  echo "limitoff: operating point check of the integrators failed"
  set failed = 1
end

* Sweep the input transfer of both integrators
alter vinpa acmag=0.5
alter vinna acmag=0.5
alter vinpb acmag=0.5
alter vinnb acmag=0.5
ac dec 10 10 20k
let hina = v(v1pa) - v(v1na)
let hinb = v(v1pb) - v(v1nb)
set acin = $curplot

* Sweep the supply transfer of the off-state currents
alter vinpa acmag=0
alter vinna acmag=0
alter vinpb acmag=0
alter vinnb acmag=0
alter vsup acmag=1
ac dec 10 10 20k
let leaksup = abs(i(vleakp))
if vecmax(abs(i(vleakn))) > vecmax(leaksup)
  let leaksup = abs(i(vleakn))
end
set acsup = $curplot

if $failed = 0
  let ina = {$acin}.hina
  let inb = {$acin}.hinb
  let leaksup = {$acsup}.leaksup
  let gain_change_db = db(abs(ina[0])) - db(abs(inb[0]))
  let psrr_limit_db = -vecmax(db(leaksup*$rinv))
  let psrr_change_db = 20*log10(1 + 10^((50 - psrr_limit_db)/20))
  let leak_na = $leak
  echo "limitoff: input transfer at 10 Hz changes by $&gain_change_db dB"
  echo "limitoff: supply current at one virtual ground alone gives $&psrr_limit_db dB of PSRR, which takes at most $&psrr_change_db dB from a 50 dB one"
  echo "gain_change_db = $&gain_change_db"
  echo "psrr_limit_db = $&psrr_limit_db"
  echo "psrr_change_db = $&psrr_change_db"
  echo "leak_na = $&leak_na"
end
.endc
.end
