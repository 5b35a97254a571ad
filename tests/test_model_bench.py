#!/usr/bin/env python3
import math
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import characterise  # noqa: E402

TABLE = ROOT / "tests/cases/logic_model_middle.tab"
FAR_CHECKS = ROOT / "tests/cases/model_far_checks.txt"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
SOURCES = ["rtl/porvex_cal.sv", "model/porvex_model.sv", "bench/model_cal.sv"]
INCLUDES = ["bench/model_tasks.svh"]
FIGURE = re.compile(r"^(\w+) = (\S+)$")
failures = []


def check(name, condition, detail=""):
    print(f"{'PASS' if condition else 'FAIL'} {name} {detail}")
    if not condition:
        failures.append(name)


# CALIBRATION BENCH ON COPIES
def build(scratch, name, patch=None):
    tree = scratch / name
    for source in SOURCES + INCLUDES:
        (tree / source).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / source, tree / source)
    if patch:
        subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / patch)], cwd=tree, check=True)
    subprocess.run(["iverilog", "-g2012", "-o", "cal.vvp", *SOURCES], cwd=tree, check=True)
    return tree / "cal.vvp"


def calibrate(scratch, name, patch=None):
    tree = build(scratch, name, patch).parent
    result = subprocess.run(["vvp", "-n", "cal.vvp", f"+porvex_table={TABLE}", "+vtune=0.9"], cwd=tree,
                            capture_output=True, text=True, timeout=120)
    found = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return result.returncode, found


def bench_cases():
    with tempfile.TemporaryDirectory() as work:
        scratch = pathlib.Path(work)
        status, clean = calibrate(scratch, "clean")
        check("clean calibration", status == 0 and clean.get("cal_error_pct", 99) <= 8
              and clean.get("done_us", 99) <= 2.5 and clean.get("cal_code") == 14, str(clean))

        status, stalled = calibrate(scratch, "stalled_core", "tests/cases/model_stalled_core.patch")
        check("stalled core fails cal_error", status == 0 and stalled.get("cal_error_pct", 0) > 8, str(stalled))

        status, dead = calibrate(scratch, "dead_prescaler", "tests/cases/model_dead_prescaler.patch")
        check("dead prescaler fails cal_error", status == 0 and dead.get("cal_error_pct", 0) > 8
              and dead.get("cal_code") == 31, str(dead))

        status, search = calibrate(scratch, "stalled_search", "tests/cases/logic_stalled_search.patch")
        check("stalled search fails done_time", status == 0 and search.get("done_us", 0) > 2.5, str(search))


# TEMPERATURE AND SUPPLY ENDS
# A table whose ends differ from its own point in t_sw alone, so each period is known: the
# clock at code 14, vtune 0.9 V runs at 1000 / (T0 + shift) MHz.
def table_with(scratch, name, ends, drop=None):
    own = dict(line.split() for line in TABLE.read_text().splitlines() if line.strip())
    lines = [f"{key} {value}" for key, value in own.items()]
    for prefix, vdd, temp, t_sw in ends:
        for key, value in own.items():
            value = {"vdd": vdd, "temp": temp, "t_sw_ns": t_sw}.get(key, value)
            if f"{prefix}.{key}" != drop:
                lines.append(f"{prefix}.{key} {value}")
    path = scratch / f"{name}.tab"
    path.write_text("\n".join(lines) + "\n")
    return path


def model_at(binary, table, **plusargs):
    arguments = [f"+{key}={value}" for key, value in plusargs.items()]
    result = subprocess.run(["vvp", "-n", str(binary), f"+porvex_table={table}", "+code=14", "+vtune=0.9",
                             *arguments], cwd=ROOT, capture_output=True, text=True, timeout=120)
    found = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    stopped = result.returncode != 0 or "FATAL" in result.stdout
    return None if stopped else found.get("f_mhz")


def end_cases():
    with tempfile.TemporaryDirectory() as work:
        scratch = pathlib.Path(work)
        binary = characterise.compile_model(scratch)
        own_mhz = model_at(binary, TABLE)
        own_ns = 1e3 / own_mhz
        ends = [("cold", 1.8, -40, 0.7), ("hot", 1.8, 85, 1.5), ("low", 1.62, 27, 1.2), ("high", 1.98, 27, 0.9)]
        table = table_with(scratch, "ends", ends)

        # Unequal shifts on each side, so a swapped end or sign moves the answer
        cases = [
            ({"temp": 27}, own_ns),
            ({"temp": 56}, own_ns + 0.25),
            ({"temp": -40}, own_ns - 0.3),
            ({"temp": 7}, own_ns - 0.3 * 20 / 67),
            ({"temp": 114}, own_ns + 0.5 * 87 / 58),
            ({"vdd": 1.71}, own_ns + 0.1),
            ({"vdd": 1.89}, own_ns - 0.05),
            ({"temp": 56, "vdd": 1.71}, (own_ns + 0.25) * (own_ns + 0.1) / own_ns),
        ]
        for plusargs, period in cases:
            mhz = model_at(binary, table, **plusargs)
            check(f"ends at {plusargs}", mhz is not None and abs(mhz * period / 1e3 - 1) < 1e-4,
                  f"{mhz} MHz, expected {1e3 / period:.4f}")

        # One end alone serves both sides of the table's own point
        hot_only = table_with(scratch, "hot_only", ends[1:2])
        mhz = model_at(binary, hot_only, temp=-40)
        check("hot end alone", mhz is not None and abs(mhz * (own_ns - 0.5 * 67 / 58) / 1e3 - 1) < 1e-4, str(mhz))

        check("no end stops the run away from the own temperature", model_at(binary, TABLE, temp=85) is None)
        check("no end stops the run away from the own supply", model_at(binary, hot_only, vdd=1.62) is None)
        partial = table_with(scratch, "partial", ends, drop="hot.c_ramp_ff")
        check("an end lacking a key stops the run", model_at(binary, partial) is None)
        misplaced = table_with(scratch, "misplaced", [("hot", 1.62, 85, 1.5)])
        check("a temperature end at another supply stops the run", model_at(binary, misplaced) is None)


