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

## Search edge

The design review of the first landing (findings 15 to 17, 21 and 22) replaced the search-mode c2 and OTA1's
clip with a v1 limit that acts in calibration mode only and takes its level from the reference. The search must
land within one code of the exhaustive optimum, which is the least mean P of records four times as long over
the codes where the limit never acts, ties within a standard error going to the lowest code. Every attempt below
ran the plain feedforward loop (no c2) of loop.py with 30 uV rms of thermal noise, the 1/32 FS calibration input,
a DAC edge asymmetry of 0.3 fC, OTA1 clipped at vdd - 0.38 V and 8 seeds. Search records are 65536 periods.

| # | What was tried | Figures | Outcome |
|---|---|---|---|
| 9 | Limit at 0.5224 V (1.306 Idac R, the first sizing of the limit cell), rise of 25% over the code above, confirmed on a second record of that code; RC 0.80 to 1.23 by 0.01 at ELD 8%, and by about 0.05 for ELD 2.4% and 10%, DC +-0.5% FS, 1.32 V and no asymmetry | Nominal case within one code at 40 of 44 RC, single seeds 2 to 7 codes off at RC 0.81, 0.89, 0.92 and 1.23; worst case 11 codes (ELD 2.4% with DC -0.5% FS); DC +0.5% FS within one code everywhere | Idle patterns of the small DC input leave bumps of 2 to 5% in P against code. They fake rises at small alpha (the high codes at RC 1.20 to 1.23) and move the least-P code of the flat valley by up to four codes. At RC 1.23 with ELD 2.4% the limit never acts even at code 0 |
| 10 | As 9 with a white search dither (100 uV rms in the band in all) and the level lowered to 0.505 V, probed at the extreme cases (RC 0.95 and 1.23 with ELD 2.4% and DC -0.5% FS) | P smooth and falling slowly with alpha; search within one code at RC 0.95; at RC 1.23 code 0 rises by only 1.15 times, so seeds fall back to the least recorded P and land on codes 1 to 8 | The dither removes the bumps; the edge must lie inside the array at both ends of the RC range. v1's peak at alpha 1 is 0.481 to 0.502 V over ELD 2.4 to 10% and DC +-0.5% FS, which leaves a level of 0.493 to 0.497 V |
| 11 | Level 0.4952 V (1.238 Idac R, the resized cell), dither 95 uV rms added to the thermal noise, rise of 15% over the mean of the two codes above, confirmed on a second record; nominal case over the fine grid | Search one to three codes below the optimum at 11 of 44 RC, and two seeds stop at code 15 on a false rise at the first step | With the dither the limit acts on rare peaks about one code before P rises, so the search stops a code late; the first step has a single record as reference |
| 12 | As 11, with code 15 measured twice for the first reference, and the search returning the code two above the first confirmed rise; full run of the script | Nominal case within one code at 43 of 44 RC (two seeds two codes off at RC 0.82); ELD 2.4%, DC -0.5% FS, 1.32 V, no asymmetry and ELD 2.4% with DC -0.5% FS within one code everywhere; single seeds stop on a false rise near the top code (code 15 at RC 1.10 with DC +0.5% FS, at RC 1.20 with ELD 10%, code 11 at RC 1.00 with ELD 10% and DC +0.5% FS); the optimum moves along the valley to 14 against 11 (RC 0.90, DC +0.5% FS) and to 10 against 8 (RC 1.00, ELD 10%); SNDR at the chosen codes 71.1 to 72.3 dB, tone v1 at most 0.524 V | Final design. Worst error 12 codes from the false stops, 3 from the valley |

The false stops near the top code are rises of P at small alpha (0.64 to 0.75) that show on both records of a
code, so they are most likely idle patterns that the dither does not break up there. The valley moves of the optimum come from
P differences of 1 to 3% between codes where the limit never acts, which the tie rule counts as real once eight
long records bring the standard error below 1%. The edge window is tight at both ends of the RC range: the array
reaches alpha 0.975 to 1.079 at RC 0.80 and 1.23, and v1's peak at alpha 1 spreads from 0.481 to 0.502 V over
delay and calibration DC, so the level must lie between about 0.493 and 0.497 V (1.23 to 1.24 Idac R). The limit
bench holds the level within -0.4% and +0.5% of its typical figure over the corners, which uses most of that room.
