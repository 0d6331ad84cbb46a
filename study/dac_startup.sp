DAC current after a 1 us supply ramp

* Bias, reference and DAC, outputs into virtual grounds held at vcm
xbias ib_ota1 ib_ota2 ib_ref vcm vdd 0 bias
xload1 ib_ota1 ib_ota1 0 0 sg13_lv_nmos w=2u l=1u
xload2 ib_ota2 ib_ota2 0 0 sg13_lv_nmos w=2u l=1u
xref ib_ref iref_src iref_snk vdd 0 reference
xdac outp outn bit bitb 0 iref_src iref_snk vdd 0 dac
evgp vgp 0 vcm 0 1
evgn vgn 0 vcm 0 1
vsensep vgp outp 0
vsensen vgn outn 0
ebit bit 0 vdd 0 1
ebitb bitb 0 vdd 0 0

* Supply ramp from zero, as in the modulator's transient benches
vdd vdd 0 pwl(0 0 1u {vdd})

.option method=gear
.control
tran 10n 40u 0 20n
let isink = -i(vsensep)
let isource = i(vsensen)
meas tran sink_final find isink at=39.9u
meas tran source_final find isource at=39.9u

* Print each side's error against its final value
foreach t 3u 4u 5u 6u 6.25u 7u 7.25u 8u 10u 13.5u 20u 30u
  meas tran sink_t find isink at=$t
  meas tran source_t find isource at=$t
  meas tran timer_t find v(xdac.tm) at=$t
  let sink_err = 100*(sink_t/sink_final - 1)
  let source_err = 100*(source_t/source_final - 1)
  echo "dacstart: t=$t sink error $&sink_err %, source error $&source_err %, timer $&timer_t V"
end
.endc
.end
