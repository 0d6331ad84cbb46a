# Block decks of the model bench

# First integrator at a code with its bias, reference and static DAC, as the servo, integrator and tau
# decks place it. The input carries the DAC's static current around vcm, so the servo only takes up the
# mismatch. The servo sets v1 to a target at DC only, through a 1 F filter, so it is open in every AC and
# noise analysis, and its strength is a source that the servo deck sweeps from 0 to 1.
FIRST_INTEGRATOR = """xbias bias_ota1 bias_ota2 bias_ref vcm vdd 0 bias
vsense_ota1 bias_ota1 ib_ota1 0
vsense_ota2 bias_ota2 ib_ota2 0
vsense_ref bias_ref ib_ref 0
xload2 ib_ota2 ib_ota2 0 0 sg13_lv_nmos w=2u l=1u
xref ib_ref iref_src iref_snk vdd 0 reference

* code and calibration off
vd0 d0 0 {{vdd*(code-2*floor(code/2))}}
vd1 d1 0 {{vdd*(floor(code/2)-2*floor(code/4))}}
vd2 d2 0 {{vdd*(floor(code/4)-2*floor(code/8))}}
vd3 d3 0 {{vdd*floor(code/8)}}
xint inp inn vgp vgn v1p v1n vcm vcm d0 d1 d2 d3 0 vcm ib_ota1 vdd 0 integrator1

* DC path and servo, bench only
rdcp v1n vgp 5meg noisy=0
rdcn v1p vgn 5meg noisy=0
vtarget target 0 0
vstrength strength 0 1
bserr sin 0 v = v(v1p) - v(v1n) - v(target)
rservo sin sflt 1meg noisy=0
cservo sflt 0 1
bservo vgp vgn i = v(strength)*1e-5*tanh(200*v(sflt))

* DAC held static
xdac dacp dacn bit bitb 0 iref_src iref_snk vdd 0 dac
vsense_dacp vgp dacp 0
vsense_dacn vgn dacn 0
ebit bit 0 vdd 0 {{bitv}}
ebitb bitb 0 vdd 0 {{1-bitv}}

* differential input around vcm
vdif dif 0 dc 0 ac 1
binp srcp 0 v = v(vcm) + {balance}/2 + v(dif)/2
binn srcn 0 v = v(vcm) - {balance}/2 - v(dif)/2
rinp srcp inp 1k noisy=0
rinn srcn inn 1k noisy=0
vdd vdd 0 {{vdd}}
"""

# Servo brought in by continuation at code 7: Newton fails at slow_cold with the servo's loop closed from
# the start, and the transient fallback cannot move a 1 F filter. The last point is the nodeset of the
# integrator and tau decks.
SERVO = """* model bench: first integrator's operating point by continuation
.include "{header}"
.include "{netlist}"
.param code=7 bitv={bit}

""" + FIRST_INTEGRATOR + """
.control
* sweep the servo's strength from 0 to 1, each point from the last
dc vstrength 0 1 0.05
set filetype=ascii
write servo.raw
.endc
.end
"""

# OTA1, tau at code 7, .noise and the output transfer from the servo deck's state. The sparse solver is
# kept, since KLU breaks .noise.
INTEGRATOR = """* model bench: first integrator with DAC, reference and bias
.include "{header}"
.include "{netlist}"
.include "{nodeset}"
.param code=7 bitv={bit}

""" + FIRST_INTEGRATOR + """
.control
* check the operating point
op
let v1dc = v(v1p) - v(v1n)
let v1cm = (v(v1p) + v(v1n))/2 - v(vcm)
echo "op_v1 = $&v1dc"
echo "op_v1cm = $&v1cm"

* open-loop gain, bandwidth and tau at code 7
ac dec 10 10 100meg
let ota = (v(v1p) - v(v1n))/(v(vgp) - v(vgn))
let ota_db = db(ota)
let transfer = mag(v(v1p) - v(v1n))
meas ac gain_db find ota_db at=10
meas ac gain_1mhz_db find ota_db at=1e6
meas ac h10k find transfer at=10k
let gbw_hz = 1e6*10^(gain_1mhz_db/20)
let tau_s = 1/(2*pi*1e4*h10k)
echo "ota1_gain_db = $&gain_db"
echo "ota1_gbw_hz = $&gbw_hz"
echo "tau7_s = $&tau_s"

* input-referred noise over the band, with every contribution
noise v(v1p,v1n) vdif dec 20 20 20k 1
setplot noise1
wrdata noise_spectrum.txt inoise_spectrum
setplot noise2
print all

* output transfer: the servo sweeps v1 out from zero, and OTA1's input shows its gain at each swing
* The servo's current is limited to 10 uA, so it cannot drag the virtual grounds far once OTA1 is at its range.
dc vtarget 0 1.3 0.01
let v1 = v(v1p) - v(v1n)
let vg = v(vgp) - v(vgn)
wrdata transfer_up.txt v1 vg
dc vtarget 0 -1.3 -0.01
let v1 = v(v1p) - v(v1n)
let vg = v(vgp) - v(vgn)
wrdata transfer_down.txt v1 vg
.endc
.end
"""

