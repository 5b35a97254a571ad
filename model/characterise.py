#!/usr/bin/env python3
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
STD_CELLS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
DC_LINE = re.compile(r"^dc (\S+) tail (\S+) fine (\S+) swing (\S+)$")
FREQ_LINE = re.compile(r"^code (\d+), vtune (\S+): (\S+) MHz")
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")

# SETTINGS
# The fit takes codes 0 and 31, each at both ends and the middle of the tune range, so the
# model interpolates inside them. Code 8 at 0.7 V rides in the same transient and is
# left out of the fit, for the check with the calibrated code at 0.9 V.
FIT_POINTS = [(0, 0.5), (0, 0.9), (0, 1.3), (31, 0.5), (31, 0.9), (31, 1.3)]
SECOND_CHECK = (8, 0.7)
TUNES = (0.5, 0.9, 1.3)
TEMP_STEP = 10.0
VDD_STEP = 0.05


def fail(message):
    print(f"model: {message}", file=sys.stderr)
    sys.exit(1)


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
                                    stderr=subprocess.STDOUT, timeout=600)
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
# DAC, core and V-to-I at their operating point with en high. Each code bit alone gives
# its weight. The supply and temperature slopes are taken at code 16.
def dc_run(corner):
    control = []

    def point(key, code, vtune, temp=None, vdd=None):
        for bit, level in enumerate(code_levels(code, corner.vdd)):
            control.append(f"alter @vcode{bit}[pwl] = [ 0 {level} ]")
        control.append(f"alter @vfine[pwl] = [ 0 {vtune} ]")
        control.append(f"option temp={corner.temp if temp is None else temp}")
        control.append(f"alter vdd dc {corner.vdd if vdd is None else vdd}")
        control.append("op")
        control.append(f"echo dc {key} tail $&i(vtail_meter) fine $&i(vfine_meter) swing $&v(swing)")

    for code in (0, 1, 2, 4, 8, 16, 31):
        point(f"code{code}", code, 0.9)
    for vtune in TUNES:
        point(f"tune{vtune}", 16, vtune)
    point("hot", 16, 0.9, temp=corner.temp + TEMP_STEP)
    point("high", 16, 0.9, vdd=corner.vdd + VDD_STEP)
    deck = corner.deck("dc.spice", "Porvex model characterisation at the operating point",
                       "en_start={vdd} t_en=1n vtune=0.9", control)
    points = {}
    for line in corner.ngspice(deck).splitlines():
        match = DC_LINE.match(line.strip())
        if match:
            key, tail, fine, swing = match.groups()
            points[key] = (float(tail) * 1e6, float(fine) * 1e6, float(swing))
    expected = 7 + len(TUNES) + 2
    if len(points) != expected:
        fail(f"dc run gave {len(points)} of {expected} points")
    return points


# TRANSIENT RUN
# The clock at the flop pins, a setting each 70 ns, through the benches' frequency script
def frequencies(corner, name, settings):
    # A 40 ps step runs in 60% of the time of the benches' 20 ps, and moved the frequency at
    # the fit points by at most 0.26% at tt (code 31, vtune 0.5 V), so the five reruns of a
    # planted fault fit in CI.
    control = [
        "save v(clk_ff) i(vdd)",
        "set tran_step = 40p",
        "set codes = ( " + " ".join(str(code) for code, _ in settings) + " )",
        "set tunes = ( " + " ".join(str(vtune) for _, vtune in settings) + " )",
        f"source {ROOT / 'bench/frequency.ngs'}",
    ]
    deck = corner.deck(name, "Porvex model characterisation, clock frequency",
                       "en_start=0 t_en=20n vtune=0.9", control)
    found = []
    for line in corner.ngspice(deck).splitlines():
        match = FREQ_LINE.match(line.strip())
        if match:
            found.append((int(match.group(1)), float(match.group(2)), float(match.group(3))))
    if [(code, vtune) for code, vtune, _ in found] != [(c, float(v)) for c, v in settings]:
        fail(f"{name}: settings read back as {found}")
    for code, vtune, mhz in found:
        if mhz <= 0:
            fail(f"{name}: no clock at code {code}, vtune {vtune} V")
    return [mhz for _, _, mhz in found]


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


