#!/usr/bin/env python3
# Loop design script

import argparse
import math
import sys
import time
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
from sadrctrim import decimate, sndr_db, variance  # noqa: E402

# circuit facts
PERIOD = 390.625e-9
FS_HZ = 1 / PERIOD
BAND_HZ = 20e3
OSR = 64
FULL_SCALE = 0.8
R_INPUT = 100e3
C8 = 10e-12
C_UNIT_FRACTION = 0.034
NOMINAL_CODE = 7
CODES = 16
OTA1_LINEAR = 0.7
V2_LIMIT = 0.6
NOISE_BUDGET = 30e-6
DITHER = 1e-6
AVERAGED = 4
BOLTZMANN_T = 1.380649e-23 * 300.15

# design targets
ZERO_HZ = 11.5e3
ELD_ALLOWANCE = 0.08
CAL_INPUT = 1 / 32
TONE_HZ = 1e3
TONE_DBFS = -6.0
V2_TARGET = 0.5
CS_PF = 0.3
DIVIDER_RATIO = 1 / 20
DIVIDER_BOTTOM = 20e3
RATIO_CHOICES = (2.0, 2.25, 2.5, 2.75, 3.0)
C2_CHOICES = (0.0, 1.0, -0.3, -0.5, -0.6, -0.7, -0.75, -0.8)
RC_CORNERS = (0.80, 0.82, 1.00, 1.20, 1.23)

# calibration measure
CIC_RATIO = 16
FIR_RATIO = 4
FIR_TAPS = 32
FIR_STOP_HZ = 32e3
RISE_THRESHOLD = 0.25


@dataclass(frozen=True)
class Loop:
    k1: float
    k2: float
    b1: float
    b2: float
    g: float
    c2: float = 0.0
    eld: float = 0.08
    clip: float = None
    noise_rms: float = 0.0


def array_caps():
    unit = C_UNIT_FRACTION * C8
    return C8 - 8 * unit, unit


def code_alpha(code, rc=1.0, r_factor=None, c_factor=None):
    """alpha = T / (R C) relative to the nominal code's."""
    c0, unit = array_caps()
    r_factor = rc if r_factor is None else r_factor
    c_factor = 1.0 if c_factor is None else c_factor
    nominal = c0 + NOMINAL_CODE * unit
    return nominal / ((c0 + np.asarray(code) * unit) * r_factor * c_factor)


def thermal_rms(noise_in_band):
    """Per-sample input noise (full-scale units) giving noise_in_band volts rms in the band."""
    return noise_in_band / FULL_SCALE * math.sqrt(FS_HZ / (2 * BAND_HZ))


def simulate(loop, alpha, count, dc=0.0, amplitude=0.0, tone_hz=1e3, seeds=0, c2_on=False, chunk=4096):
    """Run lanes of the loop for count periods; returns bits and v1, v2 peak swings in volts."""
    alpha = np.atleast_1d(np.asarray(alpha, dtype=float))
    lanes = alpha.size
    dc = np.broadcast_to(np.asarray(dc, dtype=float), (lanes,)).copy()
    amplitude = np.broadcast_to(np.asarray(amplitude, dtype=float), (lanes,)).copy()
    seeds = np.broadcast_to(np.asarray(seeds), (lanes,))
    generators = [np.random.default_rng([int(seed), 20]) for seed in seeds]
    c2 = loop.c2 if c2_on else 0.0
    clip = None if loop.clip is None else loop.clip / FULL_SCALE

    # lane coefficients
    input_gain = alpha * loop.k1
    now_gain = input_gain * (1 - loop.eld)
    late_gain = input_gain * loop.eld
    resonator = alpha * loop.g

    x1 = np.zeros(lanes)
    x2 = np.zeros(lanes)
    previous = np.ones(lanes)
    peak1 = np.zeros(lanes)
    peak2 = np.zeros(lanes)
    bits = np.empty((count, lanes), np.int8)
    tone = np.sin(2 * np.pi * tone_hz * PERIOD * (np.arange(count) + 0.5))

    for start in range(0, count, chunk):
        stop = min(start + chunk, count)

        # input and noise of this chunk
        drive = dc + np.outer(tone[start:stop], amplitude)
        if loop.noise_rms > 0:
            drive += loop.noise_rms * np.stack([gen.standard_normal(stop - start) for gen in generators], axis=1)
        drive *= input_gain

        for n in range(stop - start):
            y = loop.b1 * x1 + loop.b2 * x2
            bit = np.copysign(1.0, y)
            x2 = x2 + loop.k2 * x1 - c2 * bit
            x1 = x1 + drive[n] - now_gain * bit - late_gain * previous - resonator * x2
            if clip is not None:
                np.clip(x1, -clip, clip, out=x1)
            np.maximum(peak1, np.abs(x1), out=peak1)
            np.maximum(peak2, np.abs(x2), out=peak2)
            previous = bit
            bits[start + n] = bit
    return bits, peak1 * FULL_SCALE, peak2 * FULL_SCALE


