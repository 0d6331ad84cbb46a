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
rdcpa v1na vgpa 5meg
rdcna v1pa vgna 5meg
rdcpb v1nb vgpb 5meg
rdcnb v1pb vgnb 5meg

* Power the blocks
vsup vdd 0 dc {vdd} ac 0

.control
set failed = 0

* Settle the operating point
* The integrators' 5 MOhm DC paths defeat Newton and stepping, so ngspice falls back to a transient of
* 500 us, as the integrator bench did on the schematic. Its own shorter fallback stops with "timestep too
* small" on the extracted netlist. A fallback that stops while sources still ramp leaves the input leg off
* its sources or unbalanced, and then the run fails.
optran 1 1 1 100n 500u 0
op
if abs(v(rin_top) - 1) > 1e-6 or abs(i(vrin_top) + i(vrin_bot)) > 1e-3*abs(i(vrin_bot))
  echo "limitoff: operating point is not DC"
  set failed = 1
end
if $failed = 1
  * Stop here: every later analysis would take the same fallback and fail the same way.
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
