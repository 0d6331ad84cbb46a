#!/usr/bin/env python3
# Loop design script

import argparse
import math
import multiprocessing
import sys
import time
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
from sadrctrim import decimate, fir_decimate, sndr_db, variance  # noqa: E402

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
OTA1_HEADROOM = 0.38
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

# search edge: the v1 limit of the calibration mode, from the limit bench at typical
IDAC_R = 0.4
IDAC = 4e-6
LIMIT_OVER_IDAC_R = 1.238
SUPPLIES = (1.08, 1.32)
ELD_MEASURED = 0.024
ELD_TOP = 0.10
DC_SPREAD = 0.005
ASYMMETRY_FC = 0.3
RC_FINE = tuple(np.round(np.arange(0.80, 1.2301, 0.01), 2))
RC_COARSE = (0.80, 0.85, 0.90, 0.95, 1.00, 1.05, 1.10, 1.15, 1.20, 1.23)
RC_SHOWN = (0.80, 1.00, 1.23)

# calibration measure
CIC_RATIO = 16
FIR_RATIO = 4
FIR_TAPS = 32
FIR_STOP_HZ = 32e3
RISE_THRESHOLD = 0.15
BACK_OFF = 1
SEARCH_DITHER = 95e-6
SEARCH_COUNT = 2**16
LONG_FACTOR = 4
SEEDS = 8
LONG_SEED_OFFSET = 1000
BATCH = 1024
WORKERS = 2


@dataclass(frozen=True)
class Loop:
    k1: float
    k2: float
    b1: float
    b2: float
    g: float
    eld: float = 0.08
    clip: float = None
    limit: float = None
    asymmetry: float = 0.0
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


def ota1_range(vdd):
    """OTA1's differential output limit, which follows the supply."""
    return vdd - OTA1_HEADROOM


def search_noise():
    """In-band input noise during the search: thermal noise and the search dither."""
    return math.hypot(NOISE_BUDGET, SEARCH_DITHER)


def limit_level():
    return LIMIT_OVER_IDAC_R * IDAC_R


def asymmetry_fraction(charge_fc=ASYMMETRY_FC):
    """Charge difference of the DAC's two edges as a fraction of a period's DAC charge."""
    return charge_fc * 1e-15 / (IDAC * PERIOD)


def lane_values(value, lanes):
    return np.broadcast_to(np.asarray(value, dtype=float), (lanes,)).copy()


def run_lanes(loop, alpha, count, consume, dc=0.0, amplitude=0.0, tone_hz=TONE_HZ, seeds=0, calibration=False, chunk=4096):
    """Step lanes of the loop for count periods, handing each chunk's bits and limit action to consume.

    Returns the v1 and v2 peaks in volts. The limit acts in calibration mode only, OTA1's clip always.
    """
    alpha = np.atleast_1d(np.asarray(alpha, dtype=float))
    lanes = alpha.size
    dc = lane_values(dc, lanes)
    amplitude = lane_values(amplitude, lanes)
    seeds = np.broadcast_to(np.asarray(seeds), (lanes,))
    generators = [np.random.default_rng([int(seed), 20]) for seed in seeds]
    clip = None if loop.clip is None else lane_values(loop.clip, lanes) / FULL_SCALE
    limit = None if (loop.limit is None or not calibration) else lane_values(loop.limit, lanes) / FULL_SCALE

    # lane coefficients
    input_gain = alpha * loop.k1
    now_gain = input_gain * (1 - lane_values(loop.eld, lanes))
    late_gain = input_gain * lane_values(loop.eld, lanes)
    edge_gain = input_gain * lane_values(loop.asymmetry, lanes)
    resonator = alpha * loop.g
    b2 = lane_values(loop.b2, lanes)

    x1 = np.zeros(lanes)
    x2 = np.zeros(lanes)
    previous = np.ones(lanes)
    peak1 = np.zeros(lanes)
    peak2 = np.zeros(lanes)
    tone = np.sin(2 * np.pi * tone_hz * PERIOD * (np.arange(count) + 0.5))

    for start in range(0, count, chunk):
        stop = min(start + chunk, count)
        bits = np.empty((stop - start, lanes), np.int8)
        acted = np.zeros((stop - start, lanes), bool)

        # input and noise of this chunk
        drive = dc + np.outer(tone[start:stop], amplitude)
        if loop.noise_rms > 0:
            drive += loop.noise_rms * np.stack([gen.standard_normal(stop - start) for gen in generators], axis=1)
        drive *= input_gain

        for n in range(stop - start):
            y = loop.b1 * x1 + b2 * x2
            bit = np.copysign(1.0, y)
            x2 = x2 + loop.k2 * x1
            # the DAC's rising edge carries the asymmetry charge
            x1 = x1 + drive[n] - now_gain * bit - late_gain * previous - resonator * x2 - edge_gain * (bit > previous)
            if limit is not None:
                np.greater(np.abs(x1), limit, out=acted[n])
                np.clip(x1, -limit, limit, out=x1)
            if clip is not None:
                np.clip(x1, -clip, clip, out=x1)
            np.maximum(peak1, np.abs(x1), out=peak1)
            np.maximum(peak2, np.abs(x2), out=peak2)
            previous = bit
            bits[n] = bit
        consume(start, bits, acted)
    return peak1 * FULL_SCALE, peak2 * FULL_SCALE


