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
rdcp v1n vgp 5meg
rdcn v1p vgn 5meg

* drive the sensor inputs through 1 kOhm per leg
vinp srcp 0 dc 0.6 ac 0.5
vinn srcn 0 dc 0.6 ac 0.5 180
rinp srcp inp 1k
rinn srcn inn 1k

vdd vdd 0 {vdd}

.control
* settle the fallback operating point
* When Newton and stepping fail (seen at slow_cold), ngspice finds the operating point by a transient.
* It runs 500 us, as the DC path (5 MOhm with up to 12.5 pF) needs about 300 us to settle. Its own
* shorter fallback stopped with "timestep too small" on the reduced extraction.
optran 1 1 1 100n 500u 0

set failed = 0
set aclist = ( )

foreach mode 0 1
  alterparam calv=$mode
  reset

  * check the operating point
  op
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