def cic_response(frequency, ratio=CIC_RATIO):
    frequency = np.asarray(frequency, dtype=float)
    x = np.pi * frequency / FS_HZ
    gain = np.ones_like(frequency)
    inside = x > 0
    gain[inside] = (np.sin(ratio * x[inside]) / (ratio * np.sin(x[inside]))) ** 3
    return gain


def design_fir(taps, pass_hz=BAND_HZ, stop_hz=32e3, stop_weight=10.0):
    """Linear-phase least-squares FIR after the sinc3, flattening its droop over the band."""
    rate = FS_HZ / CIC_RATIO
    frequency = np.linspace(0, rate / 2, 4000)
    offsets = np.arange(taps) - (taps - 1) / 2
    basis = np.cos(2 * np.pi * np.outer(frequency / rate, offsets))
    inside = frequency <= pass_hz
    target = np.where(inside, 1 / cic_response(frequency), 0.0)
    weight = np.where(inside, 1.0, np.where(frequency >= stop_hz, stop_weight, 0.0))
    return np.linalg.lstsq(basis * weight[:, None], target * weight, rcond=None)[0]


def measure_response(taps, frequency):
    rate = FS_HZ / CIC_RATIO
    fir = np.exp(-2j * np.pi * np.outer(np.asarray(frequency) / rate, np.arange(len(taps)))) @ taps
    return np.abs(fir) * cic_response(frequency)


def nominal_k1():
    c0, unit = array_caps()
    return PERIOD / (R_INPUT * (c0 + NOMINAL_CODE * unit))


def make_loop(ratio, k2, c2_shift=0.0, eld=ELD_ALLOWANCE, clip=OTA1_LINEAR, noise=NOISE_BUDGET):
    """Loop with b1 k1 : b2 k1 k2 = ratio : 1, resonator zeros at ZERO_HZ, and a search-mode c2.

    c2_shift is the change of that ratio at alpha = 1 while c2 is switched on.
    """
    k1 = nominal_k1()
    theta = 2 * math.pi * ZERO_HZ * PERIOD
    return Loop(
        k1=k1,
        k2=k2,
        b1=1.0,
        b2=1.0 / (np.asarray(ratio) * k2),
        g=2 * (1 - math.cos(theta)) / k2,
        c2=c2_shift * k1 * k2,
        eld=eld,
        clip=clip,
        noise_rms=thermal_rms(noise) if noise else 0.0,
    )


def ntf_zero_hz(loop, alpha=1.0):
    # loop filter poles from the resonator: z^2 - (2 - alpha g k2) z + 1 = 0
    return math.acos(1 - alpha * loop.g * loop.k2 / 2) * FS_HZ / (2 * math.pi)


def amplitude_of(dbfs):
    return 10 ** (dbfs / 20)