def simulate(loop, alpha, count, dc=0.0, amplitude=0.0, tone_hz=TONE_HZ, seeds=0, calibration=False, chunk=4096):
    """Run lanes of the loop for count periods; returns bits and v1, v2 peak swings in volts."""
    lanes = np.atleast_1d(alpha).size
    bits = np.empty((count, lanes), np.int8)

    def keep(start, chunk_bits, acted):
        bits[start:start + chunk_bits.shape[0]] = chunk_bits

    peak1, peak2 = run_lanes(loop, alpha, count, keep, dc=dc, amplitude=amplitude, tone_hz=tone_hz, seeds=seeds, calibration=calibration, chunk=chunk)
    return bits, peak1, peak2


class RecordMeasure:
    """Calibration measure of consecutive records, each from a cleared sinc3 and FIR.

    The sinc3 runs as a stream, so a long record never holds its bits. Limit action is counted after the
    discarded samples of each record.
    """

    def __init__(self, lanes, record, records, taps, discard):
        self.record = record
        self.records = records
        self.taps = taps
        self.discard = discard
        self.samples = [np.zeros((record // CIC_RATIO, lanes), np.float32) for _ in range(records)]
        self.acted = np.zeros((records, lanes), np.int64)
        self.lanes = lanes

    def __call__(self, start, bits, acted):
        index, offset = divmod(start, self.record)
        if offset == 0:
            self.state = np.zeros((3, self.lanes), np.int64)
            self.history = np.zeros((3, self.lanes), np.int64)

        # integrate three times, then comb three times at the low rate
        stage = bits.astype(np.int64)
        for level in range(3):
            stage = np.cumsum(stage, axis=0) + self.state[level]
            self.state[level] = stage[-1]
        low = stage[CIC_RATIO - 1::CIC_RATIO]
        combed = np.concatenate([self.history, low])
        for _ in range(3):
            combed = np.diff(combed, axis=0)
        self.history = np.concatenate([self.history, low])[-3:]
        first = offset // CIC_RATIO
        self.samples[index][first:first + low.shape[0]] = combed[-low.shape[0]:] / CIC_RATIO**3

        # count limit action after the discard
        settled = self.discard * CIC_RATIO * FIR_RATIO
        skip = max(0, settled - offset)
        self.acted[index] += acted[skip:].sum(axis=0)

    def costs(self):
        """Cost P (V^2) of each record, per lane."""
        return np.stack([variance(fir_decimate(samples, self.taps, FIR_RATIO), self.discard) for samples in self.samples]) * FULL_SCALE**2


def measure_batch(job):
    """Worker: records of one batch of lanes; returns costs, limit action and v1 peaks."""
    loop, alpha, dc, seeds, record, records, taps, discard = job
    measure = RecordMeasure(alpha.size, record, records, taps, discard)
    peak1, _ = run_lanes(loop, alpha, record * records, measure, dc=dc, seeds=seeds, calibration=True)
    return measure.costs(), measure.acted, peak1


def split_loop(loop, lanes, start, stop):
    """The lanes start:stop of a loop whose fields may be per lane."""
    fields = {}
    for name in ("eld", "clip", "limit", "asymmetry", "b2"):
        value = getattr(loop, name)
        if value is not None and np.ndim(value) > 0:
            fields[name] = np.asarray(value)[start:stop]
    return replace(loop, **fields)


def measure_lanes(loop, alpha, dc, seeds, record, records, taps, discard, pool=None):
    """Costs (records x lanes), limit action (records x lanes) and v1 peaks over many lanes in batches."""
    lanes = alpha.size
    count = -(-lanes // BATCH)
    count = -(-count // WORKERS) * WORKERS
    size = -(-lanes // count)
    jobs = []
    for start in range(0, lanes, size):
        stop = min(start + size, lanes)
        jobs.append((split_loop(loop, lanes, start, stop), alpha[start:stop], dc[start:stop], seeds[start:stop], record, records, taps, discard))
    results = pool.map(measure_batch, jobs) if pool else [measure_batch(job) for job in jobs]
    return (
        np.concatenate([result[0] for result in results], axis=1),
        np.concatenate([result[1] for result in results], axis=1),
        np.concatenate([result[2] for result in results]),
    )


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


def make_loop(ratio, k2, eld=ELD_ALLOWANCE, clip=None, limit=None, asymmetry=0.0, noise=NOISE_BUDGET):
    """Loop with b1 k1 : b2 k1 k2 = ratio : 1 and resonator zeros at ZERO_HZ."""
    k1 = nominal_k1()
    theta = 2 * math.pi * ZERO_HZ * PERIOD
    return Loop(
        k1=k1,
        k2=k2,
        b1=1.0,
        b2=1.0 / (np.asarray(ratio) * k2),
        g=2 * (1 - math.cos(theta)) / k2,
        eld=eld,
        clip=clip,
        limit=limit,
        asymmetry=asymmetry,
        noise_rms=thermal_rms(noise) if noise else 0.0,
    )


def ntf_zero_hz(loop, alpha=1.0):
    # loop filter poles from the resonator: z^2 - (2 - alpha g k2) z + 1 = 0
    return math.acos(1 - alpha * loop.g * loop.k2 / 2) * FS_HZ / (2 * math.pi)


def amplitude_of(dbfs):
    return 10 ** (dbfs / 20)


def tone_run(loop, alpha, count, dbfs=TONE_DBFS, seeds=0):
    """SNDR in dB and peak swings for a tone at dbfs in normal operation, per lane."""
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


def search(costs, confirm=None, threshold=RISE_THRESHOLD, back_off=0):
    """Step down from the top code and stop at the first rise above threshold, else take the least cost.

    A rise is judged against the mean P of the two codes above, so one low record does not fake it. With
    confirm (the second record of every code), the top code is measured twice, and a rise must show again
    in the second record of that code, otherwise the search goes on with the lower of the two. The code
    returned lies back_off codes above the last one before the rise.
    """
    costs = [float(cost) for cost in costs]
    top = len(costs) - 1
    accepted = [costs[top]] if confirm is None else [costs[top], float(confirm[top])]
    for code in range(top - 1, -1, -1):
        reference = sum(accepted[-2:]) / len(accepted[-2:])
        value = costs[code]
        if value > reference * (1 + threshold):
            if confirm is None or confirm[code] > reference * (1 + threshold):
                return min(code + 1 + back_off, top)
            value = min(value, float(confirm[code]))
        accepted.append(value)
    return int(np.argmin(costs))


def exhaustive_optimum(mean, error, acted):
    """Least mean P over the codes where the limit never acts; ties within a standard error go to the lowest code."""
    free = [code for code in range(len(mean)) if not acted[code]]
    if not free:
        return None
    least = min(free, key=lambda code: mean[code])
    tied = [code for code in free if mean[code] - mean[least] < error[code]]
    return min(tied)


def ideal_code(rc):
    return int(np.argmin(np.abs(code_alpha(np.arange(CODES), rc) - 1)))


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def say(text):
    print(text, flush=True)


@dataclass(frozen=True)
class Case:
    name: str
    vdd: float = SUPPLIES[0]
    eld: float = ELD_ALLOWANCE
    dc: float = CAL_INPUT
    asymmetry_fc: float = ASYMMETRY_FC
    rc: tuple = RC_COARSE


def calibration_case(case, ratio, k2, seeds, record, taps, discard, pool):
    """Search and exhaustive optimum for every RC of a case; returns a dict of arrays over (RC, code, seed)."""
    codes = np.arange(CODES)
    rc = np.array(case.rc)
    alpha = np.repeat(np.concatenate([code_alpha(codes, value) for value in rc]), seeds)
    lanes = alpha.size
    loop = make_loop(ratio, k2, eld=case.eld, clip=ota1_range(case.vdd), limit=limit_level(), asymmetry=asymmetry_fraction(case.asymmetry_fc), noise=search_noise())
    seed = np.tile(np.arange(seeds), rc.size * CODES)
    dc = np.full(lanes, case.dc)
    shape = (rc.size, CODES, seeds)

    # two search records per code, then one record four times as long on other seeds
    costs, acted, peak1 = measure_lanes(loop, alpha, dc, seed, record, 2, taps, discard, pool)
    long_costs, long_acted, _ = measure_lanes(loop, alpha, dc, seed + LONG_SEED_OFFSET, record * LONG_FACTOR, 1, taps, discard, pool)
    first, second = costs[0].reshape(shape), costs[1].reshape(shape)
    long_costs = long_costs[0].reshape(shape)
    long_acted = long_acted[0].reshape(shape)

    chosen = np.array([[search(first[r, :, s], second[r, :, s], back_off=BACK_OFF) for s in range(seeds)] for r in range(rc.size)], dtype=int)
    mean = long_costs.mean(axis=2)
    error = long_costs.std(axis=2, ddof=1) / math.sqrt(seeds)
    optimum = np.array([exhaustive_optimum(mean[r], error[r], long_acted[r].sum(axis=1) > 0) for r in range(rc.size)], dtype=object)
    miss = np.array([
        max(abs(int(code) - optimum[r]) for code in chosen[r]) if optimum[r] is not None else CODES
        for r in range(rc.size)
    ])
    return dict(
        rc=rc, first=first, second=second, acted=acted[0].reshape(shape), peak1=peak1.reshape(shape).max(axis=2),
        long_mean=mean, long_error=error, long_acted=long_acted.sum(axis=2), chosen=chosen, optimum=optimum, miss=miss,
    )


def chosen_tones(case, result, ratio, k2, count, seeds):
    """SNDR and v1 peak of the -6 dBFS tone in normal operation at 1.08 V, at each seed's chosen code."""
    rc = result["rc"]
    alpha = np.array([code_alpha(result["chosen"][r, s], rc[r]) for r in range(rc.size) for s in range(seeds)])
    loop = make_loop(ratio, k2, eld=case.eld, clip=ota1_range(SUPPLIES[0]), asymmetry=asymmetry_fraction(case.asymmetry_fc))
    sndr, peak1, _ = tone_run(loop, alpha, count, seeds=np.tile(np.arange(seeds), rc.size))
    return sndr.reshape(rc.size, seeds), peak1.reshape(rc.size, seeds)


def main():
    parser = argparse.ArgumentParser(description="Design the modulator loop and its calibration search.")
    parser.add_argument("--quick", action="store_true", help="fewer seeds, shorter records and fewer cases, writes nothing")
    parser.add_argument("--output", type=Path, default=Path(__file__).resolve().parent, help="folder for tables.md and ratios.toml")
    arguments = parser.parse_args()
    started = time.time()

    # record counts and cases
    nominal = Case("nominal", rc=RC_FINE)
    cases = [
        Case(f"ELD {ELD_MEASURED:.1%}", eld=ELD_MEASURED),
        Case(f"ELD {ELD_TOP:.0%}", eld=ELD_TOP),
        Case(f"DC +{DC_SPREAD:.1%} FS", dc=CAL_INPUT + DC_SPREAD),
        Case(f"DC -{DC_SPREAD:.1%} FS", dc=CAL_INPUT - DC_SPREAD),
        Case(f"supply {SUPPLIES[1]:.2f} V", vdd=SUPPLIES[1]),
        Case("no edge asymmetry", asymmetry_fc=0.0),
        Case(f"ELD {ELD_MEASURED:.1%}, DC -{DC_SPREAD:.1%} FS", eld=ELD_MEASURED, dc=CAL_INPUT - DC_SPREAD),
        Case(f"ELD {ELD_TOP:.0%}, DC +{DC_SPREAD:.1%} FS", eld=ELD_TOP, dc=CAL_INPUT + DC_SPREAD),
    ]
    if arguments.quick:
        tone_count, record, seeds = 2**15, 2**14, 4
        nominal = Case("nominal", rc=(0.80, 1.00, 1.23))
        cases = cases[:2]
        cases = [replace(case, rc=(0.80, 1.23)) for case in cases]
    else:
        tone_count, record, seeds = 2**17, SEARCH_COUNT, SEEDS
    document = [
        "Generated by loop/loop.py; do not edit.",
        "",
        "# Loop design tables",
        "",
    ]
    pool = multiprocessing.get_context("fork").Pool(WORKERS)

    # array and first integrator
    c0, unit = array_caps()
    k1 = nominal_k1()
    low_range = ota1_range(SUPPLIES[0])
    say(f"array: C0 = {c0 * 1e12:.3f} pF, Cu = {unit * 1e12:.3f} pF, k1 = T/(R C(7)) = {k1:.4f}")

    # choose the path ratio
    say("path ratio: ideal loop with the ELD allowance, -6 dBFS tone")
    reference_k2 = 0.2
    choices = np.array(RATIO_CHOICES)
    sndr, peak1, _ = averaged_tone(make_loop(choices, reference_k2, noise=DITHER), tone_count, ratio_count=choices.size)
    ratio_rows = list(zip(RATIO_CHOICES, sndr, peak1))
    for ratio, value, peak in ratio_rows:
        say(f"  ratio {ratio:.2f}: SQNR {value:.1f} dB, v1 peak {peak:.3f} V")
    # take the smallest ratio within 0.3 dB of the best, since it gives v1 the least swing
    allowed = [row for row in ratio_rows if row[2] * 1.25 <= low_range] or ratio_rows
    top = max(row[1] for row in allowed)
    ratio = min(row[0] for row in allowed if row[1] >= top - 0.3)

    # scale k2 for the v2 swing
    _, _, peak2 = averaged_tone(make_loop(ratio, reference_k2, noise=DITHER), tone_count, dbfs=20 * math.log10(0.9))
    k2 = round(reference_k2 * V2_TARGET / float(peak2[0]), 3)
    ideal = make_loop(ratio, k2, eld=0.0, noise=DITHER)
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

    # nominal case over the fine RC grid
    level = limit_level()
    say(f"search edge: limit {level:.4f} V ({LIMIT_OVER_IDAC_R:.3f} Idac R), nominal case over {len(nominal.rc)} RC values, {seeds} seeds")
    result = calibration_case(nominal, ratio, k2, seeds, record, taps, discard, pool)
    sndr, tone1 = chosen_tones(nominal, result, ratio, k2, tone_count, seeds)
    say(f"  worst code error {result['miss'].max()}, run time so far {time.time() - started:.0f} s")

    # table c: cost against code at three RCs
    document += [
        "",
        "## c) Calibration cost against code",
        "",
        f"The search runs the plain feedforward loop with the calibration input ({CAL_INPUT:.4f} FS), and a v1 limit at",
        f"{level:.3f} V differential ({LIMIT_OVER_IDAC_R:.3f} times Idac R, the limit bench's typical figure) holds v1 in",
        "calibration mode only. The limit's level follows the reference, so in the model it is a fixed fraction of full",
        f"scale at every corner, while OTA1's range follows the supply ({low_range:.2f} V at {SUPPLIES[0]:.2f} V). The cost P is the",
        f"variance of a decimated record of {record} periods after a cleared decimator and {discard} discarded samples, with",
        f"thermal noise at {NOISE_BUDGET * 1e6:.0f} uV rms in the band, ELD {nominal.eld:.0%} and a DAC edge asymmetry of {nominal.asymmetry_fc} fC. During the",
        f"search a white dither of {SEARCH_DITHER * 1e6:.0f} uV rms in the band is added at the input ({search_noise() * 1e6:.0f} uV rms in all), because",
        "without it the idle patterns of the small DC input leave bumps of a few percent in P that stop the search early",
        "and move the least-P code along the flat valley (Loop design attempts, 9 and 10).",
        f"The long records are {LONG_FACTOR} times as long, on other seeds. A limit count is the number of seeds whose long",
        "record saw the limit act after the discard.",
    ]
    for rc in RC_SHOWN:
        index = int(np.argmin(np.abs(result["rc"] - rc)))
        rows = []
        for code in range(CODES):
            first = result["first"][index, code]
            rows.append((
                code, f"{code_alpha(code, rc):.3f}", f"{first.mean() * 1e9:.3f}", f"{first.std(ddof=1) / first.mean():.1%}",
                f"{result['long_mean'][index, code] * 1e9:.3f}", result["long_acted"][index, code], f"{result['peak1'][index, code]:.3f}",
            ))
        document += ["", f"RC {rc:.2f} of nominal:", ""]
        document += table(["code", "alpha", "mean P (1e-9 V^2)", "scatter", "long-record P (1e-9 V^2)", "limit count", "v1 peak (V)"], rows)

    # table d: search against the exhaustive optimum, nominal case
    document += [
        "",
        "## d) Search against the exhaustive optimum",
        "",
        f"The search measures code 15 twice, steps down and stops at the first rise of P by more than {RISE_THRESHOLD:.0%} over the mean",
        "P of the two codes above, once a second record of the same code shows the rise again. It then returns the code",
        f"{BACK_OFF + 1} above the rise, since the limit starts to act on rare peaks about one code before P rises (Loop design",
        "attempts, 11). Without a rise it takes the code of least recorded P. The exhaustive optimum takes, over the",
        "codes at which the limit never acts in any long record,",
        "the least mean long-record P, and codes whose mean lies within their standard error of it count as tied, the",
        f"lowest of them taken. The error is the largest distance of a seed's search code from it. Nominal case: supply",
        f"{nominal.vdd:.2f} V, ELD {nominal.eld:.0%}, calibration input {nominal.dc:.4f} FS, edge asymmetry {nominal.asymmetry_fc} fC,",
        f"{seeds} seeds. The tone is -6 dBFS at {TONE_HZ / 1e3:.0f} kHz in normal operation at {SUPPLIES[0]:.2f} V, at each seed's code.",
        "",
    ]
    rows = []
    for index, rc in enumerate(result["rc"]):
        optimum = result["optimum"][index]
        rows.append((
            f"{rc:.2f}", ideal_code(rc), "none" if optimum is None else optimum, " ".join(str(code) for code in result["chosen"][index]),
            result["miss"][index], f"{sndr[index].mean():.1f}", f"{sndr[index].min():.1f}", f"{tone1[index].max():.3f}",
        ))
        say(f"  RC {rc:.2f}: optimum {optimum}, search {result['chosen'][index].tolist()}, SNDR {sndr[index].min():.1f} dB, v1 {tone1[index].max():.3f} V")
    document += table(["RC", "code of alpha 1", "exhaustive optimum", "search codes", "error (codes)", "SNDR mean (dB)", "SNDR least (dB)", "tone v1 (V)"], rows)
    summary = [(nominal, result, sndr, tone1)]

    # table e: delay, asymmetry, calibration DC and supply on a coarser grid
    for case in cases:
        say(f"case {case.name}: {len(case.rc)} RC values, {seeds} seeds")
        case_result = calibration_case(case, ratio, k2, seeds, record, taps, discard, pool)
        case_sndr, case_tone = chosen_tones(case, case_result, ratio, k2, tone_count, seeds)
        summary.append((case, case_result, case_sndr, case_tone))
        say(f"  worst code error {case_result['miss'].max()}, run time so far {time.time() - started:.0f} s")
    pool.close()
    document += [
        "",
        "## e) Search edge over delay, asymmetry, calibration DC and supply",
        "",
        f"Each case changes the nominal one as named. The nominal case covers every 0.01 of RC; the others, to bound the",
        f"run time, cover RC {', '.join(f'{rc:.2f}' for rc in RC_COARSE)} only. The tone runs at {SUPPLIES[0]:.2f} V in every case, so the",
        f"{SUPPLIES[1]:.2f} V case shows a code chosen at the high supply and used at the low one.",
        "",
    ]
    rows = []
    for case, case_result, case_sndr, case_tone in summary:
        misses = [f"{rc:.2f}" for rc, miss in zip(case_result["rc"], case_result["miss"]) if miss > 1]
        codes = np.concatenate([case_result["chosen"].ravel()])
        rows.append((
            case.name, f"{case.vdd:.2f}", f"{case.eld:.1%}", f"{case.dc:.4f}", f"{case.asymmetry_fc}",
            len(case_result["rc"]), case_result["miss"].max(), " ".join(misses) or "none",
            f"{codes.min()} to {codes.max()}", f"{case_sndr.min():.1f}", f"{case_tone.max():.3f}",
        ))
    document += table(
        ["case", "supply (V)", "ELD", "calibration input (FS)", "asymmetry (fC)", "RC values", "worst error (codes)", "RC with error above 1", "search codes", "SNDR least (dB)", "tone v1 (V)"],
        rows,
    )
    for case, case_result, _, _ in summary[1:]:
        document += ["", f"{case.name}, exhaustive optimum and search codes per RC:", ""]
        document += table(
            ["RC", "optimum", "search codes", "error"],
            [
                (f"{rc:.2f}", "none" if optimum is None else optimum, " ".join(str(code) for code in chosen), miss)
                for rc, optimum, chosen, miss in zip(case_result["rc"], case_result["optimum"], case_result["chosen"], case_result["miss"])
            ],
        )
    worst = max(case_result["miss"].max() for _, case_result, _, _ in summary)
    least_sndr = min(case_sndr.min() for _, _, case_sndr, _ in summary)
    largest_swing = max(case_tone.max() for _, _, _, case_tone in summary)
    verdict = (
        f"The search lands within one step of the exhaustive optimum in every case and seed. The least SNDR at a chosen code is {least_sndr:.1f} dB."
        if worst <= 1
        else f"The search misses the exhaustive optimum by up to {worst} codes (cases and RC values in table e). The least SNDR at a chosen code is {least_sndr:.1f} dB."
    )
    document += ["", verdict, f"The largest v1 peak of the tone at a chosen code is {largest_swing:.3f} V against OTA1's {low_range:.2f} V at {SUPPLIES[0]:.2f} V."]
    say(verdict)

    # table f: R and C moved apart
    say("table f: R and C moved apart")
    factors = [(0.9, 1.0), (1.0, 0.9), (1.1, 1.0), (1.0, 1.1)]
    codes = np.arange(CODES)
    alpha = np.repeat(np.concatenate([code_alpha(codes, r_factor=r, c_factor=c) for r, c in factors]), seeds)
    loop = make_loop(ratio, k2, clip=low_range, limit=level, asymmetry=asymmetry_fraction(), noise=search_noise())
    seed = np.tile(np.arange(seeds), CODES * len(factors))
    apart, _, _ = measure_lanes(loop, alpha, np.full(alpha.size, CAL_INPUT), seed, record, 2, taps, discard)
    apart = apart.reshape(2, len(factors), CODES, seeds)
    apart_rows = []
    for index, (r_factor, c_factor) in enumerate(factors):
        chosen = [search(apart[0, index, :, s], apart[1, index, :, s], back_off=BACK_OFF) for s in range(seeds)]
        apart_rows.append((f"{r_factor:.2f}", f"{c_factor:.2f}", f"{r_factor * c_factor:.2f}", ideal_code(r_factor * c_factor), " ".join(str(code) for code in chosen)))
        say(f"  R x{r_factor:.2f}, C x{c_factor:.2f}: search {chosen}")
    document += [
        "",
        "## f) R and C moved apart",
        "",
        "The input resistors, the DAC reference resistor, the limit's threshold resistors and the resonator resistor are",
        "rppd of one width, so they move together, while the array and the second integrator's capacitors are cap_cmim.",
        "The same seeds are used in every row, so equal RC must give the same codes.",
        "",
    ]
    document += table(["R factor", "C factor", "RC", "code of alpha 1", "search codes"], apart_rows)

    # table g: the design
    say("table g: chosen design and swings")
    normal = make_loop(ratio, k2, clip=low_range, asymmetry=asymmetry_fraction())
    calibrating = replace(normal, limit=level, noise_rms=thermal_rms(search_noise()))
    _, cal1, cal2 = simulate(calibrating, np.ones(AVERAGED), tone_count, dc=CAL_INPUT, seeds=np.arange(AVERAGED), calibration=True)
    _, normal1, normal2 = tone_run(normal, np.ones(AVERAGED), tone_count, seeds=np.arange(AVERAGED))
    _, full1, full2 = tone_run(normal, np.ones(AVERAGED), tone_count, dbfs=20 * math.log10(0.9), seeds=np.arange(AVERAGED))
    rg_equivalent = R_INPUT * k1 / normal.g
    divider_top = DIVIDER_BOTTOM * (1 / DIVIDER_RATIO - 1)
    divider_source = divider_top * DIVIDER_BOTTOM / (divider_top + DIVIDER_BOTTOM)
    rg = rg_equivalent * DIVIDER_RATIO - divider_source
    ci_pf = CS_PF / k2
    summer_ratio = normal.b2 / normal.b1
    noise_share = R_INPUT / (rg + divider_source)
    response_text = ", ".join(f"{value:.2f} dB at {freq / 1e3:.0f} kHz" for freq, value in zip(check, response_db))
    design_rows = [
        ("k1 = T/(R C(7))", f"{k1:.4f}"),
        ("k2 = Cs/Ci", f"{k2:.3f}"),
        ("b1, b2 (b2/b1 = Cb2/Cb1)", f"{normal.b1:.3f}, {normal.b2:.3f} ({summer_ratio:.3f})"),
        ("b1 k1 : b2 k1 k2", f"{ratio:.2f} : 1"),
        ("g = T/(Rg,eq C(7))", f"{normal.g:.5f}"),
        ("NTF zeros at alpha 1, 0.8, 1.25", f"{ntf_zero_hz(normal) / 1e3:.2f}, {ntf_zero_hz(normal, 0.8) / 1e3:.2f}, {ntf_zero_hz(normal, 1.25) / 1e3:.2f} kHz"),
        ("c2", "none"),
        ("v1 limit, calibration mode only", f"{level:.4f} V differential ({LIMIT_OVER_IDAC_R:.3f} Idac R)"),
        ("OTA1 range in the model", f"vdd - {OTA1_HEADROOM} V differential ({ota1_range(SUPPLIES[0]):.2f} V at {SUPPLIES[0]:.2f} V, {ota1_range(SUPPLIES[1]):.2f} V at {SUPPLIES[1]:.2f} V)"),
        ("ELD allowance", f"{ELD_ALLOWANCE:.0%} of T"),
        ("DAC edge asymmetry", f"{ASYMMETRY_FC} fC on the rising edge, {asymmetry_fraction():.2e} of Idac T"),
        ("calibration input", f"{CAL_INPUT:.5f} FS ({CAL_INPUT * 100:.1f}% FS, Idac/32 per side)"),
        ("measure filter", f"sinc3 by {CIC_RATIO}, {FIR_TAPS}-tap FIR by {FIR_RATIO} ({FS_HZ / CIC_RATIO / FIR_RATIO / 1e3:.0f} kHz out)"),
        ("measure response", response_text),
        ("search record", f"{record} periods ({record // (CIC_RATIO * FIR_RATIO)} decimated samples), a second one to confirm a rise"),
        ("rise threshold", f"{RISE_THRESHOLD:.0%} above the mean P of the two codes above, confirmed on a second record"),
        ("code returned", f"{BACK_OFF + 1} above the first confirmed rise"),
        ("search dither", f"{SEARCH_DITHER * 1e6:.0f} uV rms white in the band at the input, calibration mode only"),
        ("discard", f"{discard} decimated samples after every code change and after reset, decimator cleared"),
        ("thermal noise", f"{NOISE_BUDGET * 1e6:.0f} uV rms in the band, {normal.noise_rms:.2e} FS per period"),
        ("v1, v2 peak, -6 dBFS tone, alpha 1", f"{normal1.max():.3f} V, {normal2.max():.3f} V"),
        ("v1, v2 peak, 0.9 FS tone, alpha 1", f"{full1.max():.3f} V, {full2.max():.3f} V"),
        ("v1, v2 peak, calibration input, alpha 1", f"{cal1.max():.3f} V, {cal2.max():.3f} V"),
        ("Rg,eq; divider; Rg", f"{rg_equivalent / 1e6:.2f} MOhm; {1 / DIVIDER_RATIO:.0f}:1; {rg / 1e3:.0f} kOhm"),
        ("Rg path noise power, share of the input resistors'", f"{noise_share:.1%}"),
    ]
    document += ["", "## g) Chosen design", ""]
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
        "[limit]",
        "# calibration mode only; the limit bench's typical level over Idac R",
        f"level_over_idac_r = {LIMIT_OVER_IDAC_R:.4f}",
        f"level_v = {level:.4f}",
        "",
        "[calibration]",
        f"idac_fraction = {CAL_INPUT:.5f}",
        f"search_record_periods = {record}",
        f"rise_threshold = {RISE_THRESHOLD:.2f}",
        f"codes_above_rise = {BACK_OFF + 1}",
        f"search_dither_uv_rms = {SEARCH_DITHER * 1e6:.0f}",
        f"discard_samples = {discard}",
        "",
    ]

    elapsed = time.time() - started
    say(f"run time {elapsed:.0f} s")
    if arguments.quick:
        say("quick run: nothing written")
        return
    document += ["", f"Run time {elapsed:.0f} s on {WORKERS} cores."]
    (arguments.output / "tables.md").write_text("\n".join(document) + "\n")
    (arguments.output / "ratios.toml").write_text("\n".join(ratios))
    say(f"wrote {arguments.output / 'tables.md'} and {arguments.output / 'ratios.toml'}")


if __name__ == "__main__":
    main()
