#!/usr/bin/env python3
"""Size the output-stage switches of BedsideStackDriver from the kit's triode on-resistance.

For each switch device the script runs one ngspice operating point per corner: a 100 um
sg13_hv device (ng=10) with its gate at the on-drive (VIO for NMOS; VIO below the source
for PMOS), 50 mV across drain and source. That gives the specific on-resistance
Ron*W (ohm*um). The width of each of the three stacked devices then follows from the
block's Ron target, shared equally (the cascodes MN2/MN3 and MP2/MP3 see the same gate
drive as MN1/MP1 when on: their sources sit within tens of mV of the rail at 20 mA).

It also prints the gate capacitance per um of width of each device with the gate at the
on-drive and Vds = 0 (AC run at 1 MHz, tt), from which the buffers and the self-bias
capacitors C1 + C2 (>= 5x the cascode's gate) are sized.

Generates the width tables quoted in cells/bsd_nswitch.spice and cells/bsd_pswitch.spice.

Usage:  python3 tools/size_switch.py [--rn 5.0] [--rp 5.0]
Needs ngspice and PDK_ROOT pointing at the ihp-sg13g2 kit.
"""
import argparse
import os
import re
import subprocess
import tempfile

# corner: (process, temperature, vio) as in signoff/driver.limits.toml
CORNERS = {
    "tt": ("tt", 27, 3.3),
    "ss_hot": ("ss", 85, 3.15),
    "sf_cold": ("sf", -20, 3.15),
    "ff_cold": ("ff", -20, 3.45),
    "fs_hot": ("fs", 85, 3.15),
}
L_N = 0.6   # um: full VIO on every on-gate, the kit's rated length for 3.3 V on NMOS
L_P = 0.5   # um: same for PMOS
W_TEST = 100.0  # um, ng=10


def run_deck(deck, pattern, count, what):
    """Run one ngspice deck in a scratch folder; return the floats matched by pattern."""
    with tempfile.TemporaryDirectory() as tmp:
        path = os.path.join(tmp, "deck.sp")
        with open(path, "w") as f:
            f.write(deck)
        init = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2",
                            "libs.tech", "ngspice", ".spiceinit")
        env = dict(os.environ, PDK="ihp-sg13g2")
        subprocess.run(["cp", init, tmp], check=True)
        out = subprocess.run(["ngspice", "-b", path], cwd=tmp, env=env,
                             capture_output=True, text=True, timeout=120).stdout
    vals = re.findall(pattern, out)
    if len(vals) != count:
        raise RuntimeError(f"ngspice gave no {what}:\n{out[-2000:]}")
    return [float(v) for v in vals]


def gate_cap_per_um():
    """Return (Cn, Cp) in F per um of width: gate at the on-drive, Vds = 0, tt, 1 MHz."""
    proc, temp, vio = CORNERS["tt"]
    models = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2",
                          "libs.tech", "ngspice", "models")
    deck = f"""* gate capacitance, on
.lib {models}/cornerMOShv.lib mos_{proc}
.temp {temp}
vgn gn 0 dc {vio} ac 1
xn 0 gn 0 0 sg13_hv_nmos w={W_TEST}u l={L_N}u ng=10
vgp gp 0 dc {-vio} ac 1
xp 0 gp 0 0 sg13_hv_pmos w={W_TEST}u l={L_P}u ng=10
.control
ac lin 1 1e6 1e6
print abs(imag(i(vgn)))/(2*pi*1e6) abs(imag(i(vgp)))/(2*pi*1e6)
.endc
.end
"""
    cn, cp = run_deck(deck, r"/\(2\*pi\*1e6\) = ([0-9.eE+-]+)", 2, "gate capacitance")
    return cn / W_TEST, cp / W_TEST


def specific_ron(corner):
    """Return (Rn*W, Rp*W) in ohm*um at one corner."""
    proc, temp, vio = CORNERS[corner]
    models = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2",
                          "libs.tech", "ngspice", "models")
    deck = f"""* specific triode Ron, corner {corner}
.lib {models}/cornerMOShv.lib mos_{proc}
.temp {temp}
vdn dn 0 0.05
vgn gn 0 {vio}
xn dn gn 0 0 sg13_hv_nmos w={W_TEST}u l={L_N}u ng=10
vsp sp 0 {vio}
vdp dp 0 {vio - 0.05}
xp dp 0 sp sp sg13_hv_pmos w={W_TEST}u l={L_P}u ng=10
.control
op
print 0.05/abs(i(vdn)) 0.05/abs(i(vdp))
.endc
.end
"""
    vals = run_deck(deck, r"0\.05/abs\(i\(vd[np]\)\) = ([0-9.eE+-]+)", 2, f"Ron at {corner}")
    return float(vals[0]) * W_TEST, float(vals[1]) * W_TEST


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--rn", type=float, default=5.0, help="n-block Ron target at tt, ohm")
    ap.add_argument("--rp", type=float, default=5.0, help="p-block Ron target at tt, ohm")
    args = ap.parse_args()
    spec = {c: specific_ron(c) for c in CORNERS}
    rnw_tt, rpw_tt = spec["tt"]
    wn = 3 * rnw_tt / args.rn   # three devices in series, equal share
    wp = 3 * rpw_tt / args.rp
    print(f"L_N = {L_N} um, L_P = {L_P} um")
    print(f"W per device: NMOS {wn:.0f} um, PMOS {wp:.0f} um")
    print("corner    RnW(ohm*um) RpW(ohm*um)  Ron_n(ohm) Ron_p(ohm) |diff|")
    for c, (rnw, rpw) in spec.items():
        rn, rp = 3 * rnw / wn, 3 * rpw / wp
        print(f"{c:8s}  {rnw:10.0f}  {rpw:10.0f}  {rn:9.2f}  {rp:9.2f}  {abs(rn - rp):5.2f}")
    cn, cp = gate_cap_per_um()
    print(f"gate capacitance, on, tt: NMOS {cn * 1e15:.2f} fF/um (L {L_N}), "
          f"PMOS {cp * 1e15:.2f} fF/um (L {L_P})")
    print(f"gate of one device at the widths above: NMOS {cn * wn * 1e12:.2f} pF, "
          f"PMOS {cp * wp * 1e12:.2f} pF")


if __name__ == "__main__":
    main()
