"""Tests of tools/runtimes.py (bench runtimes from signoff's run folders)."""
import os
import subprocess
import sys

TOOL = os.path.join(os.path.dirname(__file__), "..", "tools", "runtimes.py")


def make_run(root, bench, corner, start, end):
    d = os.path.join(root, "driver", "spec", bench, corner)
    os.makedirs(d)
    for name, t in (("run.sp", start), ("run.log", end)):
        p = os.path.join(d, name)
        open(p, "w").close()
        os.utime(p, (t, t))


def run(root):
    return subprocess.run([sys.executable, TOOL, str(root)], capture_output=True, text=True)


def test_known_runtimes_and_total(tmp_path):
    make_run(tmp_path, "cal", "tt", 1000.0, 1000.0 + 600.0)
    make_run(tmp_path, "cal", "ss_hot", 2000.0, 2000.0 + 1200.0)
    make_run(tmp_path, "idle", "tt", 5000.0, 5000.0 + 60.0)
    r = run(tmp_path)
    assert r.returncode == 0, r.stderr
    lines = r.stdout.splitlines()
    assert any("cal" in l and "tt" in l and " 600.0 s" in l for l in lines)
    assert any("cal" in l and "ss_hot" in l and "1200.0 s" in l for l in lines)
    assert any("cal" in l and "all" in l and "30.0 CPU-min" in l for l in lines)
    assert any("total" in l and "31.0 CPU-min" in l for l in lines)


def test_run_without_log_fails(tmp_path):
    make_run(tmp_path, "cal", "tt", 1000.0, 1100.0)
    os.remove(os.path.join(tmp_path, "driver", "spec", "cal", "tt", "run.log"))
    assert run(tmp_path).returncode == 2


def test_no_runs_fails(tmp_path):
    assert run(tmp_path).returncode == 2
    assert run(tmp_path / "missing").returncode == 2
