# Calibration logic against its bit-exact reference

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "rtl"))
sys.path.insert(0, str(ROOT / "loop"))
from sadrctrim import decimate, fir_decimate, sinc3, variance  # noqa: E402
import fir_taps  # noqa: E402
import loop  # noqa: E402

CASE = ROOT / "tests" / "cases" / "logic_bits.hex"
RECORD = 65536
DISCARD = 13
KEPT = 1024 - DISCARD
COST_SHIFT = 17
COST_TOP = 2**22 - 1
DEVIATION_LIMIT = 4096
OUTPUT_SHIFT = 4
FULL_SCALE = 0.8


def read_bits(path):
    """Bits (0 or 1) of a hex recording, 64 a line, first bit most significant."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    words = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith("//"):
            continue
        if len(text) != 16 or any(character not in "0123456789abcdefABCDEF" for character in text):
            raise ValueError(f"{path}:{number}: not a 64-bit hex word: {text!r}")
        words.append(int(text, 16))
    if not words:
        raise ValueError(f"{path}: no data")
    return np.array([(word >> (63 - place)) & 1 for word in words for place in range(64)], np.int64)


def reference_samples(ones):
    """Sinc3 samples of a record from a cleared decimator, counting a 1 bit as 1 and a 0 bit as 0."""
    return np.rint(sinc3(np.asarray(ones[:RECORD], np.int64)) * 16**3).astype(np.int64)


def reference_outputs(samples):
    """FIR outputs in units of 2^-6 sample steps: exact sums of the quantised taps, floored."""
    exact = fir_decimate(samples, np.array(fir_taps.quantised_taps(), float), loop.FIR_RATIO)
    return np.rint(exact).astype(np.int64) >> OUTPUT_SHIFT


def reference_cost(outputs):
    """Cost: (KEPT * sum d^2 - (sum d)^2) >> 17, saturated, with d the saturated deviation from the first kept output."""
    outputs = np.asarray(outputs, np.int64)
    if outputs.size != 1024:
        raise ValueError(f"record of {outputs.size} outputs, need 1024")
    kept = outputs[DISCARD:]
    deviation = np.clip(kept - kept[0], -DEVIATION_LIMIT, DEVIATION_LIMIT - 1)
    first = int(deviation.sum())
    second = int((deviation * deviation).sum())
    return min((KEPT * second - first * first) >> COST_SHIFT, COST_TOP)


def cost_to_volts2(cost):
    """Cost in V^2 of the +-1 measure: one output step is 2^-6 of 2/4096 full scale."""
    step = 2.0**-6 * 2 / 4096 * FULL_SCALE
    return cost * 2.0**COST_SHIFT / KEPT**2 * step**2


def run_rtl(bits_path):
    """Sinc3 samples, FIR outputs and the first cost of the RTL on a recording, from Icarus."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} is not installed")
    build = Path("/tmp") / f"sadrctrim_logic_test_{Path(bits_path).stem}"
    build.mkdir(exist_ok=True)
    program = build / "measure.vvp"
    sources = [str(ROOT / "benches" / "logic" / "measure_tb.sv")] + sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    subprocess.run(["iverilog", "-g2012", "-o", str(program)] + sources, check=True)
    run = subprocess.run(["vvp", "-n", str(program), f"+bits={bits_path}"], capture_output=True, text=True)
    if run.returncode != 0:
        raise RuntimeError(f"vvp failed: {run.stdout[-500:]} {run.stderr[-500:]}")
    samples, outputs, costs = [], [], []
    for line in run.stdout.splitlines():
        fields = line.split()
        if fields[:1] == ["sample"]:
            samples.append(int(fields[2]))
        elif fields[:1] == ["output"]:
            outputs.append(int(fields[2]))
        elif fields[:1] == ["cost"]:
            costs.append(int(fields[1]))
    return np.array(samples), np.array(outputs), costs


@pytest.fixture(scope="module")
def recording():
    return read_bits(CASE)


