"""Known-answer tests of tools/stress.py, the stress measurement of the stress and startup benches."""
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import stress  # noqa: E402

PERIOD = 100e-9


def write_raw(path, names, cols, binary=True):
    arr = np.column_stack(cols)
    head = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {arr.shape[0]}", "Variables:"]
    head += [f"\t{i}\t{n}\t{'time' if i == 0 else 'voltage'}" for i, n in enumerate(names)]
    if binary:
        with open(path, "wb") as f:
            f.write(("\n".join(head) + "\nBinary:\n").encode())
            f.write(arr.astype("<f8").tobytes())
    else:
        body = "\n".join(f" {k}\t" + "\n\t".join(f"{v:.15e}" for v in row) for k, row in enumerate(arr))
        Path(path).write_text("\n".join(head) + "\nValues:\n" + body + "\n")


def listing(path, lines):
    Path(path).write_text("\ttest\n" + "".join(
        f"   {100 + i} : {ln} w=1e-06 l=4.5e-07\n" for i, ln in enumerate(lines)))


def nmos(name, d, g, s, b="0"):
    return f"n.{name}.nsg13_hv_nmos {d} {g} {s} {b} {name}:sg13g2_hv_nmos_psp"


def pmos(name, d, g, s, b):
    return f"n.{name}.nsg13_hv_pmos {d} {g} {s} {b} {name}:sg13g2_hv_pmos_psp"


def timebase(periods=4, step=0.1e-9):
    return np.arange(0, periods * PERIOD + step / 2, step)


def run(tmp_path, lines, names, cols, *args):
    listing(tmp_path / "devices.txt", lines)
    write_raw(tmp_path / "stress.raw", names, cols)
    out = subprocess.run([sys.executable, str(ROOT / "tools/stress.py"),
                          "--raw", str(tmp_path / "stress.raw"),
                          "--listing", str(tmp_path / "devices.txt"),
                          "--report", str(tmp_path / "w.txt"), *args],
                         capture_output=True, text=True)
    figs = {}
    for ln in out.stdout.splitlines():
        k, v = ln.split(" = ")
        figs[k] = float(v)
    return out.returncode, figs, out.stderr


def half_phase(t):
    """Position inside the current half period, 0..1."""
    return (t % (PERIOD / 2)) / (PERIOD / 2)


def test_known_answer_last_fifth_not_first(tmp_path):
    t = timebase()
    # gate: 4.0 V in the first 20% of every half period (an edge overshoot), 3.0 V after
    g = np.where(half_phase(t) < 0.2, 4.0, 3.0)
    rc, f, _ = run(tmp_path, [nmos("xa", "d", "g", "0")], ["time", "v(g)", "v(d)"],
                   [t, g, np.full_like(t, 1.0)], "--period", str(PERIOD), "--t0", str(2 * PERIOD))
    assert rc == 0
    assert f["steady_max_v"] == pytest.approx(3.0, abs=0.02)   # the settled part only
    assert f["peak_max_v"] == pytest.approx(4.0, abs=0.01)


def test_factor_and_sign_pmos_well(tmp_path):
    t = timebase()
    vddh = np.full_like(t, 7.8)
    g = np.full_like(t, 7.8 - 3.3)                      # Vgs = -3.3 V
    d = np.full_like(t, 7.8 - 3.5)                      # Vds = -3.5 V, Vgd = +0.2 V
    rc, f, _ = run(tmp_path, [pmos("xp", "d", "g", "vddh", "vddh")],
                   ["time", "v(vddh)", "v(g)", "v(d)"], [t, vddh, g, d],
                   "--period", str(PERIOD), "--t0", str(2 * PERIOD))
    assert rc == 0
    assert f["steady_max_v"] == pytest.approx(3.5, abs=0.005)
    assert f["peak_max_v"] == pytest.approx(3.5, abs=0.005)
    assert f["junction_max_v"] == pytest.approx(7.8, abs=0.005)  # n-well above substrate


