#!/usr/bin/env python3
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
STD_CELLS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
DC_LINE = re.compile(r"^dc (\S+) (\S+) tail (\S+) fine (\S+) swing (\S+)$")
FREQ_LINE = re.compile(r"^code (\d+), vtune (\S+): (\S+) MHz")
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")

# SETTINGS
# The fit takes codes 0 and 31, each at both ends and the middle of the tune range, and codes 4
# and 16 at a low swing, so the model interpolates inside them. With codes 0 and 31 alone, code
# 8 at 0.7 V read 2.4% fast at ss_hot once the tail current of a start from standby had settled,
# because the low-swing corner of the plane was left to the equation. Code 8 at 0.7 V rides in
# the same transient and is left out of the fit, for the check with the calibrated code at 0.9 V.
# Code 0 stops at vtune 1.0 V, because at ss, -40 C it ran at 212 MHz at 1.3 V, under the
# 225 MHz that the frequency script can time in its window, and reads 248 MHz at 1.0 V.
FIT_POINTS = [(0, 0.5), (0, 0.9), (0, 1.0), (4, 0.6), (16, 0.7), (31, 0.5), (31, 0.9), (31, 1.3)]
SECOND_CHECK = (8, 0.7)
TUNES = (0.5, 0.9, 1.3)
CAL_TUNE = 0.9
CODES = (0, 1, 2, 4, 8, 16, 31)

# ENDS
# The same process is characterised again at the other ends of the locked corners' temperature
# and supply ranges, wherever the corner's own point is not already there. Each temperature end
# has its own period fit, on the fit points but code 31 at 0.9 V. In a run with code 0 at 1.3 V
# and without codes 4 and 16, leaving out code 31 at 0.9 V moved the worst error over nine settings from
# 0.79 to 0.86% (tt, -40 C), 0.95 to 1.15% (tt, 85 C) and 0.96 to 0.81% (ss, 85 C) against all
# six. Four points reached 1.65%.
# A supply end has the DC run alone and keeps the own point's period terms, which read 3.9 to
# 4.5% slow at vtune 0.9 V at ss, -40 C, 1.98 V. Its own fit would cost another transient.
TEMP_ENDS = (("cold", -40.0), ("hot", 85.0))
VDD_ENDS = (("low", 1.62), ("high", 1.98))
END_FIT_POINTS = [point for point in FIT_POINTS if point != (31, CAL_TUNE)]


def fail(message):
    print(f"model: {message}", file=sys.stderr)
    sys.exit(1)


# One supply and temperature of the corner's process
class Point:
    def __init__(self, name, vdd, temp):
        self.name, self.vdd, self.temp = name, vdd, temp
        self.prefix = "" if name == "own" else name + "."


