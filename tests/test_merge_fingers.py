"""Known-answer tests of tools/merge_fingers.py (make merged)."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TOOL = ROOT / "tools" / "merge_fingers.py"
CASE = ROOT / "tests" / "cases" / "merge_fingers_in.spice"
ANSWER = ROOT / "tests" / "cases" / "merge_fingers_out.spice"


def run(src, dst):
    return subprocess.run([sys.executable, str(TOOL), str(src), str(dst)],
                          capture_output=True, text=True)


def devices(text):
    out = {}
    for line in text.splitlines():
        tok = line.split()
        if tok and tok[0].startswith("XF"):
            par = dict(t.split("=", 1) for t in tok[6:])
            out[tok[0]] = (tok[1:6], par)
    return out


def test_known_answer(tmp_path):
    dst = tmp_path / "merged.spice"
    r = run(CASE, dst)
    assert r.returncode == 0, r.stderr
    assert "7 MOS fingers into 4 devices; 1 nets with no device" in r.stdout
    assert dst.read_text() == ANSWER.read_text()


def test_island_dropped_device_net_kept(tmp_path):
    dst = tmp_path / "merged.spice"
    assert run(CASE, dst).returncode == 0
    text = dst.read_text()
    # net_n1_5 touches no device: it goes with its two capacitors
    assert "net_n1_5" not in text
    # fg is an rhigh end: kept with its tie and capacitor
    assert "Rfloat1 fg 0 1e15" in text and "Cw4 fg VSS 5e-16" in text


def test_sums_and_drain_side(tmp_path):
    dst = tmp_path / "merged.spice"
    assert run(CASE, dst).returncode == 0
    dev = devices(dst.read_text())
    # three 2 um fingers, one of them drawn with drain and source the other way
    nets, par = dev["XF2"]
    assert nets == ["n1", "G", "VSS", "VSS", "sg13_hv_nmos"]
    assert float(par["w"]) == pytest.approx(6e-6, rel=1e-9)
    assert par["ng"] == "3"
    assert float(par["ad"]) == pytest.approx(1.2e-12, rel=1e-9)
    assert float(par["as"]) == pytest.approx(1.7e-12, rel=1e-9)
    assert float(par["ps"]) == pytest.approx(11.7e-6, rel=1e-9)
    # a two-finger line and a one-finger line, the second reversed
    nets, par = dev["XF3"]
    assert nets[:3] == ["OUT", "A", "VIO"]
    assert float(par["w"]) == pytest.approx(4.5e-6, rel=1e-9)
    assert par["ng"] == "3"
    # other length, other gate: kept apart
    assert dev["XF5"][1]["l"] == "1u"
    assert dev["XF6"][0][1] == "OUT"
    assert len(dev) == 4


def test_missing_input_fails(tmp_path):
    dst = tmp_path / "merged.spice"
    r = run(tmp_path / "none.spice", dst)
    assert r.returncode != 0
    assert not dst.exists()


GARBLED = {
    "empty": "",
    "no ends": "\n".join(CASE.read_text().splitlines()[:6]) + "\n",
    "no w": "* x\n.subckt b D G S\nX0 D G S S sg13_hv_nmos l=0.6u\n.ends b\n",
    "bad number": "* x\n.subckt b D G S\nX0 D G S S sg13_hv_nmos w=2q l=0.6u\n.ends b\n",
    "net missing": "* x\n.subckt b D G S\nX0 D G S sg13_hv_nmos w=2u l=0.6u\n.ends b\n",
    "stray token": "* x\n.subckt b D G S\nX0 D G S S sg13_hv_nmos w=2u l=0.6u ng\n.ends b\n",
}


@pytest.mark.parametrize("name", sorted(GARBLED))
def test_garbled_input_fails(tmp_path, name):
    src = tmp_path / "in.spice"
    src.write_text(GARBLED[name])
    dst = tmp_path / "merged.spice"
    r = run(src, dst)
    assert r.returncode != 0
    assert not dst.exists()