# RECORDED CORNERS
# Each corner's table and its checks against the transistors at the other temperature ends,
# as the model bench wrote them, replayed on the model and on a copy without its ends
def far_cases():
    records = {}
    for line in FAR_CHECKS.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            corner, name, vdd, temp, code, vtune, mhz = line.split()
            point = characterise.Point(name, float(vdd), float(temp))
            records.setdefault(corner, []).append((point, int(code), float(vtune), float(mhz)))
    check("far checks recorded at every corner", sorted(records) == sorted(CORNERS), str(sorted(records)))
    with tempfile.TemporaryDirectory() as work:
        scratch = pathlib.Path(work)
        clean = build(scratch, "clean")
        dropped = build(scratch, "no_temperature", "tests/cases/model_no_temperature.patch")
        for corner, checks in sorted(records.items()):
            table = ROOT / f"tests/cases/model_far_{corner}.tab"
            error = characterise.model_error(clean, table, checks)
            check(f"{corner} table at the other temperature", error <= 2, f"{error:.3f}%")
            error = characterise.model_error(dropped, table, checks)
            check(f"{corner} table without its ends fails model_far_error", error > 2, f"{error:.3f}%")
        try:
            characterise.model_error(clean, TABLE, [])
            check("no far check stops the bench", False)
        except SystemExit:
            check("no far check stops the bench", True)


# FITS WITH KNOWN ANSWERS
def fit_cases():
    r_deg, v_gs, knee = 160.0, 0.48, 0.09
    fine = {vtune: characterise.softplus_current(vtune, r_deg, v_gs, knee) for vtune in characterise.TUNES}
    fitted = characterise.fit_vtoi(fine)
    check("V-to-I fit", all(abs(a / b - 1) < 0.01 for a, b in zip(fitted, (r_deg, v_gs, knee))), str(fitted))

    # T = c (dV - k sqrt(I)) / I + t_sw, with unequal currents given in both orders
    truth = (230.0, 0.011 * 230.0, 0.02)
    rows = []
    for current, swing in ((25.0, 0.31), (50.0, 0.46), (25.0, 0.46), (50.0, 0.31), (38.0, 0.38)):
        basis = [swing / current, -math.sqrt(current) / current, 1.0]
        rows.append((basis, sum(a * b for a, b in zip(basis, truth))))
    for order in (rows, rows[::-1]):
        solution = characterise.least_squares(order)
        check("period fit", all(abs(a / b - 1) < 1e-6 for a, b in zip(solution, truth)), str(solution))

    # The whole fit of one point from operating points and periods made by the model's own
    # equations, on the own point's six settings and an end's five. The V-to-I fit's own
    # rounding leaves up to 2% on the period terms.
    truth = {"c_ramp_ff": 250.0, "k_pair": 0.025, "t_sw_ns": 0.3, "q_regen": 0.3}
    r_sw, i_swing, vdd = 32.0, 9.2, 1.8
    tails = {code: 25.0 + 0.8 * code for code in characterise.CODES}
    dc = {}
    for vtune in characterise.TUNES:
        current = characterise.softplus_current(vtune, r_deg, v_gs, knee)
        dc[f"tune{vtune}"] = (tails[16], current, vdd - r_sw * (i_swing + current) * 1e-3)
    for code, tail in tails.items():
        dc[f"code{code}"] = (tail, *dc[f"tune{characterise.CAL_TUNE}"][1:])

    def period(code, vtune):
        swing = r_sw * (i_swing + characterise.softplus_current(vtune, r_deg, v_gs, knee)) * 1e-3
        tail = tails[code]
        return (truth["c_ramp_ff"] * (swing - truth["k_pair"] * math.sqrt(tail)) / tail + truth["t_sw_ns"]
                + truth["q_regen"] / (swing * math.sqrt(tail)))

    point = characterise.Point("hot", vdd, 85.0)
    for points in (characterise.FIT_POINTS, characterise.END_FIT_POINTS):
        terms, worst, _ = characterise.fit(point, dc, points, [1e3 / period(*setting) for setting in points])
        check(f"fit on {len(points)} settings", worst < 0.01 and all(abs(terms[key] / value - 1) < 0.03
                                                                   for key, value in truth.items()),
              str({key: round(terms[key], 4) for key in truth}))

    try:
        characterise.fit_vtoi({0.5: 2.0, 0.9: 1.0, 1.3: 3.0})
        check("falling V-to-I currents stop the fit", False)
    except SystemExit:
        check("falling V-to-I currents stop the fit", True)


bench_cases()
end_cases()
far_cases()
fit_cases()
if failures:
    sys.exit(f"test_model_bench: {len(failures)} failed: {', '.join(failures)}")
print("test_model_bench: all passed")