# tau of the other codes from the input transfer at 10 kHz, each from the servo deck's state
CODES = """* model bench: first integrator tau by code
.include "{header}"
.include "{netlist}"
.include "{nodeset}"
.param code=0 bitv={bit}

""" + FIRST_INTEGRATOR + """
.control
foreach code {codes}
  alterparam code=$code
  reset

  * check each operating point
  op
  let v1dc = v(v1p) - v(v1n)
  echo "op_v1_$code = $&v1dc"
  ac lin 1 10k 10k
  let h = mag(v(v1p) - v(v1n))
  let tau = 1/(2*pi*1e4*h)
  echo "tau_$code = $&tau"
  echo "tau_$code = $&tau" >> taus.txt
end
.endc
.end
"""

# Summer, comparator, latch and DAC: loop delay and edge asymmetry while v1 toggles by +-2 mV, or the
# comparator's offset on a slow staircase of v1 after a few toggles
LOOP = """* model bench: loop delay, DAC edges and comparator offset
.include "{header}"
.include "{netlist}"

vsup vdd 0 pwl(0 0 1u {{vdd}})
vclk clk_src 0 pulse(0 {{vdd}} 0 1n 1n 194.3125n 390.625n)
xclk1 clk_mid clk_src vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xclk2 clk_mid clk_src 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xclk3 clk clk_mid vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xclk4 clk clk_mid 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1

xbias ib_ota1 ib_ota2 ib_ref vcm vdd 0 bias
xref ib_ref iref_src iref_snk vdd 0 reference
xclock clk phi1 phi1b phi1e phi1eb phi2 phi2b phic vdd 0 clockgen
vload1 ib_ota1 lo1 0
vload2 ib_ota2 lo2 0
xlo1 lo1 lo1 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xlo2 lo2 lo2 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

* v1 toggles by +-2 mV, then steps up by one level each period
vv1 v1d 0 pwl({v1_wave})
ev1p v1p vcm v1d 0 0.5
ev1n vcm v1n v1d 0 0.5
rv2p v2p vcm 1k
rv2n v2n vcm 1k

xsum v1p v1n v2p v2n sump sumn vcm phi1 phi1b phi1e phi1eb phi2 phi2b vdd 0 summer
xcmp sump sumn phic bit bitb vdd 0 comparator

xdac outp outn bit bitb cal iref_src iref_snk vdd 0 dac
vcal cal 0 0
vvgp vgp_hold vcm_hold 0
vvgn vgn_hold vcm_hold 0
vhold vcm_hold 0 {{vdd/2}}
rdp outp vgp_hold 1
rdn outn vgn_hold 1

* the modulator's transient options (accuracy study in the design notes)
.option method=gear reltol=3e-4
.control
tran 50p {stop} 0 {tmax} uic
let idac = i(vvgp)
wrdata loop.txt v(bit) v(phi1e) v(v1d) idac
.endc
.end
"""

