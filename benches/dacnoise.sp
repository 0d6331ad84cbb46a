DAC current noise referred to the input

.param bitv=1

* Bias and reference
xbias ib_ota1 ib_ota2 ib_ref vcm vdd 0 bias
xload1 ib_ota1 ib_ota1 0 0 sg13_lv_nmos w=2u l=1u
xload2 ib_ota2 ib_ota2 0 0 sg13_lv_nmos w=2u l=1u
xref ib_ref iref_src iref_snk vdd 0 reference

* DAC into virtual grounds held at vcm, its bit held static
xdac outp outn bit bitb 0 iref_src iref_snk vdd 0 dac
evgp vgp 0 vcm 0 1
evgn vgn 0 vcm 0 1
vsensep vgp outp 0
vsensen vgn outn 0
ebit bit 0 vdd 0 {bitv}
ebitb bitb 0 vdd 0 {1-bitv}

* Refer the differential current to the input through the input resistance
hp refp 0 vsensep 100k
hn refn 0 vsensen 100k
xrin1 rin_top rin_mid 0 rppd w=2u l=385.5u m=1 b=0
xrin2 rin_mid rin_bot 0 rppd w=2u l=385.5u m=1 b=0
vrin_top rin_top 0 1.0
vrin_bot rin_bot 0 0.6

vdd vdd 0 dc {vdd} ac 1

.control
set sparse
set worst_static = 0
set worst_white = 0
set worst_eff = 0

foreach b 1 0
  alterparam bitv=$b
  reset
  destroy all
  op
  let idac = abs(i(vsensen) - i(vsensep))/2
  let rscale = (0.4/i(vrin_bot))/100k
  if idac < 2e-6 or idac > 6e-6
    echo "dacnoise: bit=$b Idac $&idac A out of range, reference not running"
    quit 1
  end
  set rs = "$&rscale"
  echo "dacnoise: bit=$b Idac=$&idac A, input leg $rs x 100 kOhm"

  * Spectrum from 10 Hz to 10 MHz, for the model
  destroy all
  noise v(refp,refn) vdd dec 20 10 10meg
  setplot noise1
  let density = onoise_spectrum*$rs
  wrdata dacnoise_spectrum_$b density

  * Static in-band figure, with its parts
  destroy all
  noise v(refp,refn) vdd dec 20 20 20k 1
  setplot noise2
  let static = onoise_total*$rs
  set st = "$&static"
  print all > dacnoise_parts_$b

  * White density from 200 kHz to 1.28 MHz
  destroy all
  noise v(refp,refn) vdd lin 50 200k 1.28meg
  setplot noise2
  let white = onoise_total*$rs/sqrt(1.08meg)
  set wh = "$&white"

  let eff = sqrt((0.35*$st)^2 + ($wh)^2*20k)
  set ef = "$&eff"
  echo "dacnoise: bit=$b static $st V, white $wh V/rtHz, effective $ef V"
  let worse = $ef gt $worst_eff
  if worse
    set worst_eff = "$ef"
  end
  let worse = $st gt $worst_static
  if worse
    set worst_static = "$st"
  end
  let worse = $wh gt $worst_white
  if worse
    set worst_white = "$wh"
  end
end

let static_uv = $worst_static*1e6
let white_nv = $worst_white*1e9
let effective_uv = $worst_eff*1e6
echo "static_uv = $&static_uv"
echo "white_nv = $&white_nv"
echo "effective_uv = $&effective_uv"
.endc
.end
