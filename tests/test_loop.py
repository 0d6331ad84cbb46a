# Loop script tests

import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "loop"))
import loop  # noqa: E402
from sadrctrim import decimate, variance  # noqa: E402

RATIO = 2.5
K2 = 0.18


def near(value, expected, tolerance):
    return abs(value - expected) <= tolerance


# array and alpha

def test_alpha_of_codes():
    assert near(float(loop.code_alpha(7)), 1.0, 1e-12)
    assert near(float(loop.code_alpha(7, 0.8)), 1.25, 1e-12)
    assert near(float(loop.code_alpha(0)), 1 / 0.754, 0.005)
    assert near(float(loop.code_alpha(15)), 1 / 1.282, 0.005)
    assert [loop.ideal_code(rc) for rc in (0.80, 1.00, 1.23)] == [14, 7, 2]


# ideal loop

def test_ideal_sqnr_at_minus_6_dbfs():
    # plain (1 - 1/z)^2 loop with a +-1 quantizer of error power 1/3, less 3 dB for the single-bit gain
    noise = (1 / 3) * math.pi**4 / (5 * loop.OSR**5)
    bound = 10 * math.log10((loop.amplitude_of(-6) ** 2 / 2) / noise) - 3
    ideal = loop.make_loop(RATIO, K2, eld=0.0, noise=loop.DITHER, clip=None)
    sndr, peak1, _ = loop.tone_run(ideal, np.ones(2), 2**15, seeds=np.arange(2))
    print(f"  SQNR {sndr.round(1)} dB against bound {bound:.1f} dB")
    assert sndr.min() > bound
    assert peak1.max() < loop.ota1_range(loop.SUPPLIES[0])


def test_ntf_zero_placement():
    design = loop.make_loop(RATIO, K2)
    assert near(loop.ntf_zero_hz(design), loop.ZERO_HZ, 1.0)
    assert near(loop.ntf_zero_hz(design, 1.44) / loop.ntf_zero_hz(design), 1.2, 0.002)

    # notch in the simulated bitstream
    count = 2**16
    ideal = loop.make_loop(RATIO, K2, eld=0.0, noise=loop.DITHER, clip=None)
    for alpha in (1.0, 1.44):
        bits, _, _ = loop.simulate(ideal, np.full(8, alpha), count, dc=0.013, seeds=np.arange(8))
        window = np.hanning(count)[:, None]
        power = (np.abs(np.fft.rfft(bits * window, axis=0)) ** 2).mean(axis=1)
        smooth = np.convolve(power, np.ones(15) / 15, mode="same")
        frequency = np.fft.rfftfreq(count, loop.PERIOD)
        inside = (frequency > 4e3) & (frequency < 19e3)
        notch = frequency[inside][np.argmin(smooth[inside])]
        expected = loop.ntf_zero_hz(design, alpha)
        print(f"  alpha {alpha}: notch at {notch:.0f} Hz, expected {expected:.0f} Hz")
        assert near(notch, expected, 1200)


# search and contrast

def test_search_finds_convex_minimum():
    for minimum in (6, 9):
        costs = [1 + 2 * (code - minimum) ** 2 for code in range(16)]
        assert loop.search(costs) == minimum


def test_search_without_rise_takes_least():
    falling = [1 + 0.01 * code for code in range(16)]
    rising = [1 + 0.01 * (15 - code) for code in range(16)]
    assert loop.search(falling) == 0
    assert loop.search(rising) == 15


def test_search_stops_at_first_rise():
    costs = [1.0] * 16
    costs[10] = 0.5
    costs[3] = 0.1
    assert loop.search(costs) == 10
    assert loop.search(costs, threshold=1.0) == 3


def test_search_backs_off_from_the_rise():
    costs = [1.0] * 16
    costs[6] = 2.0
    assert loop.search(costs) == 7
    assert loop.search(costs, back_off=1) == 8
    costs[14] = 2.0
    assert loop.search(costs, back_off=1) == 15


def test_search_needs_a_confirmed_rise():
    costs = [1.0] * 16
    costs[10] = 2.0
    costs[4] = 2.0
    confirm = [1.0] * 16
    confirm[4] = 2.0
    assert loop.search(costs) == 11
    assert loop.search(costs, confirm) == 5


def test_optimum_skips_limited_codes_and_takes_the_lowest_tie():
    mean = np.array([0.5, 3.0, 1.02, 1.0, 1.01, 1.2])
    error = np.full(6, 0.03)
    acted = np.array([True, True, False, False, False, False])
    assert loop.exhaustive_optimum(mean, error, acted) == 2
    assert loop.exhaustive_optimum(mean, np.full(6, 0.001), acted) == 3
    assert loop.exhaustive_optimum(mean, error, np.ones(6, bool)) is None


# calibration measure

def test_measure_filter_is_flat_in_band():
    taps = loop.design_fir(loop.FIR_TAPS, stop_hz=loop.FIR_STOP_HZ)
    response = 20 * np.log10(loop.measure_response(taps, np.array([0, 5e3, 10e3, 15e3, 20e3, 32e3, 60e3])))
    print(f"  response {response.round(2)} dB")
    assert np.all(np.abs(response[:5]) < 0.5)
    assert np.all(response[5:] < -40)


def test_record_measure_matches_the_decimator():
    taps = loop.design_fir(loop.FIR_TAPS, stop_hz=loop.FIR_STOP_HZ)
    design = loop.make_loop(RATIO, K2, clip=0.7, limit=loop.limit_level(), asymmetry=loop.asymmetry_fraction())
    alpha = np.array([1.0, 1.3])
    record = 2**13
    costs, _, _ = loop.measure_lanes(design, alpha, np.full(2, loop.CAL_INPUT), np.arange(2), record, 2, taps, 13)
    bits, _, _ = loop.simulate(design, alpha, 2 * record, dc=loop.CAL_INPUT, seeds=np.arange(2), calibration=True)
    expected = [variance(decimate(bits[index * record:(index + 1) * record], taps), 13) * loop.FULL_SCALE**2 for index in (0, 1)]
    print(f"  costs {costs.ravel()}")
    assert np.allclose(costs, expected)


def test_limit_acts_in_calibration_mode_only():
    design = loop.make_loop(RATIO, K2, clip=0.94, limit=loop.limit_level())
    alpha = np.full(2, 1.3)
    _, held, _ = loop.simulate(design, alpha, 2**13, dc=loop.CAL_INPUT, seeds=np.arange(2), calibration=True)
    _, free, _ = loop.simulate(design, alpha, 2**13, dc=loop.CAL_INPUT, seeds=np.arange(2))
    print(f"  v1 peak {held.round(3)} V held, {free.round(3)} V free")
    assert np.all(held <= loop.limit_level() + 1e-9)
    assert np.all(free > loop.limit_level())


def test_cost_follows_rc_only():
    design = loop.make_loop(RATIO, K2, clip=0.7, limit=loop.limit_level())
    taps = loop.design_fir(loop.FIR_TAPS, stop_hz=loop.FIR_STOP_HZ)
    factors = [(1.1, 1.0), (1.0, 1.1), (0.9, 1.0)]
    alpha = np.concatenate([loop.code_alpha(np.arange(loop.CODES), r_factor=r, c_factor=c) for r, c in factors])
    costs, _, _ = loop.measure_lanes(design, alpha, np.full(alpha.size, loop.CAL_INPUT), np.zeros(alpha.size, int), 2**13, 1, taps, 13)
    costs = costs[0].reshape(len(factors), loop.CODES)
    assert np.array_equal(costs[0], costs[1])
    assert not np.array_equal(costs[0], costs[2])
    assert np.all(costs > 0)
