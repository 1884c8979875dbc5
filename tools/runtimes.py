#!/usr/bin/env python3
"""Print each bench's runtime at each corner from signoff's run folders, and the total.

A run folder is build/signoff/CONFIG/spec/BENCH/CORNER[/SAMPLE] holding run.sp (written when
the run starts) and run.log (written last when ngspice ends). The runtime of a run is the
time between the two files' modification times; one ngspice thread a run, so this is also its
CPU time. Usage: python3 tools/runtimes.py [build/signoff]. Exit 2 when no run is found or a
run folder lacks either file.
"""
import os
import sys


class RunFolderError(Exception):
    pass


def runs(root):
    """Yield (bench, corner, seconds) for every run folder under root."""
    found = False
    for dirpath, dirnames, filenames in sorted(os.walk(root)):
        dirnames.sort()
        if "run.sp" not in filenames and "run.log" not in filenames:
            continue
        parts = dirpath.split(os.sep)
        if "spec" not in parts:
            continue
        i = len(parts) - 1 - parts[::-1].index("spec")
        rest = parts[i + 1:]
        if len(rest) < 2:
            continue
        found = True
        sp, log = os.path.join(dirpath, "run.sp"), os.path.join(dirpath, "run.log")
        if not (os.path.isfile(sp) and os.path.isfile(log)):
            raise RunFolderError(f"runtimes: {dirpath} lacks run.sp or run.log")
        yield rest[0], "/".join(rest[1:]), os.path.getmtime(log) - os.path.getmtime(sp)
    if not found:
        raise RunFolderError(f"runtimes: no run folder under {root}")


def main(argv):
    root = argv[1] if len(argv) > 1 else os.path.join("build", "signoff")
    if not os.path.isdir(root):
        print(f"runtimes: no folder {root}", file=sys.stderr)
        return 2
    try:
        rows = list(runs(root))
    except RunFolderError as e:
        print(e, file=sys.stderr)
        return 2
    totals = {}
    for bench, corner, sec in rows:
        print(f"runtime {bench:12s} {corner:12s} {sec:8.1f} s")
        totals[bench] = totals.get(bench, 0.0) + sec
    for bench, sec in sorted(totals.items()):
        print(f"runtime {bench:12s} {'all':12s} {sec / 60:8.1f} CPU-min")
    print(f"runtime {'total':12s} {'':12s} {sum(totals.values()) / 60:8.1f} CPU-min")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