@pytest.fixture(scope="module")
def rtl(recording):
    print(f"running the RTL on {CASE.name}")
    return run_rtl(CASE)


# A record start restarts the decimator's phase without zeroing it, so the first three samples and
# the first eight outputs may hold what came before; the cost never sees them.
FIRST_SAMPLE = 3
FIRST_OUTPUT = 8


def test_rtl_samples_match_reference(recording, rtl):
    samples, _, _ = rtl
    expected = reference_samples(recording)
    assert samples.size == expected.size == 4096
    assert np.array_equal(samples[FIRST_SAMPLE:], expected[FIRST_SAMPLE:])


def test_rtl_outputs_match_reference(recording, rtl):
    _, outputs, _ = rtl
    expected = reference_outputs(reference_samples(recording))
    assert outputs.size == 1024
    assert np.array_equal(outputs[FIRST_OUTPUT:], expected[FIRST_OUTPUT:])
    assert FIRST_OUTPUT < DISCARD


def test_rtl_cost_matches_reference(recording, rtl):
    _, _, costs = rtl
    expected = reference_cost(reference_outputs(reference_samples(recording)))
    print(f"RTL cost {costs}, reference {expected}")
    assert costs == [expected]


def test_reference_tracks_the_float_measure(recording):
    # the measure of loop.py on the same record, +-1 bits and unquantised taps
    taps = loop.design_fir(loop.FIR_TAPS, stop_hz=loop.FIR_STOP_HZ)
    exact = variance(decimate(2 * recording[:RECORD] - 1, taps), DISCARD) * FULL_SCALE**2
    cost = reference_cost(reference_outputs(reference_samples(recording)))
    print(f"float P {exact:.4e} V^2, reference {cost_to_volts2(cost):.4e} V^2")
    assert cost_to_volts2(cost) == pytest.approx(exact, rel=0.01)


def test_cost_known_answer():
    # deviations alternating +a and -a about a level have variance a^2
    outputs = np.full(1024, 500, np.int64)
    outputs[DISCARD + 1::2] += 40
    outputs[DISCARD + 2::2] -= 40
    mean = 40 / KEPT
    expected = (KEPT**2 * (np.mean((outputs[DISCARD:] - 500.0) ** 2) - mean**2))
    assert reference_cost(outputs) == int(expected) >> COST_SHIFT
    doubled = 500 + 2 * (outputs - 500)
    assert reference_cost(doubled) == pytest.approx(4 * reference_cost(outputs), rel=1e-3)


def test_cost_ignores_discarded_and_offset():
    rng = np.random.default_rng(5)
    outputs = rng.integers(-300, 300, 1024)
    changed = outputs.copy()
    changed[:DISCARD] = 9999
    assert reference_cost(changed) == reference_cost(outputs)
    assert reference_cost(outputs + 1234) == reference_cost(outputs)
    assert reference_cost(-outputs) == reference_cost(outputs)


def test_cost_saturates():
    outputs = np.zeros(1024, np.int64)
    outputs[DISCARD + 1::2] = 100000
    assert reference_cost(outputs) == COST_TOP


def test_cost_wrong_length_fails():
    with pytest.raises(ValueError):
        reference_cost(np.zeros(1000, np.int64))


def test_garbled_recording_fails(tmp_path):
    garbled = tmp_path / "garbled.hex"
    garbled.write_text("0123456789abcdef\n0123456789abcdeg\n")
    with pytest.raises(ValueError, match="not a 64-bit hex word"):
        read_bits(garbled)
    with pytest.raises(ValueError, match="no such file"):
        read_bits(tmp_path / "missing.hex")


def test_short_recording_fails_in_rtl(tmp_path):
    short = tmp_path / "short.hex"
    short.write_text("\n".join(CASE.read_text().splitlines()[:500]) + "\n")
    with pytest.raises(RuntimeError, match="fewer than"):
        run_rtl(short)
