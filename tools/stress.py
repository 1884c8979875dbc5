#!/usr/bin/env python3
"""Device stress of every sg13_hv transistor of a transient run.

Reads two files that a bench deck writes into its run folder:
  - the flattened netlist from ngspice's `listing e` (the device lines give each
    transistor's drain, gate, source and body nets as ngspice names them), and
  - the raw file of the transient (binary or ascii, every node saved).

Figures (volts, magnitudes):
  steady_max_v    largest |Vgs|, |Vgd|, |Vds| (and, for PMOS, |well - terminal|)
                  averaged over the last 20% of each half period after --t0
  peak_max_v      largest instantaneous value of the same differences after --t0
  junction_max_v  largest reverse voltage of a junction to the grounded substrate:
                  NMOS drain or source above its body, a PMOS n-well above the
                  substrate (ground, or the chip's ground net given by --substrate)

Half periods start at --t0 and follow each other every --period/2; --t0 is the
first edge of the stimulus. With --duty D (PWM's high share) and one --idle low or
high for each --raw (PWM's level before t0), the phases are D and 1 - D of the
period instead, the first one high after an idle low and low after an idle high.
--raw may be given more than once (runs of one netlist from different start
states, each judged from the same --t0); the figures are the worst over the runs. With --settle N the worst steady and peak
figure of each whole period are also taken, and
  steady_drift_mv, peak_drift_mv   the largest over the runs of |worst of the
                                   last N periods - worst of the N before|, mV
show whether the run lasted until the figures stopped moving. With --peak-only
(supply ramps, where no period exists) only peak_max_v and junction_max_v are
printed. A missing or unreadable file, a device net that the raw file lacks, a
run with no sg13_hv device, or fewer than 2N whole periods for --settle is an
error (exit 2), never a zero.
"""
import argparse
import os
import re
import sys

import numpy as np

DEVICE = re.compile(
    r"^\s*(?:\d+\s*:\s*)?(n\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S*sg13g2_hv_([np])mos_psp\S*\s")
GROUND = {"0", "gnd"}


class StressError(Exception):
    pass


def read_devices(path):
    """Return [(name, kind, d, g, s, b)] for every sg13_hv transistor of a listing."""
    if not os.path.isfile(path):
        raise StressError(f"no device listing at {path}")
    devices = []
    with open(path, errors="replace") as f:
        for line in f:
            m = DEVICE.match(line)
            if m:
                name, d, g, s, b, kind = m.groups()
                devices.append((name, kind, d.lower(), g.lower(), s.lower(), b.lower()))
    if not devices:
        raise StressError(f"no sg13_hv transistor in {path}")
    return devices


def read_raw(path):
    """Read an ngspice raw file (real data, binary or ascii): (names, array[points, vars])."""
    if not os.path.isfile(path):
        raise StressError(f"no raw file at {path}")
    with open(path, "rb") as f:
        data = f.read()
    names, npts, nvars, pos, kind = [], None, None, 0, None
    while True:
        end = data.find(b"\n", pos)
        if end < 0:
            raise StressError(f"{path}: header ends without data")
        line = data[pos:end].decode("latin-1").strip()
        pos = end + 1
        low = line.lower()
        if low.startswith("flags:") and "complex" in low:
            raise StressError(f"{path}: complex data, a transient was expected")
        if low.startswith("no. variables:"):
            nvars = int(line.split(":")[1])
        elif low.startswith("no. points:"):
            npts = int(line.split(":")[1])
        elif low.startswith("variables:"):
            if nvars is None:
                raise StressError(f"{path}: variables listed before their count")
            for _ in range(nvars):
                end = data.find(b"\n", pos)
                parts = data[pos:end].decode("latin-1").split()
                pos = end + 1
                if len(parts) < 3:
                    raise StressError(f"{path}: garbled variable line {parts}")
                names.append(parts[1].lower())
        elif low.startswith("binary:"):
            kind = "binary"
            break
        elif low.startswith("values:"):
            kind = "ascii"
            break
    if not names or npts is None:
        raise StressError(f"{path}: header lacks variables or point count")
    if kind == "binary":
        need = npts * nvars * 8
        if len(data) - pos < need:
            raise StressError(f"{path}: {len(data) - pos} bytes of data, {need} expected")
        arr = np.frombuffer(data, dtype="<f8", count=npts * nvars, offset=pos)
        arr = arr.reshape(npts, nvars)
    else:
        tokens = data[pos:].decode("latin-1").split()
        # each point: index, then nvars values
        if len(tokens) < npts * (nvars + 1):
            raise StressError(f"{path}: {len(tokens)} values, {npts * (nvars + 1)} expected")
        try:
            vals = np.array(tokens[: npts * (nvars + 1)], dtype=float).reshape(npts, nvars + 1)
        except ValueError as e:
            raise StressError(f"{path}: garbled value ({e})")
        arr = vals[:, 1:]
    if names[0] != "time":
        raise StressError(f"{path}: first variable is {names[0]}, not time")
    if not np.all(np.isfinite(arr)):
        raise StressError(f"{path}: non-finite values")
    if np.any(np.diff(arr[:, 0]) < 0):
        raise StressError(f"{path}: time is not monotonic")
    return names, arr