class Corner:
    def __init__(self):
        try:
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.dir = pathlib.Path(os.environ["SIGNOFF_DIR"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
        except (KeyError, ValueError) as error:
            fail(f"sign-off environment incomplete: {error}")
        self.own = Point("own", self.vdd, self.temp)
        self.temp_ends = [Point(name, self.vdd, temp) for name, temp in TEMP_ENDS if abs(temp - self.temp) > 1]
        self.vdd_ends = [Point(name, vdd, self.temp) for name, vdd in VDD_ENDS if abs(vdd - self.vdd) > 0.01]
        self.points = [self.own, *self.temp_ends, *self.vdd_ends]

    def deck(self, name, title, params, control):
        text = "\n".join([
            title,
            f".include {self.header}",
            f".include {self.netlist}",
            f".include {os.path.expandvars(STD_CELLS)}",
            f".param {params}",
            f".include {ROOT / 'model/blocks.spice'}",
            ".csparam vsup={vdd}",
            ".csparam t_en={t_en}",
            ".control",
            "set num_threads=1",
            *control,
            ".endc",
            ".end",
        ]) + "\n"
        path = self.dir / name
        path.write_text(text)
        return path

    def ngspice(self, deck):
        log = deck.with_suffix(".log")
        with open(log, "w") as out:
            result = subprocess.run(["ngspice", "-b", str(deck)], cwd=self.dir, stdout=out,
                                    stderr=subprocess.STDOUT, timeout=1800)
        text = log.read_text()
        if result.returncode != 0:
            fail(f"ngspice exited {result.returncode} on {deck.name}")
        for line in text.splitlines():
            if re.search(r"\berror\b", line, re.IGNORECASE) and "measure" not in line.lower():
                fail(f"{deck.name}: {line.strip()}")
        return text


def code_levels(code, vdd):
    return [vdd if code >> bit & 1 else 0.0 for bit in range(5)]


# DC RUN
# DAC, core and V-to-I at their operating point with en high, at every point of the corner in
# one run. Each code bit alone gives its weight at the own point. At the ends the DAC is
# taken at code 16 alone and every weight scaled with it, because the ends of tt and ss moved
# every code alike within 0.05%. The temperature is set by option, which gave the
# same operating point as the header's .temp at 85 C (tt, code 0).
def dc_run(corner):
    control = []
    for point in corner.points:
        control.append(f"option temp={point.temp}")
        control.append(f"alter vdd dc {point.vdd}")
        control.append(f"alter @ven[pwl] = [ 0 {point.vdd} ]")
        codes = CODES if point is corner.own else (16,)
        settings = [(f"code{code}", code, CAL_TUNE) for code in codes]
        settings += [(f"tune{vtune}", 16, vtune) for vtune in TUNES if vtune != CAL_TUNE]
        for key, code, vtune in settings:
            for bit, level in enumerate(code_levels(code, point.vdd)):
                control.append(f"alter @vcode{bit}[pwl] = [ 0 {level} ]")
            control.append(f"alter @vfine[pwl] = [ 0 {vtune} ]")
            control.append("op")
            control.append(f"echo dc {point.name} {key} tail $&i(vtail_meter) fine $&i(vfine_meter) "
                           f"swing $&v(swing)")
    deck = corner.deck("dc.spice", "Porvex model characterisation at the operating point",
                       "en_start={vdd} t_en=1n vtune=0.9", control)
    points = {point.name: {} for point in corner.points}
    for line in corner.ngspice(deck).splitlines():
        match = DC_LINE.match(line.strip())
        if match and match.group(1) in points:
            name, key, tail, fine, swing = match.groups()
            points[name][key] = (float(tail) * 1e6, float(fine) * 1e6, float(swing))
    own = points["own"]
    for point in corner.points:
        table = points[point.name]
        expected = (len(CODES) if point is corner.own else 1) + len(TUNES) - 1
        if len(table) != expected:
            fail(f"dc run gave {len(table)} of {expected} points at {point.name}")
        table[f"tune{CAL_TUNE}"] = table["code16"]
        scale = table["code16"][0] / own["code16"][0]
        for code in CODES:
            table.setdefault(f"code{code}", (own[f"code{code}"][0] * scale, *table["code16"][1:]))
    return points


# TRANSIENT RUN
# The clock at the flop pins, a setting each 70 ns, through the benches' frequency script.
# Each entry of runs is a point at the corner's supply and its settings, one transient a point.
# Each transient opens with its first setting once more and drops that reading: 70 ns after en
# the clock still ran 1.0% fast at ss_cold at code 0, vtune 0.5 V, and 1.2% fast at code 22,
# vtune 0.9 V, against the same setting read two to four times more in the same transient, which
# agreed within 0.13% (scratch transients, extracted). The calibrated code's check is such a
# first setting.
def frequencies(corner, name, runs):
    runs = [(point, [settings[0]] + list(settings)) for point, settings in runs]
    # A 40 ps step runs in 60% of the time of the benches' 20 ps, and moved the frequency at
    # the fit points by at most 0.26% at tt (code 31, vtune 0.5 V), so the five reruns of a
    # planted fault fit in CI.
    control = ["save v(clk_ff) i(vdd)", "set tran_step = 40p"]
    for point, settings in runs:
        if point.vdd != corner.vdd:
            fail(f"{name}: {point.name} is away from the corner's supply")
        control += [
            f"option temp={point.temp}",
            f"echo run {point.name}",
            "set codes = ( " + " ".join(str(code) for code, _ in settings) + " )",
            "set tunes = ( " + " ".join(str(vtune) for _, vtune in settings) + " )",
            f"source {ROOT / 'bench/frequency.ngs'}",
        ]
    deck = corner.deck(name, "Porvex model characterisation, clock frequency",
                       "en_start=0 t_en=20n vtune=0.9", control)
    found = {}
    current = None
    for line in corner.ngspice(deck).splitlines():
        line = line.strip()
        if line.startswith("run "):
            current = found.setdefault(line[4:], [])
        match = FREQ_LINE.match(line)
        if match and current is not None:
            current.append((int(match.group(1)), float(match.group(2)), float(match.group(3))))
    results = {}
    for point, settings in runs:
        read = found.get(point.name, [])
        if [(code, vtune) for code, vtune, _ in read] != [(c, float(v)) for c, v in settings]:
            fail(f"{name}: settings at {point.name} read back as {read}")
        for code, vtune, mhz in read:
            if mhz <= 0:
                fail(f"{name}: no clock at {point.name}, code {code}, vtune {vtune} V")
        results[point.name] = [mhz for _, _, mhz in read][1:]
    return results


# FIT
def knee_shape(vtune, v_gs, knee):
    # (vtune - Vgs) above the knee, rounded off below it
    return knee * math.log1p(math.exp((vtune - v_gs) / knee))


def softplus_current(vtune, r_deg, v_gs, knee):
    return knee_shape(vtune, v_gs, knee) / r_deg * 1e3


def fit_vtoi(fine):
    # Vgs and the knee from the two ratios of the currents, then R_deg from the middle one
    low, mid, high = (fine[vtune] for vtune in TUNES)
    if not 0 < low < mid < high:
        fail(f"V-to-I currents not rising with vtune: {low}, {mid}, {high} uA")

    def v_gs_for(knee):
        lo, hi = -1.0, 2.0
        for _ in range(100):
            v_gs = (lo + hi) / 2
            ratio = knee_shape(TUNES[2], v_gs, knee) / knee_shape(TUNES[1], v_gs, knee)
            lo, hi = (v_gs, hi) if ratio < high / mid else (lo, v_gs)
        return (lo + hi) / 2

    best = None
    knee = 0.005
    while knee < 0.4:
        v_gs = v_gs_for(knee)
        error = abs(knee_shape(TUNES[0], v_gs, knee) / knee_shape(TUNES[1], v_gs, knee) - low / mid)
        if best is None or error < best[0]:
            best = (error, knee, v_gs)
        knee *= 1.01
    _, knee, v_gs = best
    r_deg = knee_shape(TUNES[1], v_gs, knee) / mid * 1e3
    return r_deg, v_gs, knee


def least_squares(rows):
    # Normal equations of a small overdetermined set
    size = len(rows[0][0])
    matrix = [[sum(basis[i] * basis[j] for basis, _ in rows) for j in range(size)] for i in range(size)]
    vector = [sum(basis[i] * value for basis, value in rows) for i in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(matrix[row][column]))
        if abs(matrix[pivot][column]) < 1e-15:
            fail("the period fit is singular")
        matrix[column], matrix[pivot] = matrix[pivot], matrix[column]
        vector[column], vector[pivot] = vector[pivot], vector[column]
        for row in range(size):
            if row != column:
                factor = matrix[row][column] / matrix[column][column]
                matrix[row] = [a - factor * b for a, b in zip(matrix[row], matrix[column])]
                vector[row] -= factor * vector[column]
    return [vector[i] / matrix[i][i] for i in range(size)]


PERIOD_TERMS = ("c_ramp_ff", "k_pair", "t_sw_ns", "q_regen")


def fit(point, dc, fit_points, fit_mhz):
    tail = {code: dc[f"code{code}"][0] for code in CODES}
    fine = {vtune: dc[f"tune{vtune}"][1] for vtune in TUNES}
    swing = {vtune: point.vdd - dc[f"tune{vtune}"][2] for vtune in TUNES}
    r_deg, v_gs, knee = fit_vtoi(fine)
    r_sw = (swing[TUNES[2]] - swing[TUNES[0]]) / (fine[TUNES[2]] - fine[TUNES[0]]) * 1e3
    i_swing = swing[CAL_TUNE] / r_sw * 1e3 - fine[CAL_TUNE]
    terms = {
        "vdd": point.vdd,
        "temp": point.temp,
        "i_base_ua": tail[0],
        **{f"i_bit{bit}_ua": tail[1 << bit] - tail[0] for bit in range(5)},
        "r_sw_kohm": r_sw,
        "i_swing_ua": i_swing,
        "r_deg_kohm": r_deg,
        "v_gs": v_gs,
        "v_knee_fine": knee,
    }
    # The model sums the bits' weights, so code 31 checks that the DAC adds up
    superposition = (tail[0] + sum(terms[f"i_bit{bit}_ua"] for bit in range(5))) / tail[31] - 1
    if not fit_points:
        return terms, None, superposition * 100

    # Swing as the model has it, dV = R_sw (I_swing + I_f)
    def model_swing(vtune):
        return r_sw * (i_swing + softplus_current(vtune, r_deg, v_gs, knee)) * 1e-3

    # Period T = c (dV - k sqrt(I)) / I + t_sw + q / (dV sqrt(I)), least squares in c, c k,
    # t_sw and q
    rows = []
    for (code, vtune), mhz in zip(fit_points, fit_mhz):
        current, swing_v = tail[code], model_swing(vtune)
        rows.append(([swing_v / current, -math.sqrt(current) / current, 1.0, 1.0 / (swing_v * math.sqrt(current))],
                     1e3 / mhz))
    solution = least_squares(rows)
    terms.update(zip(PERIOD_TERMS, (solution[0], solution[1] / solution[0], solution[2], solution[3])))
    worst = max(abs((sum(a * b for a, b in zip(basis, solution)) / period - 1) * 100) for basis, period in rows)
    return terms, worst, superposition * 100


def write_table(path, sets):
    lines = []
    for point, terms in sets:
        lines += [f"{point.prefix}{key} {value:.8g}\n" for key, value in terms.items()]
    path.write_text("".join(lines))


# MODEL RUNS
def compile_model(folder):
    binary = folder / "model_cal.vvp"
    sources = ["rtl/porvex_cal.sv", "model/porvex_model.sv", "bench/model_cal.sv"]
    result = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *sources], cwd=ROOT,
                            capture_output=True, text=True)
    if result.returncode != 0:
        fail("iverilog: " + result.stdout + result.stderr)
    return binary


