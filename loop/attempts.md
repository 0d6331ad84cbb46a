# Loop design attempts

The loop script must find a calibration cost P whose codes two steps from its minimum differ by more than three
times the estimator's scatter at every RC from 0.80 to 1.23. Every attempt below used the behavioural loop of
loop.py (single-bit, feedforward, ELD 8% of T, resonator zeros at 11.5 kHz, 30 uV rms thermal noise, calibration
input 1/32 FS) and, unless stated, the flat measure (sinc3 by 16, 32-tap FIR by 4). Scatter is the standard
deviation of P over seeds for one record.

| # | What was tried | Figures | Outcome |
|---|---|---|---|
| 1 | Pure feedforward, c2 = 0, alpha 0.75 to 1.30, 4 seeds of 131072 periods | P from -80.8 to -81.4 dBV^2 with no trend, scatter 2 to 9% | no minimum, the loop is insensitive to alpha |
| 2 | c2 on during the search as negative feedback (ratio shift +1.2 and +2.0 at alpha 1) | P falls 2 to 2.5 dB from alpha 0.70 to 1.30, about 3% per code, scatter 4 to 10% | monotone, no rise; the search-mode v1 swing (0.46 V at alpha 1) is below the normal one, so OTA1's limit cannot end the search inside the array |
| 3 | Band-pass measures at the resonator zeros (8 to 15, 9.5 to 13.5, 10.5 to 12.5 kHz) | minimum near alpha 1, only 0.3 to 0.5 dB deep over alpha 0.80 to 1.22, scatter 3 to 8% | thermal noise fills the notch, far too shallow |
| 4 | P against the path ratio b1 k1 / (b2 k1 k2) at alpha 1, c2 = 0 | broad minimum at 2.1 to 2.2, about 1 dB at 1.8 and 2.5, steep below 1.5 | a c2 can move the ratio by only about 0.05 per two codes, so this curvature gives under 0.2 dB |
| 5 | Large negative-feedback c2 (ratio shift 5 to 35, k2 = 0.05) | scatter 10 to 150% from idle tones of the near first-order search loop | unusable |
| 6 | c2 on during the search as positive feedback (the charge follows the bit), OTA1 clipped at 0.7 V, so the larger search-mode swing ends the search at OTA1's limit | shift -0.2 at ratio 2.0: flat to alpha 1.035, then +3.4 dB at 1.10 and +9 dB at 1.14; shift -0.35 and -0.5: erratic clip-driven limit cycles | sharp rise above the minimum, flat below it |
| 7 | First full run of the script, ratio 2.75, shifts 0 to -0.8 | least P at codes 0 to 2 (alpha 1.21 to 1.33) at RC 1.00, contrast at most 1.9 | edge outside the range that every corner can reach |
| 8 | Final run, ratio 2.50, shifts 0, +1.0, -0.3 to -0.8, 8 seeds of 262144 periods | shift -0.70 chosen: search within two codes of the exhaustive optimum at every RC except single seeds, contrast 0.1 to 1.9, SNDR at -6 dBFS 71.5 to 72.3 dB | criterion not met, best design kept |

Attempts 1 to 5 show why the criterion cannot be met with a flat measure. Every path to the comparator passes
through the first integrator, so alpha moves the in-band noise only through the resonator zeros and the c2 path,
and both effects stay below the 4 to 5% scatter of a 0.1 s record. Only a hard limit gives a sharp edge, and it
lies on one side of the minimum. The codes below it differ by 1 to 5% (attempt 8), so two codes below the minimum
are never three scatters away. Records about ten times longer (over 1 s per code) would be needed for that side.

In the final design the search-mode c2 also raises the swing at some alpha below the edge (codes 5 and 6 at RC
1.20), which gives a second, shallow local minimum. It is the cause of the single seeds that stop at codes 7 and
11 in table c.
