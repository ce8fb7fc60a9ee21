import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import merge  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def devices(lines):
    return {words[0]: words for words in (line.split() for line in lines) if words and words[0][0] == "X"}


def parameters(words):
    return {key: merge.number(value) for key, value in (word.split("=", 1) for word in words if "=" in word and not word.startswith("pre"))}


def test_parallel_fingers_become_one_device():
    found = devices(merge.merge((CASES / "fingers.spice").read_text().split("\n")))
    # X1 is X0 with drain and source swapped, so its diffusions add to the other side
    assert sorted(found) == ["X0", "X2", "X3", "X4"]
    merged = parameters(found["X0"])
    assert found["X0"][1:5] == ["left", "gate", "tail", "vss"]
    assert merged["w"] == pytest.approx(10e-6) and merged["ng"] == 2 and merged["l"] == pytest.approx(0.6e-6)
    assert merged["ad"] == pytest.approx(2e-12) and merged["as"] == pytest.approx(4e-12)
    assert merged["pd"] == pytest.approx(8e-6) and merged["ps"] == pytest.approx(12e-6)


def test_other_devices_and_wires_pass_unchanged():
    lines = (CASES / "fingers.spice").read_text().split("\n")
    merged = merge.merge(lines)
    # another drain, another length, a capacitor and the wiring stay as they were
    for name in ("X2", "X3", "X4"):
        assert parameters(devices(merged)[name])["w"] == pytest.approx(parameters(devices(lines)[name])["w"])
    assert [line for line in merged if line.startswith("Cw")] == [line for line in lines if line.startswith("Cw")]
    assert merged[-2:] == [".ends pair", ""]


def test_garbled_netlists_fail(tmp_path):
    with pytest.raises(merge.NetlistError):
        merge.merge(["X0 left gate tail sg13_hv_nmos w=5u l=0.6u as=1p ad=1p ps=1u pd=1u"])
    with pytest.raises(merge.NetlistError):
        merge.merge(["X0 left gate tail vss sg13_hv_nmos w=5u l=0.6u"])
    with pytest.raises(merge.NetlistError):
        merge.merge(["X0 left gate tail vss sg13_hv_nmos w=5q l=0.6u as=1p ad=1p ps=1u pd=1u"])
    plain = tmp_path / "plain.spice"
    plain.write_text("X0 a b c d sg13_hv_nmos w=1u l=1u as=1p ad=1p ps=1u pd=1u\n")
    done = subprocess.run([sys.executable, str(Path(merge.__file__)), str(plain), str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert done.returncode != 0 and "error:" in done.stderr and not (tmp_path / "out.spice").exists()
