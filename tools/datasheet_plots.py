#!/usr/bin/env python3
import argparse
import pathlib
import re
import sys
import tempfile

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
FIGURE = re.compile(r"^(\w+) = (\S+)$")
DEMO_SIGNALS = ["outp", "outn", "clk_out", "div_clk", "code4", "code3", "done", "en", "ref_clk"]
ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import characterise  # noqa: E402


def figures(log):
    if not log.is_file():
        sys.exit(f"datasheet_plots: missing {log}")
    found = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return found


def bench_log(run, bench, corner):
    folder = run / "spec" / bench / corner
    for name in ("run.log", "command.log"):
        if (folder / name).is_file():
            return folder / name
    sys.exit(f"datasheet_plots: no log of bench {bench} at {corner} in {folder}")


class Model:
    def __init__(self, work):
        self.binary = characterise.compile_model(work)

    def mhz(self, table, code, vtune):
        mhz = characterise.run_model(self.binary, table, f"+code={code}", f"+vtune={vtune}").get("f_mhz")
        if mhz is None:
            sys.exit(f"datasheet_plots: the model printed no frequency for {table}")
        return mhz


def finish(figure, axis, xlabel, title, path):
    axis.set_xlabel(xlabel)
    axis.set_ylabel("clk_out (MHz)")
    axis.set_title(title, fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)


def frequency_against_code(run, model, out):
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    codes = list(range(32))
    for corner in CORNERS:
        table = run / "spec" / "model" / corner / "porvex_model.tab"
        curve = [model.mhz(table, code, 0.9) for code in codes]
        line, = axis.plot(codes, curve, label=f"{corner} model")
        tune = figures(bench_log(run, "tune", corner))
        axis.plot([0, 31, tune["nearest_code"]],
                  [tune["f_code0_mhz"], tune["f_code31_mhz"], tune["f_nearest_mhz"]],
                  "o", color=line.get_color(), markersize=4)
    axis.axhline(500, color="gray", linewidth=0.8, linestyle=":")
    finish(figure, axis, "code", "vtune 0.9 V: model lines, extracted-core transistor points",
           out / "frequency_code.png")


def fine_tune(run, model, out):
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    tunes = np.linspace(0.5, 1.3, 17)
    for corner in CORNERS:
        table = run / "spec" / "model" / corner / "porvex_model.tab"
        tune = figures(bench_log(run, "tune", corner))
        code = int(tune["nearest_code"])
        curve = [model.mhz(table, code, vtune) for vtune in tunes]
        line, = axis.plot(tunes, curve, label=f"{corner}, code {code}")
        axis.plot([0.5, 0.9, 1.3], [tune["f_tune05_mhz"], tune["f_nearest_mhz"], tune["f_tune13_mhz"]],
                  "o", color=line.get_color(), markersize=4)
    finish(figure, axis, "vtune (V)", "Code nearest 500 MHz: model lines, extracted-core transistor points",
           out / "fine_tune.png")


def start_up(demo, out):
    data = np.loadtxt(demo)
    if data.ndim != 2 or data.shape[1] != 2 * len(DEMO_SIGNALS):
        sys.exit(f"datasheet_plots: expected {2 * len(DEMO_SIGNALS)} columns in {demo}")
    time_ns = data[:, 0] * 1e9
    wave = {name: data[:, 2 * index + 1] for index, name in enumerate(DEMO_SIGNALS)}
    rise = time_ns[np.argmax(wave["en"] > wave["en"].max() / 2)]
    shown = (time_ns > rise - 5) & (time_ns < rise + 60)
    figure, axes = plt.subplots(2, 1, figsize=(6, 4), dpi=100, sharex=True)
    axes[0].plot(time_ns[shown] - rise, wave["en"][shown], label="en")
    axes[0].plot(time_ns[shown] - rise, wave["clk_out"][shown], label="clk_out", linewidth=0.7)
    axes[1].plot(time_ns[shown] - rise, wave["outp"][shown], label="core outp", linewidth=0.7)
    axes[1].plot(time_ns[shown] - rise, wave["outn"][shown], label="core outn", linewidth=0.7)
    for axis in axes:
        axis.set_ylabel("V")
        axis.legend(fontsize=7, loc="lower right")
        axis.grid(alpha=0.3)
    axes[1].set_xlabel("time after en (ns)")
    axes[0].set_title("Start-up at tt, whole circuit with the core and DAC extracted", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "startup.png")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", required=True, help="sign-off run folder of signoff/porvex.toml")
    parser.add_argument("--demo", required=True, help="waveform of make demo")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    run = pathlib.Path(args.run)
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory() as work:
        model = Model(pathlib.Path(work))
        frequency_against_code(run, model, out)
        fine_tune(run, model, out)
    start_up(args.demo, out)


if __name__ == "__main__":
    main()
