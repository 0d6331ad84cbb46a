# Reduced extraction tests

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
spec = importlib.util.spec_from_file_location("reduce", ROOT / "layout" / "reduce.py")
reduce = importlib.util.module_from_spec(spec)
spec.loader.exec_module(reduce)


def run(tmp_path, section, source=CASES / "reduce_chain.spice"):
    target = tmp_path / "out.spice"
    subprocess.run([sys.executable, str(ROOT / "layout" / "reduce.py"), "--section", str(section), str(source), str(target)], check=True)
    ports, devices, capacitors, others = reduce.read(target)
    totals = {}
    for first, second, value in capacitors:
        totals[tuple(sorted((first, second)))] = totals.get(tuple(sorted((first, second))), 0.0) + value
    return devices, totals, others


def test_chain_joined_whole(tmp_path):
    devices, totals, others = run(tmp_path, section=1000)
    resistors = [device for device in devices if device["model"] == "rppd"]
    assert [device["nets"][:2] for device in resistors] == [["a", "b"]]
    assert reduce.number(resistors[0]["values"]["l"]) == pytest.approx(400e-6)
    # n1 sits a quarter along, n2 half way
    assert totals[("a", "vss")] == pytest.approx(3e-15)
    assert totals[("b", "vss")] == pytest.approx(1e-15)
    assert totals[("b", "g")] == pytest.approx(1e-15)


def test_chain_in_sections(tmp_path):
    devices, totals, _ = run(tmp_path, section=200)
    resistors = sorted((device["nets"][:2], reduce.number(device["values"]["l"])) for device in devices if device["model"] == "rppd")
    assert resistors == [(["a", "n2"], pytest.approx(200e-6)), (["n2", "b"], pytest.approx(200e-6))]
    assert totals[("a", "vss")] == pytest.approx(2e-15)
    assert totals[("n2", "vss")] == pytest.approx(2e-15)
    assert totals[("g", "n2")] == pytest.approx(2e-15)


def test_floating_net_in_series_and_dummy_dropped(tmp_path):
    devices, totals, others = run(tmp_path, section=1000)
    # 2 fF and 2 fF through the floating net add 1 fF to the direct 1 fF
    assert totals[("a", "g")] == pytest.approx(2e-15)
    assert not any("f1" in pair for pair in totals)
    assert not others
    assert [device["nets"] for device in devices if device["model"] == "sg13_lv_nmos"] == [["b", "g", "a", "vss"]]


def test_continuation_line_fails(tmp_path):
    source = tmp_path / "garbled.spice"
    source.write_text((CASES / "reduce_chain.spice").read_text().replace("pre_layout=0\nX4", "\n+ pre_layout=0\nX4"))
    with pytest.raises(subprocess.CalledProcessError):
        run(tmp_path, section=200, source=source)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(subprocess.CalledProcessError):
        run(tmp_path, section=200, source=tmp_path / "none.spice")


def test_fingers_merged_with_their_junctions(tmp_path):
    devices, totals, _ = run(tmp_path, section=400, source=CASES / "reduce_fingers.spice")
    assert len(devices) == 3
    merged = [device for device in devices if device["values"].get("m") == "2"]
    assert len(merged) == 1
    values = merged[0]["values"]
    # the second finger is drawn from s to d, so its source junction joins the drain side
    assert merged[0]["nets"] == ["d", "g", "s", "vss"]
    assert reduce.number(values["ad"]) == pytest.approx(2e-12)
    assert reduce.number(values["as"]) == pytest.approx(1.5e-12)
    assert reduce.number(values["pd"]) == pytest.approx(7e-6)
    assert reduce.number(values["ps"]) == pytest.approx(6e-6)
    assert reduce.number(values["w"]) == pytest.approx(2e-6)
    assert sorted(reduce.number(device["values"]["l"]) for device in devices) == [pytest.approx(1e-6), pytest.approx(1e-6), pytest.approx(2e-6)]
    assert totals[("d", "vss")] == pytest.approx(1e-15)


def test_finger_with_ng_fails(tmp_path):
    source = tmp_path / "ng.spice"
    source.write_text((CASES / "reduce_fingers.spice").read_text().replace("l=2u pre_layout=0", "l=2u ng=2 pre_layout=0"))
    with pytest.raises(subprocess.CalledProcessError):
        run(tmp_path, section=400, source=source)
