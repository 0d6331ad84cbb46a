# Model bench tests

import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)
sys.path.insert(0, str(ROOT / "loop"))
import loop  # noqa: E402


def test_worst_error_in_both_orders():
    assert bench.worst_error([4, 6, 4], 4) == (2, [0, 2, 0])
    assert bench.worst_error([6, 4, 4], 4) == (2, [2, 0, 0])
    assert bench.worst_error([3, 4, 7], 5)[0] == 2
    assert bench.worst_error([7, 4, 3], 5)[0] == 2
    assert bench.worst_error([5], None) == (None, [])


def test_exhaustive_optimum_in_both_orders():
    # least mean P where the limit never acts; a tie within a standard error goes to the lower code
    means = np.array([5.0, 1.0, 1.05, 2.0])
    errors = np.full(4, 0.1)
    assert loop.exhaustive_optimum(means, errors, [True, False, False, False]) == 1
    assert loop.exhaustive_optimum(means[::-1], errors, [False, False, False, True]) == 1
    assert loop.exhaustive_optimum(np.array([1.0, 0.5]), np.full(2, 0.01), [False, True]) == 0
    assert loop.exhaustive_optimum(np.array([1.0, 0.5]), np.full(2, 0.01), [True, True]) is None


def test_search_records_in_order():
    # P falls towards code 6 and rises threefold below it, on both records
    first = np.array([9.0] * 6 + [1.0] * 10)
    code, _ = bench.python_search_costs(first, first.copy())
    assert code == 5 + 1 + loop.BACK_OFF

    # a rise on the first record only is not confirmed, so the search goes on to the least P
    second = first.copy()
    second[5] = 1.0
    first[:5] = 1.0
    code, _ = bench.python_search_costs(first, second)
    assert code == int(np.argmin(first))


def test_schedule_restart():
    schedule = bench.search_schedule(restart_at=8)
    codes = [code for code, _, _ in schedule]
    assert codes[:2] == [15, 15] and codes[16:18] == [15, 15] and codes[-2:] == [0, 0]
    assert all(cal == 1 and periods == bench.RECORD for _, cal, periods in schedule)


# the model itself, in Icarus

def icarus_model(tmp_path):
    executable = tmp_path / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(executable), str(ROOT / "benches" / "model" / "model_tb.sv"),
                    str(ROOT / "model" / "sadrctrim_model.sv")], check=True)
    return executable


def model_bits(executable, tmp_path, periods, *plusargs):
    schedule = tmp_path / "schedule.txt"
    schedule.write_text(f"7 0 {periods}\n")
    bits = tmp_path / "bits.txt"
    result = subprocess.run(["vvp", "-n", str(executable), f"+schedule={schedule}", f"+bits={bits}", *plusargs],
                            capture_output=True, text=True)
    return result, bits


def test_model_dc_density_and_sign(tmp_path):
    executable = icarus_model(tmp_path)
    for dc in (0.25, -0.25):
        print(f"  model at {dc:+.2f} FS")
        result, bits = model_bits(executable, tmp_path, 2048, f"+dc={dc}", "+seed=3")
        assert result.returncode == 0, result.stdout
        record = bench.measure.bits_from_text(bits.read_text().split()[0], 2048)
        assert abs(record[64:].mean() - dc) < 0.01


def test_model_refuses_an_unknown_parameter(tmp_path):
    executable = icarus_model(tmp_path)
    params = tmp_path / "bad.params"
    params.write_text("ota1_gain 3000\nota3_gain 10\n")
    result, _ = model_bits(executable, tmp_path, 16, f"+params={params}")
    assert result.returncode != 0
    assert "unknown parameter ota3_gain" in result.stdout