def node_lookup(names, arr):
    """Map a net name to its waveform; ground is zero."""
    index = {}
    for i, n in enumerate(names):
        m = re.fullmatch(r"v\((.*)\)", n)
        index[m.group(1) if m else n] = i

    def wave(net):
        if net in GROUND:
            return np.zeros(arr.shape[0])
        if net not in index:
            raise StressError(f"net {net} is not in the raw file")
        return arr[:, index[net]]

    return wave


def pairs(kind):
    base = [("gs", "g", "s"), ("gd", "g", "d"), ("ds", "d", "s")]
    if kind == "p":
        base += [("bs", "b", "s"), ("bd", "b", "d"), ("bg", "b", "g")]
    return base


def window_means(t, v, a, b):
    """Time averages of the piecewise-linear v over the windows [a[k], b[k]]."""
    cum = np.concatenate(([0.0], np.cumsum(0.5 * (v[1:] + v[:-1]) * np.diff(t))))

    def integral(x):
        i = np.clip(np.searchsorted(t, x, "right") - 1, 0, len(t) - 2)
        vx = np.interp(x, t, v)
        return cum[i] + 0.5 * (v[i] + vx) * (x - t[i])

    return (integral(b) - integral(a)) / (b - a)


def half_windows(t, t0, period, first=0.5):
    """The last 20% of every whole phase after t0: arrays of starts and ends.

    Phases alternate between first * period and (1 - first) * period, from t0."""
    lengths = np.array([first, 1.0 - first]) * period
    n = int(np.floor((t[-1] - t0) / period * (1 + 1e-9)))
    ends = t0 + period * np.repeat(np.arange(n + 1), 2) + np.tile(np.array([lengths[0], period]), n + 1)
    lens = np.tile(lengths, n + 1)
    keep = ends <= t[-1] * (1 + 1e-12)
    return (ends - 0.2 * lens)[keep], ends[keep]


def stress(devices, names, arr, t0, period=None, peak_only=False, first=0.5, substrate="0"):
    t = arr[:, 0]
    if t0 >= t[-1]:
        raise StressError(f"t0 {t0} is after the end of the run ({t[-1]})")
    wave = node_lookup(names, arr)
    sub = wave(substrate)
    after = t >= t0
    if not peak_only:
        if period is None or period <= 0:
            raise StressError("a period is needed for the steady figure")
        starts, ends = half_windows(t, t0, period, first)
        if not len(ends):
            raise StressError("the run holds no whole half period after t0")
    worst = {"steady": (0.0, None), "peak": (0.0, None), "junction": (0.0, None)}
    for name, kind, d, g, s, b in devices:
        nets = {"d": wave(d), "g": wave(g), "s": wave(s), "b": wave(b)}
        for label, x, y in pairs(kind):
            diff = nets[x] - nets[y]
            pk = float(np.max(np.abs(diff[after])))
            if pk > worst["peak"][0]:
                worst["peak"] = (pk, f"{name} v{label}")
            if not peak_only:
                st = np.abs(window_means(t, diff, starts, ends))
                k = int(np.argmax(st))
                if st[k] > worst["steady"][0]:
                    worst["steady"] = (float(st[k]), f"{name} v{label} window ending {ends[k]:.4g}")
        if kind == "n":
            # junctions of drain and source to the body (the substrate)
            for label, x in (("db", "d"), ("sb", "s")):
                j = float(np.max((nets[x] - nets["b"])[after]))
                if j > worst["junction"][0]:
                    worst["junction"] = (j, f"{name} v{label}")
        else:
            j = float(np.max((nets["b"] - sub)[after]))  # n-well above the substrate
            if j > worst["junction"][0]:
                worst["junction"] = (j, f"{name} n-well")
    return worst