def fit(corner, points, fit_mhz):
    tail = {code: points[f"code{code}"][0] for code in (0, 1, 2, 4, 8, 16, 31)}
    fine = {vtune: points[f"tune{vtune}"][1] for vtune in TUNES}
    swing = {vtune: corner.vdd - points[f"tune{vtune}"][2] for vtune in TUNES}
    r_deg, v_gs, knee = fit_vtoi(fine)
    r_sw = (swing[TUNES[2]] - swing[TUNES[0]]) / (fine[TUNES[2]] - fine[TUNES[0]]) * 1e3
    i_swing = swing[0.9] / r_sw * 1e3 - fine[0.9]

    # Swing as the model has it, dV = R_sw (I_swing + I_f)
    def model_swing(vtune):
        return r_sw * (i_swing + softplus_current(vtune, r_deg, v_gs, knee)) * 1e-3

    # Period T = c (dV - k sqrt(I)) / I + t_sw + q / (dV sqrt(I)), least squares in c, c k,
    # t_sw and q
    rows = []
    for (code, vtune), mhz in zip(FIT_POINTS, fit_mhz):
        current, swing_v = tail[code], model_swing(vtune)
        rows.append(([swing_v / current, -math.sqrt(current) / current, 1.0, 1.0 / (swing_v * math.sqrt(current))],
                     1e3 / mhz))
    solution = least_squares(rows)
    c_ramp, k_pair, t_sw, q_regen = solution[0], solution[1] / solution[0], solution[2], solution[3]
    worst = max(abs((sum(a * b for a, b in zip(basis, solution)) / period - 1) * 100) for basis, period in rows)

    hot, high = points["hot"], points["high"]
    base16 = points["code16"]
    swing16 = corner.vdd - base16[2]
    table = {
        "vdd": corner.vdd,
        "temp": corner.temp,
        "i_base_ua": tail[0],
        **{f"i_bit{bit}_ua": tail[1 << bit] - tail[0] for bit in range(5)},
        "r_sw_kohm": r_sw,
        "i_swing_ua": i_swing,
        "r_deg_kohm": r_deg,
        "v_gs": v_gs,
        "v_knee_fine": knee,
        "c_ramp_ff": c_ramp,
        "k_pair": k_pair,
        "t_sw_ns": t_sw,
        "q_regen": q_regen,
        "tail_per_volt": (high[0] / base16[0] - 1) / VDD_STEP,
        "tail_per_kelvin": (hot[0] / base16[0] - 1) / TEMP_STEP,
        "swing_per_volt": ((corner.vdd + VDD_STEP - high[2]) / swing16 - 1) / VDD_STEP,
        "swing_per_kelvin": ((corner.vdd - hot[2]) / swing16 - 1) / TEMP_STEP,
    }
    # The model sums the bits' weights, so code 31 checks that the DAC adds up
    superposition = (table["i_base_ua"] + sum(table[f"i_bit{bit}_ua"] for bit in range(5))) / tail[31] - 1
    return table, worst, superposition * 100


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


def main():
    corner = Corner()
    points = dc_run(corner)
    measured = frequencies(corner, "fit.spice", FIT_POINTS + [SECOND_CHECK])
    fit_mhz, second_mhz = measured[:-1], measured[-1]
    table, fit_error, superposition = fit(corner, points, fit_mhz)
    table_path = corner.dir / "porvex_model.tab"
    table_path.write_text("".join(f"{key} {value:.8g}\n" for key, value in table.items()))

    binary = compile_model(corner.dir)
    calibration = run_model(binary, table_path, "+vtune=0.9")
    for name in ("cal_code", "done_us", "f_cal_mhz", "cal_error_pct"):
        if name not in calibration:
            fail(f"the calibration run printed no {name}")
    cal_code = int(calibration["cal_code"])

    checks = [(cal_code, 0.9), SECOND_CHECK]
    transistor_mhz = frequencies(corner, "check.spice", checks[:1]) + [second_mhz]
    errors = []
    for (code, vtune), reference in zip(checks, transistor_mhz):
        model_mhz = run_model(binary, table_path, f"+code={code}", f"+vtune={vtune}").get("f_mhz")
        if model_mhz is None:
            fail(f"the model printed no frequency at code {code}, vtune {vtune} V")
        errors.append(abs(model_mhz / reference - 1) * 100)
        print(f"code {code}, vtune {vtune} V: model {model_mhz:.2f} MHz, transistors {reference:.2f} MHz",
              file=sys.stderr)

    print(f"cal_error_pct = {calibration['cal_error_pct']:.3f}")
    print(f"done_us = {calibration['done_us']:.4f}")
    print(f"model_error_pct = {max(errors):.3f}")
    print(f"cal_code = {cal_code}")
    print(f"f_cal_mhz = {calibration['f_cal_mhz']:.2f}")
    print(f"fit_error_pct = {fit_error:.3f}")
    print(f"dac_sum_error_pct = {superposition:.3f}")


if __name__ == "__main__":
    main()