def tone_run(loop, alpha, count, dbfs=TONE_DBFS, seeds=0):
    """SNDR in dB and peak swings for a tone at dbfs, per lane."""
    bits, peak1, peak2 = simulate(loop, alpha, count, amplitude=amplitude_of(dbfs), tone_hz=TONE_HZ, seeds=seeds)
    sndr = np.array([sndr_db(bits[:, lane], FS_HZ, BAND_HZ, TONE_HZ) for lane in range(bits.shape[1])])
    return sndr, peak1, peak2


def averaged_tone(loop, count, dbfs=TONE_DBFS, eld=None, ratio_count=1):
    """Tone SNDR averaged in power over AVERAGED dither seeds, and the largest swings, per setting."""
    settings = max(np.size(dbfs), np.size(eld) if eld is not None else 1, ratio_count)
    levels = np.repeat(np.broadcast_to(dbfs, (settings,)), AVERAGED)
    if eld is not None:
        loop = replace(loop, eld=np.repeat(np.broadcast_to(eld, (settings,)), AVERAGED))
    if ratio_count > 1:
        loop = replace(loop, b2=np.repeat(loop.b2, AVERAGED))
    seeds = np.tile(np.arange(AVERAGED), settings)
    sndr, peak1, peak2 = tone_run(loop, np.ones(levels.size), count, dbfs=levels, seeds=seeds)
    power = 10 ** (-sndr.reshape(settings, AVERAGED) / 10)
    return (
        -10 * np.log10(power.mean(axis=1)),
        peak1.reshape(settings, AVERAGED).max(axis=1),
        peak2.reshape(settings, AVERAGED).max(axis=1),
    )


def calibration_costs(loop, alpha, count, seeds, taps, discard, group=32):
    """Cost P (V^2) of the calibration input with c2 on, per lane, and the v1, v2 peaks."""
    bits, peak1, peak2 = simulate(loop, alpha, count, dc=CAL_INPUT, seeds=seeds, c2_on=True)
    costs = [
        variance(decimate(bits[:, start:start + group], taps, CIC_RATIO, FIR_RATIO), discard)
        for start in range(0, bits.shape[1], group)
    ]
    return np.concatenate(costs) * FULL_SCALE**2, peak1, peak2


def search(costs, threshold=RISE_THRESHOLD):
    """Step down from the top code, stop at the first rise above threshold, else take the least cost."""
    costs = [float(cost) for cost in costs]
    for code in range(len(costs) - 2, -1, -1):
        if costs[code] > costs[code + 1] * (1 + threshold):
            return code + 1
    return int(np.argmin(costs))


def contrast(mean, scatter, minimum):
    """Least distance of the codes two steps from the minimum, in units of the larger scatter."""
    sides = [
        (mean[other] - mean[minimum]) / max(scatter[other], scatter[minimum])
        for other in (minimum - 2, minimum + 2)
        if 0 <= other < len(mean)
    ]
    return min(sides)


def cost_curves(loop, rc_list, count, seeds, taps, discard, factors=None):
    """Mean P, scatter, per-seed P and v1 peak over codes for each RC (or each R, C factor pair)."""
    codes = np.arange(CODES)
    factors = factors or [(rc, 1.0) for rc in rc_list]
    alpha = np.concatenate([code_alpha(codes, r_factor=r, c_factor=c) for r, c in factors])
    alpha = np.repeat(alpha, seeds)
    seed = np.tile(np.arange(seeds), CODES * len(factors))
    costs, peak1, _ = calibration_costs(loop, alpha, count, seed, taps, discard)
    costs = costs.reshape(len(factors), CODES, seeds)
    peak1 = peak1.reshape(len(factors), CODES, seeds).max(axis=2)
    scatter = costs.std(axis=2, ddof=1) if seeds > 1 else np.zeros(costs.shape[:2])
    return costs.mean(axis=2), scatter, costs, peak1


def ideal_code(rc):
    return int(np.argmin(np.abs(code_alpha(np.arange(CODES), rc) - 1)))


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def say(text):
    print(text, flush=True)