def per_period(devices, names, arr, t0, period, first=0.5):
    """Worst steady and worst peak figure of each whole period after t0: two arrays."""
    t = arr[:, 0]
    wave = node_lookup(names, arr)
    n = int(np.floor((t[-1] - t0) / period * (1 + 1e-9)))
    if n < 1:
        raise StressError("the run holds no whole period after t0")
    starts, ends = half_windows(t, t0, period, first)
    starts, ends = starts[: 2 * n], ends[: 2 * n]
    i0 = np.searchsorted(t, t0)
    cuts = np.searchsorted(t, t0 + period * np.arange(n + 1))
    steady, peak = np.zeros(n), np.zeros(n)
    for name, kind, d, g, s, b in devices:
        nets = {"d": wave(d), "g": wave(g), "s": wave(s), "b": wave(b)}
        for label, x, y in pairs(kind):
            diff = nets[x] - nets[y]
            mag = np.abs(diff)
            pk = np.maximum.reduceat(mag[i0:cuts[-1]], cuts[:-1] - i0)
            peak = np.maximum(peak, pk)
            st = np.abs(window_means(t, diff, starts, ends)).reshape(n, 2).max(axis=1)
            steady = np.maximum(steady, st)
    return steady, peak


def drift(series, n):
    """|worst of the last n entries - worst of the n before|."""
    if len(series) < 2 * n:
        raise StressError(f"{len(series)} whole periods after t0, {2 * n} needed to judge settling")
    return abs(float(np.max(series[-n:])) - float(np.max(series[-2 * n:-n])))


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    run = os.environ.get("SIGNOFF_DIR", ".")
    p.add_argument("--raw", action="append", help="raw file of a run (repeatable)")
    p.add_argument("--listing", default=os.path.join(run, "devices.txt"))
    p.add_argument("--period", type=float, help="stimulus period in seconds")
    p.add_argument("--t0", type=float, required=True, help="first judged edge, seconds")
    p.add_argument("--peak-only", action="store_true")
    p.add_argument("--settle", type=int, default=0, help="periods compared for settling")
    p.add_argument("--duty", type=float, default=0.5, help="PWM's high share of the period")
    p.add_argument("--idle", action="append", choices=["low", "high"],
                   help="PWM's level before t0, one for each --raw (needed with --duty)")
    p.add_argument("--substrate", default="0",
                   help="the substrate's net, where the chip's ground sits behind a package")
    p.add_argument("--report", default=os.path.join(run, "stress_worst.txt"))
    a = p.parse_args(argv)
    raws = a.raw or [os.path.join(run, "stress.raw")]
    try:
        if a.settle and (a.peak_only or not a.period):
            raise StressError("--settle needs a period and the steady figure")
        if not 0 < a.duty < 1:
            raise StressError(f"--duty {a.duty} is not inside (0, 1)")
        if a.idle is None and a.duty != 0.5:
            raise StressError("--duty needs one --idle for each --raw")
        idles = a.idle or ["low"] * len(raws)
        if len(idles) != len(raws):
            raise StressError(f"{len(idles)} --idle for {len(raws)} raw files")
        devices = read_devices(a.listing)
        worst = {"steady": (0.0, None), "peak": (0.0, None), "junction": (0.0, None)}
        drifts = {"steady": 0.0, "peak": 0.0}
        for raw, idle in zip(raws, idles):
            first = a.duty if idle == "low" else 1.0 - a.duty
            names, arr = read_raw(raw)
            figures = stress(devices, names, arr, a.t0, a.period, a.peak_only, first, a.substrate.lower())
            for key, (val, where) in figures.items():
                if val > worst[key][0] or worst[key][1] is None:
                    worst[key] = (val, f"{where} ({os.path.basename(raw)})")
            if a.settle:
                steady, peak = per_period(devices, names, arr, a.t0, a.period, first)
                drifts["steady"] = max(drifts["steady"], drift(steady, a.settle))
                drifts["peak"] = max(drifts["peak"], drift(peak, a.settle))
    except StressError as e:
        print(f"stress: error: {e}", file=sys.stderr)
        return 2
    with open(a.report, "w") as f:
        f.write(f"# {len(devices)} sg13_hv transistors judged from t0 = {a.t0} s in {len(raws)} run(s)\n")
        for key, (val, where) in worst.items():
            if key == "steady" and a.peak_only:
                continue
            f.write(f"{key}: {val:.4f} V at {where}\n")
    if not a.peak_only:
        print(f"steady_max_v = {worst['steady'][0]:.4f}")
    print(f"peak_max_v = {worst['peak'][0]:.4f}")
    print(f"junction_max_v = {worst['junction'][0]:.4f}")
    if a.settle:
        print(f"steady_drift_mv = {1e3 * drifts['steady']:.2f}")
        print(f"peak_drift_mv = {1e3 * drifts['peak']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