# Second integrator's OTA in its integrating phase: open-loop DC gain
OTA2 = """* model bench: OTA2 gain in the integrating phase
.include "{header}"
.include "{netlist}"
vsup vdd 0 {{vdd}}
vcm vcm 0 {{vdd/2}}
iib vdd ib 5u
vp1 phi1 0 0
vp1b phi1b 0 {{vdd}}
vp1e phi1e 0 0
vp1eb phi1eb 0 {{vdd}}
vp2 phi2 0 {{vdd}}
vp2b phi2b 0 0
rv1p v1p vcm 1k
rv1n v1n vcm 1k
xnet v1p v1n netp netn v2p v2n cmfb_net cmref vcm phi1 phi1b phi1e phi1eb phi2 phi2b vdd 0 integrator2
xota sgp sgn v2p v2n cmfb_amp cmref ib vdd 0 ota2
vinjp sgp netp dc 0 ac 0.5
vinjn sgn netn dc 0 ac -0.5
vcmtest cmfb_amp cmfb_dc dc 0 ac 0
rnet cmfb_net cmfb_dc 1e15
ccmac cmfb_dc 0 1
bservo srv 0 v = v(cmref) + 20*((v(v2p) + v(v2n))/2 - v(vcm))
lsrv srv cmfb_dc 1e6
xrep1 repd cmfb_net 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=1
xrep2 repd cmfb_net 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=1
vrepd repd 0 0.15
rdcp netp v2n 100meg
rdcn netn v2p 100meg
rlp v2p vcm 500k
rln v2n vcm 500k
clp v2p 0 100f
cln v2n 0 100f
.control
op
let v2dc = v(v2p) - v(v2n)
echo "op_v2 = $&v2dc"
ac dec 10 10 1k
let ota = db((v(v2p) - v(v2n))/(v(sgp) - v(sgn)))
meas ac gain_db find ota at=100
echo "ota2_gain_db = $&gain_db"
.endc
.end
"""

# DAC full scale, calibration cell and the v1 limit's level
LIMIT = """* model bench: Idac R, calibration cell and limit level
.include "{header}"
.include "{netlist}"
.param bitv=1 calv=0

xbias ib_ota1 ib_ota2 ib_ref vcm vdd 0 bias
xload1 ib_ota1 ib_ota1 0 0 sg13_lv_nmos w=2u l=1u
xload2 ib_ota2 ib_ota2 0 0 sg13_lv_nmos w=2u l=1u
xref ib_ref iref_src iref_snk vdd 0 reference
xdac outp outn bit bitb dcal iref_src iref_snk vdd 0 dac
bhold hold 0 v = v(vcm)
voutp outp hold 0
voutn outn hold 0
ebit bit 0 vdd 0 {{bitv}}
ebitb bitb 0 vdd 0 {{1-bitv}}
edcal dcal 0 vdd 0 {{calv}}

* input leg as in the integrator, 0.4 V across from vcm
xrin1 rin_top rin_mid 0 rppd w=2u l=386.6u m=1 b=0
xrin2 rin_mid rin_bot 0 rppd w=2u l=386.6u m=1 b=0
vrin_top rin_top hold 0.4
vrin_bot rin_bot hold 0

* limit in calibration mode, outputs held at vcm
xlim v1p v1n lgp lgn iref_snk cal vdd 0 limit
vcal cal 0 {{vdd}}
bvg lgx 0 v = v(vcm)
vlgp lgp lgx 0
vlgn lgn lgx 0
vd vd 0 pwl(0 0 20u 0.4 280u 0.66 300u 0 320u -0.4 580u -0.66)
bv1p v1ps 0 v = v(vcm) + 0.5*v(vd)
bv1n v1ns 0 v = v(vcm) - 0.5*v(vd)
rv1p v1ps v1p 1k
rv1n v1ns v1n 1k
vsup vdd 0 {{vdd}}

.control
optran 1 1 1 100n 500u 100u

* read the currents after 100 us of settling in each state
* An operating point that needs the transient fallback (slow_cold) returns currents that are not DC.
foreach b 1 0
  foreach c 0 1
    alterparam bitv=$b
    alterparam calv=$c
    reset
    tran 1u 100u 0 1u
    meas tran itop find i(vrin_top) at=100u
    meas tran ibot find i(vrin_bot) at=100u
    meas tran ip find i(voutp) at=100u
    meas tran in find i(voutn) at=100u
    let unsettled = abs(itop + ibot)/abs(ibot)
    echo "unsettled_$b$c = $&unsettled"
    let rin = 0.4/ibot
    let half = (in - ip)/2
    echo "rin_$b$c = $&rin"
    echo "idac_$b$c = $&half"
  end
end
* ramp v1 slowly both ways with the limit on, as the limit bench does
alterparam bitv=1
alterparam calv=0
reset
tran 0.5u 580u 0 0.5u
let ilim = (i(vlgn) - i(vlgp))/2
let vdiff = v(v1p) - v(v1n)
wrdata limit.txt vdiff ilim
.endc
.end
"""