def main():
    parser = argparse.ArgumentParser(description="Design the modulator loop and its calibration measure.")
    parser.add_argument("--quick", action="store_true", help="fewer seeds and shorter records, writes nothing")
    parser.add_argument("--output", type=Path, default=Path(__file__).resolve().parent, help="folder for tables.md and ratios.toml")
    arguments = parser.parse_args()
    started = time.time()

    # record counts
    if arguments.quick:
        tone_count, cal_count, seeds, best_seeds = 2**15, 2**14, 2, 2
    else:
        tone_count, cal_count, seeds, best_seeds = 2**17, 2**18, 8, 4
    document = [
        "Generated by loop/loop.py; do not edit.",
        "",
        "# Loop design tables",
        "",
    ]

    # array and first integrator
    c0, unit = array_caps()
    k1 = nominal_k1()
    say(f"array: C0 = {c0 * 1e12:.3f} pF, Cu = {unit * 1e12:.3f} pF, k1 = T/(R C(7)) = {k1:.4f}")

    # choose the path ratio
    say("path ratio: ideal loop with the ELD allowance, -6 dBFS tone")
    reference_k2 = 0.2
    choices = np.array(RATIO_CHOICES)
    sndr, peak1, _ = averaged_tone(make_loop(choices, reference_k2, noise=DITHER, clip=None), tone_count, ratio_count=choices.size)
    ratio_rows = list(zip(RATIO_CHOICES, sndr, peak1))
    for ratio, value, peak in ratio_rows:
        say(f"  ratio {ratio:.2f}: SQNR {value:.1f} dB, v1 peak {peak:.3f} V")
    # take the smallest ratio within 0.3 dB of the best, since a larger one needs a larger search-mode c2
    allowed = [row for row in ratio_rows if row[2] * 1.25 <= OTA1_LINEAR] or ratio_rows
    top = max(row[1] for row in allowed)
    ratio = min(row[0] for row in allowed if row[1] >= top - 0.3)

    # scale k2 for the v2 swing
    _, _, peak2 = averaged_tone(make_loop(ratio, reference_k2, noise=DITHER, clip=None), tone_count, dbfs=20 * math.log10(0.9))
    k2 = round(reference_k2 * V2_TARGET / float(peak2[0]), 3)
    ideal = make_loop(ratio, k2, eld=0.0, noise=DITHER, clip=None)
    say(f"chosen ratio {ratio:.2f}, k2 = {k2:.3f} (v2 at 0.9 FS was {peak2[0]:.3f} V with k2 = {reference_k2})")

    # measure filter and discard
    taps = design_fir(FIR_TAPS, stop_hz=FIR_STOP_HZ)
    check = np.array([0, 5e3, 10e3, 15e3, 20e3, FIR_STOP_HZ, 40e3, 80e3])
    response_db = 20 * np.log10(measure_response(taps, check))
    span = (3 * CIC_RATIO + FIR_TAPS * CIC_RATIO) / (CIC_RATIO * FIR_RATIO)
    discard = math.ceil(span) + 4
    say(f"measure: sinc3/{CIC_RATIO}, {FIR_TAPS}-tap FIR /{FIR_RATIO}, discard {discard} samples")

    # table a: ideal SQNR against amplitude
    say("table a: ideal SQNR against amplitude")
    levels = np.arange(-20, 1, 2.0)
    rows = []
    for eld in (0.0, ELD_ALLOWANCE):
        sndr, peak1, peak2 = averaged_tone(replace(ideal, eld=eld), tone_count, dbfs=levels)
        rows.append(list(zip(sndr, peak1, peak2)))
    document += [
        "## a) Ideal SQNR against input amplitude",
        "",
        f"A {TONE_HZ / 1e3:.0f} kHz tone at OSR {OSR}, {tone_count} periods, no clip. Each figure is the power mean over",
        f"{AVERAGED} seeds of a {DITHER * 1e6:.0f} uV rms input dither, which breaks up idle patterns without adding noise of note.",
        "",
    ]
    document += table(
        ["input (dBFS)", "SQNR, no ELD (dB)", f"SQNR, ELD {ELD_ALLOWANCE:.0%} (dB)", "v1 peak (V)", "v2 peak (V)"],
        [
            (f"{level:.0f}", f"{plain[0]:.1f}", f"{late[0]:.1f}", f"{late[1]:.3f}", f"{late[2]:.3f}")
            for level, plain, late in zip(levels, rows[0], rows[1])
        ],
    )
    for level, plain, late in zip(levels, rows[0], rows[1]):
        say(f"  {level:5.0f} dBFS: {plain[0]:.1f} dB, with ELD {late[0]:.1f} dB")

    # table b: SQNR against excess loop delay
    say("table b: SQNR against excess loop delay")
    delays = np.arange(0, 0.101, 0.01)
    sndr, peak1, _ = averaged_tone(ideal, tone_count, eld=delays)
    delay_rows = [(f"{eld:.0%}", f"{value:.1f}", f"{peak:.3f}") for eld, value, peak in zip(delays, sndr, peak1)]
    for eld, value in zip(delays, sndr):
        say(f"  ELD {eld:.0%}: {value:.1f} dB")
    document += ["", "## b) SQNR at -6 dBFS against excess loop delay", ""]
    document += table(["ELD (of T)", "SQNR (dB)", "v1 peak (V)"], delay_rows)

    # search-mode c2 choices
    say(f"c2 choices at RC 1.00 with thermal noise and OTA1 clip at {OTA1_LINEAR} V")
    tone_peak = averaged_tone(make_loop(ratio, k2, noise=NOISE_BUDGET, clip=None), tone_count)[1][0]
    reachable = (max(code_alpha(CODES - 1, rc) for rc in RC_CORNERS), min(code_alpha(0, rc) for rc in RC_CORNERS))
    choice_rows = []
    best = None
    for shift in C2_CHOICES:
        candidate = make_loop(ratio, k2, c2_shift=shift)
        mean, scatter, per_seed, peak1 = cost_curves(candidate, [1.0], cal_count, seeds, taps, discard)
        mean, scatter = mean[0], scatter[0]
        minimum = int(np.argmin(mean))
        chosen = [search(per_seed[0, :, seed]) for seed in range(seeds)]
        alpha_chosen = float(code_alpha(int(np.median(chosen))))
        swing = tone_peak * alpha_chosen
        score = contrast(mean, scatter, minimum)
        feasible = swing <= 0.9 * OTA1_LINEAR and reachable[0] - 0.03 <= alpha_chosen <= reachable[1] + 0.03
        choice_rows.append((
            f"{shift:+.2f}", f"{candidate.c2:+.4f}", minimum, " ".join(str(code) for code in chosen),
            f"{alpha_chosen:.3f}", f"{swing:.3f}", f"{score:.1f}", "yes" if feasible else "no",
        ))
        say(f"  shift {shift:+.2f}: least P at code {minimum}, search {chosen}, contrast {score:.1f}, tone v1 {swing:.3f} V")
        if feasible and (best is None or score > best[0]):
            best = (score, shift)
    shift = best[1] if best else 0.0
    loop = make_loop(ratio, k2, c2_shift=shift)
    say(f"chosen c2 shift {shift:+.2f} (c2 = {loop.c2:+.4f})")
    document += [
        "",
        "## c) Calibration cost against code",
        "",
        f"The cost P is the variance of the decimated record of the calibration input ({CAL_INPUT:.4f} FS) with c2",
        f"switched on, thermal noise at {NOISE_BUDGET * 1e6:.0f} uV rms in the band, ELD {ELD_ALLOWANCE:.0%} and OTA1 clipped at",
        f"{OTA1_LINEAR} V. Records hold {cal_count} periods after a cleared decimator and {discard} discarded samples,",
        f"over {seeds} seeds. The c2 shift is the change of the ratio of first- to second-order path at alpha = 1",
        "while c2 is on (negative means the c2 charge follows the bit). The contrast is the distance of the codes",
        "two steps from the least mean P, in units of the larger scatter, and must exceed 3. The tone swing is",
        "that of the -6 dBFS tone in normal operation at the alpha of the median search result.",
        "",
        "Choices of the search-mode c2 at RC 1.00:",
        "",
    ]
    document += table(
        ["c2 shift", "c2", "least mean P", "search codes", "alpha", "tone v1 (V)", "contrast", "usable"],
        choice_rows,
    )
    document += [
        "",
        f"A choice is usable when the tone swing stays within 0.9 of OTA1's {OTA1_LINEAR} V and the alpha of the",
        f"search lies within 0.03 of {reachable[0]:.3f} to {reachable[1]:.3f}, the range that every RC corner can reach.",
        f"The usable choice of best contrast is taken: c2 shift {shift:+.2f}.",
    ]

    # table c: cost curves at the RC corners
    say("table c: cost against code at the RC corners")
    mean, scatter, per_seed, peak1 = cost_curves(loop, RC_CORNERS, cal_count, seeds, taps, discard)
    say("  exhaustive optimum: four times the record over the first seeds")
    best_mean, _, _, _ = cost_curves(loop, RC_CORNERS, 4 * cal_count, best_seeds, taps, discard)
    summary = []
    met = True
    chosen_codes = []
    for index, rc in enumerate(RC_CORNERS):
        minimum = int(np.argmin(mean[index]))
        chosen = [search(per_seed[index, :, seed]) for seed in range(seeds)]
        chosen_codes.append(chosen)
        optimum = int(np.argmin(best_mean[index]))
        score = contrast(mean[index], scatter[index], minimum)
        met = met and score > 3 and 0 < minimum < CODES - 1
        rows = []
        for code in range(CODES):
            step = (mean[index, code] - mean[index, code + 1]) / max(scatter[index, code], scatter[index, code + 1]) if code < CODES - 1 else float("nan")
            rows.append((
                code, f"{code_alpha(code, rc):.3f}", f"{mean[index, code] * 1e9:.3f}",
                f"{scatter[index, code] / mean[index, code]:.1%}", "" if code == CODES - 1 else f"{step:+.1f}",
                f"{peak1[index, code]:.3f}",
            ))
        document += ["", f"RC {rc:.2f} of nominal:", ""]
        document += table(["code", "alpha", "mean P (1e-9 V^2)", "scatter", "step to code+1 / scatter", "v1 peak (V)"], rows)
        summary.append([rc, ideal_code(rc), minimum, optimum, chosen, score])
        say(f"  RC {rc:.2f}: least P code {minimum}, exhaustive {optimum}, search {chosen}, contrast {score:.1f}")

    # tone at the chosen codes
    say("  -6 dBFS tone at the chosen codes")
    lanes = [(index, seed, code) for index, codes in enumerate(chosen_codes) for seed, code in enumerate(codes[:best_seeds])]
    alpha = np.array([code_alpha(code, RC_CORNERS[index]) for index, _, code in lanes])
    sndr, tone1, tone2 = tone_run(loop, alpha, tone_count, seeds=np.array([seed for _, seed, _ in lanes]))
    for index in range(len(RC_CORNERS)):
        picked = [lane for lane, item in enumerate(lanes) if item[0] == index]
        summary[index] += [float(sndr[picked].mean()), float(sndr[picked].min()), float(tone1[picked].max())]
        say(f"  RC {RC_CORNERS[index]:.2f}: SNDR {sndr[picked].mean():.1f} dB (least {sndr[picked].min():.1f}), v1 {tone1[picked].max():.3f} V")
    document += [
        "",
        "Summary. The search result is per seed. The exhaustive optimum is the least mean P on records four times",
        f"as long over {best_seeds} seeds. The SNDR is that of the -6 dBFS tone with thermal noise, ELD and clip, at",
        f"each seed's chosen code, over the first {best_seeds} seeds.",
        "",
    ]
    document += table(
        ["RC", "code of alpha 1", "least mean P", "exhaustive optimum", "search codes", "contrast", "SNDR mean (dB)", "SNDR least (dB)", "tone v1 (V)"],
        [
            (f"{rc:.2f}", ideal, minimum, optimum, " ".join(str(code) for code in chosen), f"{score:.1f}", f"{mean_sndr:.1f}", f"{least:.1f}", f"{swing:.3f}")
            for rc, ideal, minimum, optimum, chosen, score, mean_sndr, least, swing in summary
        ],
    )
    verdict = (
        "The contrast criterion is met at every RC."
        if met
        else "The contrast criterion is not met: no choice tried gives one minimum whose codes two steps away differ by"
        " more than three times the scatter at every RC. The figures above are the best found."
    )
    document += ["", verdict]
    say(verdict)

    # table d: R and C moved apart
    say("table d: R and C moved apart")
    factors = [(0.9, 1.0), (1.0, 0.9), (1.1, 1.0), (1.0, 1.1)]
    _, _, apart, _ = cost_curves(loop, None, cal_count, seeds, taps, discard, factors=factors)
    apart_rows = []
    for index, (r_factor, c_factor) in enumerate(factors):
        chosen = [search(apart[index, :, seed]) for seed in range(seeds)]
        apart_rows.append((f"{r_factor:.2f}", f"{c_factor:.2f}", f"{r_factor * c_factor:.2f}", ideal_code(r_factor * c_factor), " ".join(str(code) for code in chosen)))
        say(f"  R x{r_factor:.2f}, C x{c_factor:.2f}: search {chosen}")
    document += [
        "",
        "## d) R and C moved apart",
        "",
        "The input resistors, the DAC reference resistor and the resonator resistor are rppd of one width, so they move",
        "together, while the array and the second integrator's capacitors are cap_cmim. The same seeds are used in",
        "every row, so equal RC must give the same codes.",
        "",
    ]
    document += table(["R factor", "C factor", "RC", "code of alpha 1", "search codes"], apart_rows)

    # table e: the design
    say("table e: chosen design and swings")
    cal_bits, cal1, cal2 = simulate(loop, np.ones(best_seeds), tone_count, dc=CAL_INPUT, seeds=np.arange(best_seeds), c2_on=True)
    _, normal1, normal2 = tone_run(loop, np.ones(best_seeds), tone_count, seeds=np.arange(best_seeds))
    _, full1, full2 = tone_run(loop, np.ones(best_seeds), tone_count, dbfs=20 * math.log10(0.9), seeds=np.arange(best_seeds))
    rg_equivalent = R_INPUT * k1 / loop.g
    divider_top = DIVIDER_BOTTOM * (1 / DIVIDER_RATIO - 1)
    divider_source = divider_top * DIVIDER_BOTTOM / (divider_top + DIVIDER_BOTTOM)
    rg = rg_equivalent * DIVIDER_RATIO - divider_source
    ci_pf = CS_PF / k2
    summer_ratio = loop.b2 / loop.b1
    c2_to_cs = loop.c2 / k2
    noise_share = R_INPUT / (rg + divider_source)
    response_text = ", ".join(f"{value:.2f} dB at {freq / 1e3:.0f} kHz" for freq, value in zip(check, response_db))
    design_rows = [
        ("k1 = T/(R C(7))", f"{k1:.4f}"),
        ("k2 = Cs/Ci", f"{k2:.3f}"),
        ("b1, b2 (b2/b1 = Cb2/Cb1)", f"{loop.b1:.3f}, {loop.b2:.3f} ({summer_ratio:.3f})"),
        ("b1 k1 : b2 k1 k2", f"{ratio:.2f} : 1"),
        ("g = T/(Rg,eq C(7))", f"{loop.g:.5f}"),
        ("NTF zeros at alpha 1, 0.8, 1.25", f"{ntf_zero_hz(loop) / 1e3:.2f}, {ntf_zero_hz(loop, 0.8) / 1e3:.2f}, {ntf_zero_hz(loop, 1.25) / 1e3:.2f} kHz"),
        ("c2 = Cc2/Ci (search only)", f"{loop.c2:+.4f} (shift {shift:+.2f})"),
        ("ELD allowance", f"{ELD_ALLOWANCE:.0%} of T"),
        ("calibration input", f"{CAL_INPUT:.5f} FS ({CAL_INPUT * 100:.1f}% FS, Idac/32 per side)"),
        ("measure filter", f"sinc3 by {CIC_RATIO}, {FIR_TAPS}-tap FIR by {FIR_RATIO} ({FS_HZ / CIC_RATIO / FIR_RATIO / 1e3:.0f} kHz out)"),
        ("measure response", response_text),
        ("record", f"{cal_count} periods ({cal_count // (CIC_RATIO * FIR_RATIO)} decimated samples)"),
        ("rise threshold", f"{RISE_THRESHOLD:.0%} above the previous P"),
        ("discard", f"{discard} decimated samples after every code change and after reset, decimator cleared"),
        ("OTA1 clip in the model", f"{OTA1_LINEAR} V differential"),
        ("thermal noise", f"{NOISE_BUDGET * 1e6:.0f} uV rms in the band, {loop.noise_rms:.2e} FS per period"),
        ("v1, v2 peak, -6 dBFS tone, alpha 1", f"{normal1.max():.3f} V, {normal2.max():.3f} V"),
        ("v1, v2 peak, 0.9 FS tone, alpha 1", f"{full1.max():.3f} V, {full2.max():.3f} V"),
        ("v1, v2 peak, calibration input, alpha 1", f"{cal1.max():.3f} V, {cal2.max():.3f} V"),
        ("Rg,eq; divider; Rg", f"{rg_equivalent / 1e6:.2f} MOhm; {1 / DIVIDER_RATIO:.0f}:1; {rg / 1e3:.0f} kOhm"),
        ("Rg path noise power, share of the input resistors'", f"{noise_share:.1%}"),
    ]
    document += ["", "## e) Chosen design", ""]
    document += table(["item", "value"], design_rows)
    document += ["", "FIR taps (after the sinc3, unit gain at DC): " + ", ".join(f"{tap:.6f}" for tap in taps)]
    for item, value in design_rows:
        say(f"  {item}: {value}")

    # ratios
    ratios = [
        "# Generated by loop/loop.py; do not edit.",
        "",
        "[first_integrator]",
        f"r_kohm = {R_INPUT / 1e3:.1f}",
        f"c0_pf = {c0 * 1e12:.4f}",
        f"cu_pf = {unit * 1e12:.4f}",
        f"nominal_code = {NOMINAL_CODE}",
        "",
        "[second_integrator]",
        f"cs_pf = {CS_PF:.3f}",
        f"ci_pf = {ci_pf:.4f}",
        f"cs_over_ci = {k2:.4f}",
        "",
        "[summer]",
        f"cb2_over_cb1 = {summer_ratio:.4f}",
        "",
        "[resonator]",
        f"divider_ratio = {DIVIDER_RATIO:.5f}",
        f"divider_top_kohm = {divider_top / 1e3:.1f}",
        f"divider_bottom_kohm = {DIVIDER_BOTTOM / 1e3:.1f}",
        f"rg_kohm = {rg / 1e3:.1f}",
        f"rg_equivalent_mohm = {rg_equivalent / 1e6:.3f}",
        f"zero_hz = {ZERO_HZ:.1f}",
        "",
        "[c2]",
        "# negative: the charge follows the bit's sign, switched on during the search only",
        f"cc2_over_cs = {c2_to_cs:+.5f}",
        f"cc2_pf = {c2_to_cs * CS_PF:+.5f}",
        "",
        "[calibration]",
        f"idac_fraction = {CAL_INPUT:.5f}",
        "",
    ]

    elapsed = time.time() - started
    say(f"run time {elapsed:.0f} s")
    if arguments.quick:
        say("quick run: nothing written")
        return
    document += ["", f"Run time {elapsed:.0f} s on one core."]
    (arguments.output / "tables.md").write_text("\n".join(document) + "\n")
    (arguments.output / "ratios.toml").write_text("\n".join(ratios))
    say(f"wrote {arguments.output / 'tables.md'} and {arguments.output / 'ratios.toml'}")


if __name__ == "__main__":
    main()
