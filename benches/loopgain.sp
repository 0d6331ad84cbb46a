Loop gains of the bias, the reference and the DAC

.param bitv=1 calv=0

* bias the reference and load the other bias outputs with their users' diodes
xbias ib_ota1 ib_ota2 ib_ref vcm vdd 0 bias
vm_ota1 ib_ota1 d_ota1 0
vm_ota2 ib_ota2 d_ota2 0
xload1 d_ota1 d_ota1 0 0 sg13_lv_nmos w=2u l=1u
xload2 d_ota2 d_ota2 0 0 sg13_lv_nmos w=2u l=1u
xref ib_ref iref_src iref_snk vdd 0 reference

* hold the DAC outputs at virtual grounds of 0.6 V
xdac outp outn bit bitb cal iref_src iref_snk vdd 0 dac
voutp outp 0 0.6
voutn outn 0 0.6
ebit bit 0 vdd 0 {bitv}
ebitb bitb 0 vdd 0 {1-bitv}
ecal cal 0 vdd 0 {calv}

vdd vdd 0 {vdd}

* prepare a test current at the return side of each probe
* Each cell carries a 0 V source on every loop's feedback wire. The bench drives it, and these currents,
* for Middlebrook's double injection, which needs no DC break and takes every load as it is.
ibias_pg 0 xbias.pd dc 0 ac 0
ibias_ng 0 xbias.nd dc 0 ac 0
iref_pg 0 xref.ea dc 0 ac 0
iref_na 0 xref.na dc 0 ac 0
iref_gd 0 xref.gd dc 0 ac 0
iref_gs 0 xref.gs dc 0 ac 0
idac_pa 0 xdac.pd dc 0 ac 0
idac_snk 0 iref_snk dc 0 ac 0
idac_gd 0 xdac.gd dc 0 ac 0
idac_gs 0 xdac.gs dc 0 ac 0
idac_pa2 0 xdac.pd2 dc 0 ac 0
idac_ng2 0 xdac.nk dc 0 ac 0
idac_gk 0 xdac.gk dc 0 ac 0

.control
* list the loops: probe, return node, test current, figure group
* Groups: 1 bias diode and core loops, 2 reference error amplifier, 3 reference mirror diode and its
* regulated cascodes, 4 DAC diodes, filter-driver diodes and regulated cascodes.
set probes = ( v.xbias.vpg v.xbias.vng v.xref.vpg v.xref.vna v.xref.vgd v.xref.vgs v.xdac.vpa v.xdac.vsnk v.xdac.vgd v.xdac.vgs v.xdac.vpa2 v.xdac.vng2 v.xdac.vgk )
set returns = ( xbias.pd xbias.nd xref.ea xref.na xref.gd xref.gs xdac.pd iref_snk xdac.gd xdac.gs xdac.pd2 xdac.nk xdac.gk )
set tests = ( ibias_pg ibias_ng iref_pg iref_na iref_gd iref_gs idac_pa idac_snk idac_gd idac_gs idac_pa2 idac_ng2 idac_gk )
set groups = ( 1 1 2 3 3 3 4 4 4 4 4 4 4 )
set pm1 = 1e4
set pm2 = 1e4
set pm3 = 1e4
set pm4 = 1e4
set failed = 0

* run both bit states, then the calibration cell on, which shares the gate of M11
set bits = ( 1 0 1 )
set cals = ( 0 0 1 )
foreach state 1 2 3
  set b = $bits[$state]
  set c = $cals[$state]
  alterparam bitv=$b
  alterparam calv=$c
  reset

  * check the operating point
  * The ranges are those of the start-up and DAC benches; a regulation amplifier at a rail has no loop.
  op
  let ibias1 = i(vm_ota1)
  let ibias2 = i(vm_ota2)
  let idac = abs(i(voutn) - i(voutp))/2
  let vdiff = v(xref.va) - v(xref.vb)
  echo "loopgain: bit=$b cal=$c bias outputs $&ibias1 A and $&ibias2 A, Idac $&idac A, va-vb $&vdiff V"
  if ibias1 < 2e-6 or ibias1 > 12e-6 or ibias2 < 2e-6 or ibias2 > 12e-6
    echo "loopgain: bit=$b cal=$c bias not running"
    set failed = 1
  end
  if idac < 2e-6 or idac > 6e-6 or abs(vdiff) > 5e-3
    echo "loopgain: bit=$b cal=$c reference not in regulation"
    set failed = 1
  end
  foreach node xref.gd xref.gs xdac.gd xdac.gs xdac.gk
    let level = v($node)
    if level < 0.1 or level > v(vdd) - 0.1
      echo "loopgain: bit=$b cal=$c $node at $&level V, regulation amplifier at a rail"
      set failed = 1
    end
  end

  set kk = 1
  while $kk <= $#probes
    set probe = $probes[$kk]
    set ret = $returns[$kk]
    set test = $tests[$kk]
    set group = $groups[$kk]

    * inject a series voltage at the probe
    alter $probe acmag=1
    ac dec 20 1 10g
    alter $probe acmag=0
    * The probe holds v(return) - v(forward) at 1, so Tv = -v(return)/v(forward).
    let tv = v($ret)/(1 - v($ret))
    set vplot = $curplot

    * inject a current at its return side
    alter $test acmag=1
    ac dec 20 1 10g
    alter $test acmag=0
    * The probe carries the forward share of the test current, the rest returns.
    let iforward = i($probe)
    let ti = (1 - iforward)/iforward

    * combine the two into the loop gain
    let tvv = {$vplot}.tv
    let t = (tvv*ti - 1)/(tvv + ti + 2)
    let tdb = db(t)
    let tph = cph(t)*180/pi
    let tph = tph - 360*floor((tph[0] + 180)/360)

    * read the margin at every unity crossing
    let n = length(tdb)
    let m = n - 2
    set m = "$&m"
    let lo = tdb[0,$m]
    let hi = tdb[1,$m+1]
    let plo = tph[0,$m]
    let phi = tph[1,$m+1]
    let flo = frequency[0,$m]
    let mask = abs((lo ge 0) - (hi ge 0))
    let frac = lo/(lo - hi + 1 - mask)
    let margins = 180 + plo + frac*(phi - plo)
    let crossings = mean(mask)*length(mask)
    let margin = vecmin(margins*mask + 1e4*(1 - mask))
    let fcross = vecmax(real(flo)*mask)
    let tdc = tdb[0]
    let tsign = real(t[0])
    echo "loopgain: bit=$b cal=$c $probe T(0) $&tdc dB, $&crossings crossings, last near $&fcross Hz, margin $&margin deg"
    if tdc < 0 or tsign < 0 or crossings < 1
      echo "loopgain: bit=$b cal=$c $probe not a negative feedback loop crossing unity"
      set failed = 1
    end
    if $group = 1 and margin < $pm1
      set pm1 = "$&margin"
    end
    if $group = 2 and margin < $pm2
      set pm2 = "$&margin"
    end
    if $group = 3 and margin < $pm3
      set pm3 = "$&margin"
    end
    if $group = 4 and margin < $pm4
      set pm4 = "$&margin"
    end
    let knext = $kk + 1
    set kk = "$&knext"
  end
end

if $failed = 0
  echo "bias_pm_deg = $pm1"
  echo "reference_pm_deg = $pm2"
  echo "reference_mirror_pm_deg = $pm3"
  echo "dac_cascode_pm_deg = $pm4"
end
.endc
.end
