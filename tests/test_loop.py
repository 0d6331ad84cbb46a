# Loop script tests

import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "loop"))
import loop  # noqa: E402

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
    assert peak1.max() < loop.OTA1_LINEAR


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
        costs = [1 + 0.5 * (code - minimum) ** 2 for code in range(16)]
        assert loop.search(costs) == minimum


def test_search_without_rise_takes_least():
    falling = [1 + 0.01 * code for code in range(16)]
    rising = [1 + 0.01 * (15 - code) for code in range(16)]
    assert loop.search(falling) == 0
    assert loop.search(rising) == 15


def test_search_stops_at_first_rise():
    costs = [1.0] * 16
    costs[10] = 0.5
    costs[9] = 0.8
    costs[3] = 0.1
    assert loop.search(costs) == 10
    assert loop.search(costs, threshold=1.0) == 3


def test_contrast_takes_the_weaker_side():
    mean = np.array([9.0, 5.0, 2.0, 1.5, 1.0, 1.2, 1.1, 3.0])
    scatter = np.full(8, 0.1)
    assert near(loop.contrast(mean, scatter, 4), 1.0, 1e-9)
    assert near(loop.contrast(mean[::-1], scatter, 3), 1.0, 1e-9)


# calibration measure

def test_measure_filter_is_flat_in_band():
    taps = loop.design_fir(loop.FIR_TAPS, stop_hz=loop.FIR_STOP_HZ)
    response = 20 * np.log10(loop.measure_response(taps, np.array([0, 5e3, 10e3, 15e3, 20e3, 32e3, 60e3])))
    print(f"  response {response.round(2)} dB")
    assert np.all(np.abs(response[:5]) < 0.5)
    assert np.all(response[5:] < -40)


def test_cost_follows_rc_only():
    design = loop.make_loop(RATIO, K2, c2_shift=-0.6)
    taps = loop.design_fir(loop.FIR_TAPS, stop_hz=loop.FIR_STOP_HZ)
    factors = [(1.1, 1.0), (1.0, 1.1), (0.9, 1.0)]
    mean, _, _, _ = loop.cost_curves(design, None, 2**13, 1, taps, 13, factors=factors)
    assert np.array_equal(mean[0], mean[1])
    assert not np.array_equal(mean[0], mean[2])
    assert np.all(mean > 0)
