#!/usr/bin/env python3
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
STD_CELLS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")

# Code nearest 500 MHz at vtune 0.9 V on the tune bench. The bench checks the clock it runs at,
# so a stale entry fails instead of measuring the loop at another frequency.
NEAREST_CODE = {"tt": 14, "ss_cold": 22, "ss_hot": 18, "ff_cold": 8, "ff_hot": 6}
CLOCK_RANGE_MHZ = (450, 550)

# The filter's input resistors leave clk and clk_b for two new ports, so the bench can break the
# loop there. Nothing else in the buffer changes.
BREAK = {"xrp1": ("clk", "sense_p"), "xrn1": ("clk_b", "sense_n")}


def fail(message):
    print(f"duty_loop: {message}", file=sys.stderr)
    sys.exit(1)


def open_buffer(netlist):
    lines = netlist.splitlines()
    start = next((i for i, line in enumerate(lines)
                  if line.lower().split()[:2] == [".subckt", "porvex_buf"]), None)
    if start is None:
        fail("no porvex_buf in the netlist")
    end = next((i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends")), None)
    if end is None:
        fail("porvex_buf has no .ends")
    body = lines[start:end + 1]
    if any(line.startswith("+") for line in body):
        fail("porvex_buf has continuation lines, which the break does not follow")
    body[0] = body[0].replace("porvex_buf", "porvex_buf_open", 1) + " clk_b sense_p sense_n"
    found = set()
    for index, line in enumerate(body):
        words = line.split()
        if words and words[0].lower() in BREAK:
            drive_net, sense_net = BREAK[words[0].lower()]
            if words[1].lower() != drive_net:
                fail(f"{words[0]} starts on {words[1]}, not {drive_net}")
            words[1] = sense_net
            body[index] = " ".join(words)
            found.add(words[0].lower())
    if found != set(BREAK):
        fail(f"filter resistors missing from porvex_buf: {sorted(set(BREAK) - found)}")
    return "\n".join(body)


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        work = pathlib.Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as error:
        fail(f"sign-off environment incomplete: {error}")
    code = NEAREST_CODE.get(corner)
    if code is None:
        fail(f"no code nearest 500 MHz is known at corner {corner}")

    buffer = work / "porvex_buf_open.spice"
    buffer.write_text(open_buffer(netlist.read_text()) + "\n")
    deck = work / "duty_loop.spice"
    deck.write_text("\n".join([
        "Porvex duty-correction loop gain, broken at the filter inputs",
        f".include {header}",
        f".include {netlist}",
        f".include {buffer}",
        f".include {os.path.expandvars(STD_CELLS)}",
        f".param code={code}",
        f".include {ROOT / 'bench/duty_loop_blocks.spice'}",
        ".csparam vsup={vdd}",
        ".control",
        "set num_threads=1",
        "save v(drive_p)",
        "set tran_step = 50p",
        f"source {ROOT / 'bench/duty_loop.ngs'}",
        "let half = vsup / 2",
        "let t_start = t_tones + t_settle",
        "meas tran clock_first when v(drive_p)=$&half rise=1 td=$&t_start",
        "meas tran clock_middle when v(drive_p)=$&half rise=31 td=$&t_start",
        "meas tran clock_last when v(drive_p)=$&half rise=61 td=$&t_start",
        "let f_clock = 60 / (clock_last - clock_first) / 1e6",
        "let f_early = 30 / (clock_middle - clock_first) / 1e6",
        "let f_late = 30 / (clock_last - clock_middle) / 1e6",
        "echo \"clock $&f_early MHz in the first half of the window, $&f_late MHz in the second\"",
        "echo \"f_clock_mhz = $&f_clock\"",
        ".endc",
        ".end",
    ]) + "\n")

    log = work / "duty_loop.log"
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=work, stdout=out,
                                stderr=subprocess.STDOUT, timeout=900)
    text = log.read_text()
    if result.returncode != 0:
        fail(f"ngspice exited {result.returncode}, see {log}")
    for line in text.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE):
            fail(line.strip())

    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    for name in ("pm_deg", "ugf_mhz", "f_clock_mhz"):
        if name not in figures:
            fail(f"{name} not printed, see {log}")
    low, high = CLOCK_RANGE_MHZ
    if not low <= figures["f_clock_mhz"] <= high:
        fail(f"clock at {figures['f_clock_mhz']} MHz on code {code}, outside {low} to {high} MHz")
    for line in text.splitlines():
        if line.startswith(("tone ", "clock ")):
            print(line)
    print(f"code = {code}")
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
