#!/usr/bin/env python3
"""Split the Porvex period at code 16 into its ramp and switching parts.

The whole circuit runs at one corner with C_T as drawn and with C_T 1.5 times larger (each
half's sides scaled by its square root), which keeps the slow corners above the 225 MHz that
the frequency window can time. The period is T = k C_T + 2 t_sw, where k C_T is the ramp that scales with
C_T and 2 t_sw is what does not, so two runs give both.
"""

import argparse
import math
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CT_LINE = re.compile(r"^(XCT[AB] \S+ \S+ sky130_fd_pr__cap_mim_m3_1 )W=(\S+) L=(\S+)", re.M)
FREQ = re.compile(r"\bfreq16_mhz=([^,\s]+)")
LARGER = 1.5


def fit(period_single, period_larger, c_single, c_larger):
    """Return (slope per unit C_T, t_sw) from two periods at two C_T values."""
    if c_larger == c_single:
        raise ValueError("the two C_T values must differ")
    if period_single <= 0 or period_larger <= 0:
        raise ValueError("periods must be positive")
    slope = (period_larger - period_single) / (c_larger - c_single)
    return slope, (period_single - slope * c_single) / 2


def scaled_core(text, factor):
    def scale(match):
        width, length = float(match.group(2)), float(match.group(3))
        return f"{match.group(1)}W={width * math.sqrt(factor):.4f} L={length * math.sqrt(factor):.4f}"

    scaled, count = CT_LINE.subn(scale, text)
    if count != 2:
        raise ValueError(f"expected the two C_T halves in the core, found {count}")
    return scaled


def run(corner, work, core_text):
    """Period at code 16 of one whole-circuit schematic run with the given core."""
    tree = work / "tree"
    if tree.exists():
        shutil.rmtree(tree)
    for folder in ("spice", "bench", "signoff"):
        shutil.copytree(ROOT / folder, tree / folder)
    (tree / "spice" / "porvex_core.spice").write_text(core_text)
    result = subprocess.run(
        ["signoff", "sim", "bench/targets.toml", "switching", "--corner", corner, "--schematic",
         "--out", str(work / "run")],
        cwd=tree, capture_output=True, text=True)
    match = FREQ.search(result.stdout)
    if result.returncode != 0 or not match or float(match.group(1)) <= 0:
        sys.exit(f"switching_time: no frequency at {corner}, see {work / 'run'}")
    return 1e-6 / float(match.group(1))


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corners", nargs="+", default=["tt", "ss_hot", "ff_cold"])
    parser.add_argument("--dir", default=str(ROOT / "build" / "switching"))
    args = parser.parse_args()

    core = (ROOT / "spice" / "porvex_core.spice").read_text()
    print("corner  f16_mhz  f16_larger_mhz  t_sw_ps  ramp_share_pct")
    for corner in args.corners:
        work = pathlib.Path(args.dir) / corner
        period_single = run(corner, work / "single", core)
        period_larger = run(corner, work / "larger", scaled_core(core, LARGER))
        _, t_sw = fit(period_single, period_larger, 1.0, LARGER)
        ramp_share = 100 * (period_single - 2 * t_sw) / period_single
        print(f"{corner:7s} {1e-6 / period_single:8.1f} {1e-6 / period_larger:15.1f} "
              f"{t_sw * 1e12:8.1f} {ramp_share:15.1f}")


if __name__ == "__main__":
    main()