def run_model(binary, table, *plusargs):
    result = subprocess.run(["vvp", "-n", str(binary), f"+porvex_table={table}", *plusargs],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    if result.returncode != 0 or "FATAL" in result.stdout or "ERROR" in result.stdout:
        fail("vvp: " + result.stdout + result.stderr)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def model_mhz(binary, table, code, vtune, temp=None):
    plusargs = [f"+code={code}", f"+vtune={vtune}"] + ([f"+temp={temp}"] if temp is not None else [])
    mhz = run_model(binary, table, *plusargs).get("f_mhz")
    if mhz is None:
        fail(f"the model printed no frequency at code {code}, vtune {vtune} V")
    return mhz


def calibrate(binary, table, temp=None):
    plusargs = [f"+vtune={CAL_TUNE}"] + ([f"+temp={temp}"] if temp is not None else [])
    calibration = run_model(binary, table, *plusargs)
    for name in ("cal_code", "done_us", "f_cal_mhz", "cal_error_pct"):
        if name not in calibration:
            fail(f"the calibration run printed no {name}")
    return calibration


# Largest distance of the model from the transistors, in percent, over (point, code, vtune, MHz)
def model_error(binary, table, checks):
    if not checks:
        fail("no check of the model against the transistors")
    errors = []
    for point, code, vtune, reference in checks:
        temp = None if point.name == "own" else point.temp
        model = model_mhz(binary, table, code, vtune, temp)
        errors.append(abs(model / reference - 1) * 100)
        print(f"{point.name} ({point.temp:g} C), code {code}, vtune {vtune} V: model {model:.2f} MHz, "
              f"transistors {reference:.2f} MHz", file=sys.stderr)
    return max(errors)


def main():
    corner = Corner()
    dc = dc_run(corner)

    # OWN POINT
    measured = frequencies(corner, "fit.spice", [(corner.own, FIT_POINTS + [SECOND_CHECK])])["own"]
    second_mhz = measured.pop()
    own_terms, own_residual, superposition = fit(corner.own, dc["own"], FIT_POINTS, measured)
    table = corner.dir / "porvex_model.tab"
    write_table(table, [(corner.own, own_terms)])
    binary = compile_model(corner.dir)
    calibration = calibrate(binary, table)
    cal_code = int(calibration["cal_code"])

    # ENDS
    # The calibrated code is checked at the own point and rides in each temperature end's fit
    # run, where it is no fit point.
    runs = [(corner.own, [(cal_code, CAL_TUNE)])]
    runs += [(point, END_FIT_POINTS + [(cal_code, CAL_TUNE)]) for point in corner.temp_ends]
    measured = frequencies(corner, "ends.spice", runs)
    sets = [(corner.own, own_terms)]
    residuals = [own_residual]
    far_checks = []
    for point in corner.temp_ends:
        end_mhz = measured[point.name]
        terms, residual, _ = fit(point, dc[point.name], END_FIT_POINTS, end_mhz)
        sets.append((point, terms))
        residuals.append(residual)
        far_checks.append((point, cal_code, CAL_TUNE, end_mhz[-1]))
    for point in corner.vdd_ends:
        terms, _, _ = fit(point, dc[point.name], [], [])
        terms.update((key, own_terms[key]) for key in PERIOD_TERMS)
        sets.append((point, terms))
    write_table(table, sets)

    # CHECKS ON TRANSISTORS
    own_error = model_error(binary, table, [(corner.own, cal_code, CAL_TUNE, measured["own"][0]),
                                            (corner.own, *SECOND_CHECK, second_mhz)])
    far_error = model_error(binary, table, far_checks)
    (corner.dir / "far_checks.txt").write_text("".join(
        f"{point.name} {point.vdd:g} {point.temp:g} {code} {vtune} {mhz:.3f}\n" for point, code, vtune, mhz in far_checks))
    for point in corner.temp_ends:
        far_code = int(calibrate(binary, table, point.temp)["cal_code"])
        print(f"{point.name} ({point.temp:g} C): the model calibrates to code {far_code}", file=sys.stderr)

    print(f"cal_error_pct = {calibration['cal_error_pct']:.3f}")
    print(f"done_us = {calibration['done_us']:.4f}")
    print(f"model_error_pct = {own_error:.3f}")
    print(f"model_far_error_pct = {far_error:.3f}")
    print(f"cal_code = {cal_code}")
    print(f"f_cal_mhz = {calibration['f_cal_mhz']:.2f}")
    print(f"fit_error_pct = {max(residuals):.3f}")
    print(f"dac_sum_error_pct = {superposition:.3f}")


if __name__ == "__main__":
    main()