def test_pmos_well_against_the_chip_ground(tmp_path):
    t = timebase()
    # chip ground 0.5 V above the board's behind a package: the n-well's junction is 7.3 V, not 7.8
    vss = np.full_like(t, 0.5)
    vddh = np.full_like(t, 7.8)
    rc, f, err = run(tmp_path, [pmos("xp", "vddh", "vddh", "vddh", "vddh"), nmos("xn", "vss", "vss", "vss", "vss")],
                     ["time", "v(vddh)", "v(vss)"], [t, vddh, vss],
                     "--t0", "0", "--peak-only", "--substrate", "sub_nowhere")
    assert rc == 2 and not f and "sub_nowhere" in err  # a substrate net the run lacks
    rc, f, _ = run(tmp_path, [pmos("xp", "vddh", "vddh", "vddh", "vddh"), nmos("xn", "vss", "vss", "vss", "vss")],
                   ["time", "v(vddh)", "v(vss)"], [t, vddh, vss],
                   "--t0", "0", "--peak-only", "--substrate", "VSS")
    assert rc == 0
    assert f["junction_max_v"] == pytest.approx(7.3, abs=0.005)
    # the chip ground below the board's: the junction grows by as much
    rc, f, _ = run(tmp_path, [pmos("xp", "vddh", "vddh", "vddh", "vddh"), nmos("xn", "vss", "vss", "vss", "vss")],
                   ["time", "v(vddh)", "v(vss)"], [t, vddh, -vss],
                   "--t0", "0", "--peak-only", "--substrate", "vss")
    assert rc == 0
    assert f["junction_max_v"] == pytest.approx(8.3, abs=0.005)


def test_pmos_well_to_terminal_counts(tmp_path):
    t = timebase()
    # well tied to VDDH (7.8) while the source sits at 4.0: well-to-source 3.8 V
    rc, f, _ = run(tmp_path, [pmos("xp", "d", "s", "s", "w")],
                   ["time", "v(w)", "v(s)", "v(d)"],
                   [t, np.full_like(t, 7.8), np.full_like(t, 4.0), np.full_like(t, 4.0)],
                   "--period", str(PERIOD), "--t0", str(2 * PERIOD))
    assert rc == 0
    assert f["steady_max_v"] == pytest.approx(3.8, abs=0.005)


def test_junction_is_reverse_only(tmp_path):
    t = timebase()
    # drain 8.0 V above substrate (reverse), source 0.6 V below it (forward, not a reverse voltage)
    rc, f, _ = run(tmp_path, [nmos("xn", "d", "g", "s")], ["time", "v(d)", "v(g)", "v(s)"],
                   [t, np.full_like(t, 8.0), np.full_like(t, 6.0), np.full_like(t, -0.6)],
                   "--period", str(PERIOD), "--t0", str(2 * PERIOD))
    assert rc == 0
    assert f["junction_max_v"] == pytest.approx(8.0, abs=0.005)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_of_two_in_both_orders(tmp_path, order):
    t = timebase()
    devs = [nmos("xa", "a", "0", "0"), nmos("xb", "b", "0", "0")]
    if order:
        devs.reverse()
    rc, f, _ = run(tmp_path, devs, ["time", "v(a)", "v(b)"],
                   [t, np.full_like(t, 3.1), np.full_like(t, 3.4)],
                   "--period", str(PERIOD), "--t0", str(2 * PERIOD))
    assert rc == 0
    assert f["steady_max_v"] == pytest.approx(3.4, abs=0.005)
    assert f["peak_max_v"] == pytest.approx(3.4, abs=0.005)


def test_spike_before_t0_is_not_judged(tmp_path):
    t = timebase()
    d = np.where((t > 10e-9) & (t < 12e-9), 5.0, 2.0)   # a spike in the first period only
    rc, f, _ = run(tmp_path, [nmos("xa", "d", "0", "0")], ["time", "v(d)"], [t, d],
                   "--period", str(PERIOD), "--t0", str(2 * PERIOD))
    assert rc == 0
    assert f["peak_max_v"] == pytest.approx(2.0, abs=0.005)


def test_ascii_raw_reads_the_same(tmp_path):
    t = timebase(periods=3, step=1e-9)
    listing(tmp_path / "devices.txt", [nmos("xa", "d", "0", "0")])
    write_raw(tmp_path / "a.raw", ["time", "v(d)"], [t, np.full_like(t, 2.5)], binary=False)
    names, arr = stress.read_raw(tmp_path / "a.raw")
    assert names == ["time", "v(d)"]
    assert arr[:, 1] == pytest.approx(2.5)


def test_peak_only(tmp_path):
    t = timebase()
    rc, f, _ = run(tmp_path, [nmos("xa", "d", "0", "0")], ["time", "v(d)"],
                   [t, np.linspace(0, 3.0, t.size)], "--t0", "0", "--peak-only")
    assert rc == 0
    assert "steady_max_v" not in f
    assert f["peak_max_v"] == pytest.approx(3.0, abs=0.005)


