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
SOURCES = ["rtl/porvex_cal.sv", "model/porvex_model.sv", "bench/model_cal.sv"]
INCLUDES = ["bench/model_tasks.svh"]
FIGURE = re.compile(r"^(\w+) = (\S+)$")
failures = []


def check(name, condition, detail=""):
    print(f"{'PASS' if condition else 'FAIL'} {name} {detail}")
    if not condition:
        failures.append(name)


# CALIBRATION BENCH ON COPIES
def calibrate(scratch, name, patch=None):
    tree = scratch / name
    for source in SOURCES + INCLUDES:
        (tree / source).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / source, tree / source)
    if patch:
        subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / patch)], cwd=tree, check=True)
    subprocess.run(["iverilog", "-g2012", "-o", "cal.vvp", *SOURCES], cwd=tree, check=True)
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

    try:
        characterise.fit_vtoi({0.5: 2.0, 0.9: 1.0, 1.3: 3.0})
        check("falling V-to-I currents stop the fit", False)
    except SystemExit:
        check("falling V-to-I currents stop the fit", True)


bench_cases()
fit_cases()
if failures:
    sys.exit(f"test_model_bench: {len(failures)} failed: {', '.join(failures)}")
print("test_model_bench: all passed")