def test_missing_raw_fails(tmp_path):
    listing(tmp_path / "devices.txt", [nmos("xa", "d", "0", "0")])
    out = subprocess.run([sys.executable, str(ROOT / "tools/stress.py"), "--raw",
                          str(tmp_path / "none.raw"), "--listing", str(tmp_path / "devices.txt"),
                          "--t0", "0", "--peak-only", "--report", str(tmp_path / "w.txt")],
                         capture_output=True, text=True)
    assert out.returncode == 2 and out.stdout == ""


def test_truncated_raw_fails(tmp_path):
    t = timebase()
    rc, f, err = run(tmp_path, [nmos("xa", "d", "0", "0")], ["time", "v(d)"],
                     [t, np.full_like(t, 1.0)], "--t0", "0", "--peak-only")
    assert rc == 0
    raw = (tmp_path / "stress.raw").read_bytes()
    (tmp_path / "stress.raw").write_bytes(raw[: len(raw) // 2])
    with pytest.raises(stress.StressError):
        stress.read_raw(tmp_path / "stress.raw")


def test_garbled_ascii_fails(tmp_path):
    p = tmp_path / "g.raw"
    p.write_text("Title: x\nFlags: real\nNo. Variables: 2\nNo. Points: 2\nVariables:\n"
                 "\t0\ttime\ttime\n\t1\tv(d)\tvoltage\nValues:\n 0\t0\n\t1.0\n 1\tabc\n\t2.0\n")
    with pytest.raises(stress.StressError):
        stress.read_raw(p)


def test_listing_without_hv_device_fails(tmp_path):
    t = timebase()
    rc, f, err = run(tmp_path, ["n.xl.nsg13_lv_nmos d g 0 0 xl:sg13g2_lv_nmos_psp"],
                     ["time", "v(d)", "v(g)"], [t, t * 0, t * 0], "--t0", "0", "--peak-only")
    assert rc == 2 and not f and "no sg13_hv" in err


def test_net_missing_from_raw_fails(tmp_path):
    t = timebase()
    rc, f, err = run(tmp_path, [nmos("xa", "d", "gate_nowhere", "0")], ["time", "v(d)"],
                     [t, t * 0], "--t0", "0", "--peak-only")
    assert rc == 2 and "gate_nowhere" in err


def run_raws(tmp_path, lines, runs, *args):
    """Several runs of one netlist: runs is a list of (names, cols)."""
    listing(tmp_path / "devices.txt", lines)
    raws = []
    for k, (names, cols) in enumerate(runs):
        write_raw(tmp_path / f"r{k}.raw", names, cols)
        raws += ["--raw", str(tmp_path / f"r{k}.raw")]
    out = subprocess.run([sys.executable, str(ROOT / "tools/stress.py"), *raws,
                          "--listing", str(tmp_path / "devices.txt"),
                          "--report", str(tmp_path / "w.txt"), *args],
                         capture_output=True, text=True)
    figs = dict((k, float(v)) for k, v in (ln.split(" = ") for ln in out.stdout.splitlines()))
    return out.returncode, figs, out.stderr


def settling_drain(t, first, later, k_step=8):
    """Drain level `first` for the first k_step whole periods, then `later`."""
    return np.where(t < k_step * PERIOD, first, later)


def test_settle_known_drift(tmp_path):
    t = timebase(periods=16)
    d = settling_drain(t, 3.2, 3.0)                   # periods 0-7 at 3.2 V, 8-15 at 3.0 V
    rc, f, _ = run_raws(tmp_path, [nmos("xa", "d", "0", "0")], [(["time", "v(d)"], [t, d])],
                        "--period", str(PERIOD), "--t0", "0", "--settle", "8")
    assert rc == 0
    assert f["steady_drift_mv"] == pytest.approx(200, abs=2)
    assert f["peak_drift_mv"] == pytest.approx(200, abs=2)
    assert f["steady_max_v"] == pytest.approx(3.2, abs=0.005)


def test_settle_rising_late_counts(tmp_path):
    t = timebase(periods=16)
    d = settling_drain(t, 3.0, 3.05)                  # rises in the last 8 periods
    rc, f, _ = run_raws(tmp_path, [nmos("xa", "d", "0", "0")], [(["time", "v(d)"], [t, d])],
                        "--period", str(PERIOD), "--t0", "0", "--settle", "8")
    assert rc == 0
    assert f["steady_drift_mv"] == pytest.approx(50, abs=1)


@pytest.mark.parametrize("order", [0, 1])
def test_two_runs_worst_and_drift_in_both_orders(tmp_path, order):
    t = timebase(periods=16)
    flat = (["time", "v(d)"], [t, np.full_like(t, 3.1)])
    moving = (["time", "v(d)"], [t, settling_drain(t, 3.5, 3.3)])
    runs = [flat, moving] if order == 0 else [moving, flat]
    rc, f, _ = run_raws(tmp_path, [nmos("xa", "d", "0", "0")], runs,
                        "--period", str(PERIOD), "--t0", "0", "--settle", "8")
    assert rc == 0
    assert f["steady_max_v"] == pytest.approx(3.5, abs=0.005)
    assert f["steady_drift_mv"] == pytest.approx(200, abs=2)


def test_settle_needs_enough_periods(tmp_path):
    t = timebase(periods=10)
    rc, f, err = run_raws(tmp_path, [nmos("xa", "d", "0", "0")],
                          [(["time", "v(d)"], [t, np.full_like(t, 1.0)])],
                          "--period", str(PERIOD), "--t0", "0", "--settle", "8")
    assert rc == 2 and not f and "needed" in err


def test_settle_with_peak_only_fails(tmp_path):
    t = timebase(periods=16)
    rc, f, err = run_raws(tmp_path, [nmos("xa", "d", "0", "0")],
                          [(["time", "v(d)"], [t, np.full_like(t, 1.0)])],
                          "--t0", "0", "--peak-only", "--settle", "8")
    assert rc == 2 and not f


def duty_wave(t, duty, first_high):
    """3.0 V in the last 20% of each PWM phase, 4.5 V elsewhere; phases from t = 0."""
    x = (t % PERIOD) / PERIOD
    a = duty if first_high else 1.0 - duty
    in_first = x < a
    pos = np.where(in_first, x / a, (x - a) / (1.0 - a))
    return np.where(pos >= 0.8, 3.0, 4.5)


@pytest.mark.parametrize("duty", [0.1, 0.9])
def test_duty_windows_follow_the_phases(tmp_path, duty):
    t = timebase(periods=6, step=0.05e-9)
    g = duty_wave(t, duty, first_high=True)
    args = ["--period", str(PERIOD), "--t0", "0", "--duty", str(duty), "--idle", "low"]
    rc, f, _ = run(tmp_path, [nmos("xa", "d", "g", "0")], ["time", "v(g)", "v(d)"],
                   [t, g, np.full_like(t, 1.0)], *args)
    assert rc == 0
    assert f["steady_max_v"] == pytest.approx(3.0, abs=0.05)
    assert f["peak_max_v"] == pytest.approx(4.5, abs=0.01)
    # the same record judged as an idle high run (phases swapped) sees the 4.5 V parts
    args[-1] = "high"
    rc, f, _ = run(tmp_path, [nmos("xa", "d", "g", "0")], ["time", "v(g)", "v(d)"],
                   [t, g, np.full_like(t, 1.0)], *args)
    assert rc == 0
    assert f["steady_max_v"] > 3.5


def test_duty_half_is_the_old_half_periods(tmp_path):
    t = timebase()
    g = np.where(half_phase(t) < 0.2, 4.0, 3.0)
    rc, f, _ = run(tmp_path, [nmos("xa", "d", "g", "0")], ["time", "v(g)", "v(d)"],
                   [t, g, np.full_like(t, 1.0)], "--period", str(PERIOD), "--t0", str(2 * PERIOD),
                   "--duty", "0.5", "--idle", "high")
    assert rc == 0
    assert f["steady_max_v"] == pytest.approx(3.0, abs=0.02)


@pytest.mark.parametrize("extra", [["--duty", "1.2", "--idle", "low"], ["--duty", "0.1"],
                                   ["--duty", "0.1", "--idle", "low", "--idle", "high"]])
def test_duty_bad_arguments_fail(tmp_path, extra):
    t = timebase()
    rc, f, err = run(tmp_path, [nmos("xa", "d", "g", "0")], ["time", "v(g)", "v(d)"],
                     [t, np.full_like(t, 3.0), np.full_like(t, 1.0)],
                     "--period", str(PERIOD), "--t0", "0", *extra)
    assert rc == 2 and not f and "error" in err
