# Porvex

Porvex is a 500 MHz clock source for the sub-LVDS output serializer of a CMOS image sensor, built
from SKY130 1.8 V devices. The oscillator is a source-coupled multivibrator, the MOS form of the
emitter-coupled multivibrator used in bipolar clock-recovery VCOs (M. Yung et al., "Highly
Integrated InP HBT Optical Receivers", IEEE Journal of Solid-State Circuits, 1999, section II.B).
A 5-bit current DAC sets the tail current and so the coarse frequency, and the fine-tune voltage
from a loop filter sets the swing. At every enable rise a successive-approximation search in
SystemVerilog calibrates the code against a 25 MHz reference, so no coarse-tune pin is needed.

```
 ibias 20 uA --> +------------+ itail +------------------+ outp/outn +------------+ clk_out --> 4 x dfxtp_1
 code[4:0] ----> | porvex_dac |------>| porvex_core      |---------->| porvex_buf |             + 100 um met2
                 |            |iswing | pair, C_T, loads,|           |            | clk_pre
                 +------------+------>| clamp replica,   |           +------------+----+
 vtune --------> +-------------+      | swing reference  |                             v
                 | porvex_vtoi |<---->| swing            |                     +-------------+
                 +-------------+      +------------------+                     | porvex_div4 |
 ref_clk, en, rst_n --> +--------------------------------------+  div_clk      +-------------+
                        | porvex_cal (SystemVerilog)           |<--------------------+
                        | SAR from 10000, 8-period window, 40  |--> code[4:0], done, div_en
                        +--------------------------------------+
```

## Results

The core and the DAC are drawn, and every whole-circuit figure below is simulated with both
extracted, the V-to-I converter, buffer and prescaler on the schematic. The figures are from a
clean clone's `.ci/run` (`make test`) on a3f5ae5: `signoff run` on `signoff/porvex.toml` at the
five locked corners, with the code steps, the duty and the spread under 12 fixed-seed mismatch
samples, on `signoff/porvex_crossings.toml` at four crossings of process, passives, supply and
temperature, and on the two drawn blocks' configurations. Two figures come from other runs, as
marked: the duty-correction loop at tt, from `signoff sim` of the duty_loop bench on the next
revision, whose table of nearest codes has 14 at tt as the tune bench now finds (the CI run took
code 13, 77.2 deg), and the search from power-up at the four corners other than tt, from the
powerup bench run by `signoff sim` at the five corners on 7138aeb, whose circuit is the same.
Every row of the specification is met, from standby, from power-up with `en` high and on a
re-enable after an `en` low of 2 to 100 ns while running. `signoff/porvex.toml` ends SIGNOFF
OPEN, because four of the project's own rows of the third cut are missed and stand in
`signoff/pending` with their best figures and attempts. The datasheet, `doc/datasheet.md`, gives
each figure with its corner, source and bench.

| Row | Limit | Typical (tt) | Worst, with corner | Source |
|---|---|---|---|---|
| First search decision, margin | at least 0% | 8.5% | 8.1%, ss_hot | extracted core and DAC, top bench |
| Start-up to 90% of swing, codes 0 and 31 | at most 50 ns | 36.9 ns | 36.9 ns, tt | extracted core and DAC, startup bench |
| Start-up after a re-enable from running, `en` low 2 to 100 ns, code 0, own row | at most 50 ns | 34.1 ns (14 ns low) | 38.1 ns, ss_hot, 14 ns low | extracted core and DAC, restart_code0 bench |
| Start-up after a re-enable from running, `en` low 2 to 100 ns, code 31, own row | at most 50 ns | 42.8 ns (8 ns low) | 42.8 ns, tt, 8 ns low | extracted core and DAC, restart_code31 bench |
| Start-up, drawn core alone extracted | at most 50 ns | 34.0 ns | 34.0 ns, tt | extracted core, startup bench of porvex_core |
| Start-up, drawn DAC alone extracted | at most 50 ns | 24.9 ns | 32.7 ns, ss_hot | extracted DAC, startup bench of porvex_dac |
| Fine tune above f at 0.9 V | at least 12% | 28.4% | 23.2%, ss_cold | extracted, tune bench |
| Fine tune below f at 0.9 V | at least 12% | 20.3% | 19.4%, ff_hot | extracted, tune bench |
| Duty cycle at the nearest code | 45 to 55% | 50.0% | 49.88 to 50.52% | extracted, tune bench |
| Single-period duty at the nearest code, own rows | 45 to 55% | 49.91 to 50.09% | 49.83% (ff_hot) to 50.53% (ss_hot) | extracted, tune bench |
| Duty under mismatch, mean ± 3 sigma | 45 to 55% | | 47.1 to 52.3%, tt | extracted, steps bench, 12 samples |
| Smallest code step, 12 samples | at least 1% | | 1.60%, tt sample 1 | extracted, steps bench |
| Largest code step, 12 samples | at most 4% | | 3.58%, tt sample 12 | extracted, steps bench |
| f(0) at vtune 0.9 V, own row | at most 463 MHz | 339.0 MHz | 412.5 MHz, ff_hot | extracted, tune and ends benches |
| f(31) at vtune 0.9 V, own row | at least 540 MHz | 723.5 MHz | 597.1 MHz, ss_cold | extracted, tune and ends benches |
| Supply power at 500 MHz | at most 3 mW (stretch 1.5) | 1.43 mW | tt only | extracted, power bench |
| Replica loop phase margin | at least 45 deg | 59.2 deg | 58.4 deg, ff_cold | extracted, replica bench |
| Duty-correction loop phase margin, own row | at least 45 deg | 87.4 deg (code 14, `signoff sim` on the next revision) | 66.0 deg, ss_cold | extracted core and DAC, duty_loop bench |
| Tail current against supply ripple at 10 MHz, own row | at most 50 %/V | 28.9 %/V | 54.9 %/V, ss_cold, missed | extracted, ripple bench |
| Tail current against supply ripple at 30 MHz, own row | at most 50 %/V | 43.8 %/V | 64.8 %/V, ss_cold, missed | extracted, ripple bench |
| Largest single-period departure after a 20 mV supply step, own row | at most 1% | 2.81% | 3.60%, ff_cold, missed | extracted, supply bench |
| VBP after `en` falls from running, own row | at least -50 mV | +0.11 mV | +0.06 mV, ff_cold | extracted, supply bench |
| f(31) at ss_cold, mean - 3 sigma, own row | at least 500 MHz | | 396.3 MHz, missed | extracted, spread_high bench, 12 samples |
| f(0) at ff_hot, mean + 3 sigma, own row | at most 500 MHz | | 487.2 MHz | extracted, spread_low bench, 12 samples |
| Calibrated frequency, distance from 500 MHz | at most 8% (stretch 5%) | 1.20% | 2.95%, ss_cold | model, model bench |
| Search from power-up with `en` high, clock after `done`, distance from 500 MHz, own row | at most 8% | 3.93% (code 12, 480.3 MHz) | 3.93%, tt (1.30 to 3.38% at the other four corners, on 7138aeb) | extracted core and DAC, logic in d_cosim, powerup bench (sign-off holds tt) |
| Tail current from power-up with `en` high, departure from a settled copy, own row | at most 0.5% | 0.13% | 0.16%, ff_cold | extracted DAC, powerup_tail bench |
| Done after the first reference edge | at most 2.5 us | 2.28 us | 2.28 us, every corner | model, model bench |
| Model against transistors | at most 2% | 0.54% | 0.96%, ss_hot | model and extracted core and DAC, model bench |
| Model against transistors at the other temperature end, own row | at most 2% | 0.59% | 1.10%, ss_hot | model and extracted core and DAC, model bench |
| Logic bench failures | 0 | 0 | | RTL in Icarus, logic bench |
| Unknown outputs after reset | 0 | 0 | | RTL in Icarus, reset bench |
| Setup slack at 170 MHz, slow and fast, 5% derate | at least 0 | | 0.60 ns, slow | routed logic, flow bench |
| Setup slack at the fast corner, own row | at least 1.2 ns | | 4.14 ns | routed logic, flow bench |
| Hold slack, slow and fast, 5% derate | at least 0 | | 0.15 ns, fast | routed logic, flow bench |
| Detailed-route violations | 0 | | 0 | routed logic, flow bench |

The code nearest 500 MHz at vtune 0.9 V is 14 at tt, 22 at ss_cold, 18 at ss_hot, 8 at ff_cold
and 6 at ff_hot.

At the crossings (ends bench, extracted) f(0) is at most 386.8 MHz (ff, 1.62 V, 85 C) and f(31) at least
645.9 MHz (ss, 1.98 V, -40 C). The startup, top, tune and replica benches ran at the four crossings on the second
cut, outside CI, and every row held there (`doc/design_notes.md`). They were not run again on
this revision.

Untrimmed, the frequency under mismatch at tt has a sigma of 7.6% at code 0, 9.0% at code 16
and 9.4% at code 31 (steps bench, 12 samples, extracted), against 6.0, 7.8 and 8.2% on be5154e,
whose core differed only on the enable path; a sigma from 12 samples is known to about ±21%. At
ss_cold the mean of f(31) is 597.9 MHz with a sigma of 11.2% (spread_high bench), so the code
range covers only 1.5 sigma there, and the slowest of the 12 samples runs at 462.9 MHz at code 31,
where no code reaches 500 MHz at vtune 0.9 V. At ff_hot the mean of f(0) is 411.4 MHz with a sigma
of 6.1% (spread_low bench), 3.5 sigma below 500 MHz. A split of the samples by device group put
most of the spread on the two replica load units; eight units cut it but stopped the extracted
core at its fastest point (`doc/design_notes.md`, Third cut).

The period jitter of `clk_out` is an estimate from noise analyses, because ngspice has no periodic
noise analysis and its devices make no noise in a transient. At tt, code 16, it is 19.3 ps rms
(jitter bench, extracted core and DAC): 2.7 ps from the tail sinks' current noise over a half
period, 19.0 ps from the noise at the pair's switching threshold over the ramp's slope, and 2.2 ps
from the buffer's edge. The stretch target of 2 ps is missed by the threshold term, which weighs slow
noise on the swing (from 1 MHz upward) up to 16 times, as a change of period. The same bench, run once
outside CI at the other corners (`signoff sim signoff/porvex.toml jitter --corner
ss_cold,ss_hot,ff_cold,ff_hot` on the circuit of fb34bde, before the bias filter's bypass was
timed from the bias), estimates 17.8 ps at ss_cold, 23.9 ps
at ss_hot, 13.7 ps at ff_cold and 24.2 ps at ff_hot, again mostly the threshold term. The method
is in `doc/design_notes.md`, and the threshold term is not split by device yet.

`make soak TABLES_FROM=build/modelB`, on the model tables of a `signoff sim` run of the model bench
at the five corners on a3f5ae5, whose model figures are the CI run's, calibrated the model 1,000 times at each of the tt, ss_cold
and ff_hot tables over temperature ramps between -40 and 85 C. No run failed, and the largest
distance from 500 MHz was 5.17% (ff_hot table). With the temperature ends in each table, the
ss_cold table above 75 C picks codes 17 and 18 (the ss_hot transistors calibrate to 17) and the
ff_hot table below -30 C picks 7 and 8 (ff_cold calibrates to 8). `doc/soak/summary.md` has the table and `doc/soak/histogram.png` the histogram.

![Whole circuit at tt](doc/porvex_demo.png)

The plot is `make demo` on fb34bde (tt, core and DAC extracted): `en` rises at 12.5 ns and
the core starts on the reset code 10000 once its tail current has come up (outp and outn are
0.1 V apart 22 ns after `en`), clamped at first while VBP settles. The
prescaler runs from 102 ns, the search counts over eight reference periods from 140 to 460 ns and
clears bit 4 at 542 ns (the clock ran at 529 MHz over the window), then tries code 01000.

## Running

| Command | What it does |
|---|---|
| `make` | Builds the calibration logic for d_cosim (Verilator through `ngspice vlnggen`). |
| `make layout` | Runs the Magic scripts in `layout/` and writes the drawn core and DAC to `build/layout/`. |
| `make test` | Runs the measurement-script cases and the model and logic bench cases, draws the layouts, then `signoff run` on every configuration in `signoff/` (with six cores or more the drawn blocks' and the crossings' configurations run on two cores beside the whole circuit's), prints the run time of each bench and the open items. It fails on SIGNOFF FAIL. |
| `make demo` | Runs the whole circuit at tt from enable through the first search decision and writes `build/demo/porvex_demo.png`. |
| `make switching` | Splits the period at code 16 into ramp and switching time at tt, ss_hot and ff_cold, on the schematic (about 10 minutes). |
| `make layout-png` | Renders the two layouts into `doc/` with `tools/render_layout.py`. |
| `make datasheet` | Draws the datasheet's curves into `doc/datasheet/` with `tools/datasheet_plots.py`, from the sign-off run that `make test` leaves and from `make demo`. |
| `make powerup` | Runs the powerup bench, a whole search from power-up with `en` high, at the five corners on five cores, into `build/powerup/` (13.2 CPU minutes at tt in the CI run of a3f5ae5, 7 X). Sign-off holds it at tt. |
| `make soak` | Makes the model's tables at tt, ss_cold and ff_hot with the model bench (or takes them from a sign-off run, `TABLES_FROM=build/signoff/porvex`), then calibrates the model 1,000 times at each while the temperature ramps between -40 and 85 C, and writes the record, a summary and a histogram to `doc/soak/` (about 10 minutes, 2 with TABLES_FROM). |

On a clean clone with 8 cores and an empty HOME, `.ci/run` on a3f5ae5 exited 0 after 38 min 31 s
and 188.3 CPU minutes (user plus sys of `make test`). Its longest single runs were the powerup
bench at tt (13.2 minutes), a model run (5.8 minutes) and a top run (5.7 minutes). The CPU budget
is counted in X, the time of revision 3e1dfd7's startup bench at tt on one core of the same
machine, which was 112.9 s when timed at the start of this work. CI took 100 X, over the 50 X
target, and the powerup run 7.0 X, over the 3 X that a single run may take. The restart benches
add 24.7 CPU minutes (13 X), at most 2.8 minutes (1.5 X) a run. The log prints each bench's runs
and minutes.

`make` needs ngspice 45 with XSPICE and d_cosim, Verilator, Icarus Verilog 13, Magic, OpenROAD
with OpenROAD-flow-scripts under `FLOW_HOME`, a C++ compiler and the SKY130A kit under
`PDK_ROOT` (default `/opt/pdk`), and it stops with a message naming whatever is
missing. `.ci/run` installs the Debian and Python packages that the build and plots use and
calls `make test` under `time`, so its log ends with the CPU time of the whole sign-off.

Sign-off uses `signoff`, the sign-off command installed on the design machines, which the
project needs and does not contain. Its last line is the verdict, and only `SIGNOFF PASS` is a
sign-off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which
lists every row not met yet and every part not built yet.

## Design

The core is a cross-coupled NMOS pair whose sources carry a tail sink each and are joined by
the timing capacitor C_T, two anti-parallel cap_mim_m3_1 halves so that each source sees one top
and one bottom plate. Each drain load is a PMOS line biased by VBP, with a res_high_po beside
each unit to keep the load near linear and a diode-connected PMOS that clamps only during
start-up. The on side's load carries 2I and the off side's none, so the drains swing from vdd
down to vdd - dV. A replica load carrying a quarter of 2I from sinks on the tail gate line is
held by an OTA at the drop across R_sw, so dV follows the swing reference at every code.

| Block | Contents |
|---|---|
| porvex_dac | ibias mirror into 40 PMOS reference units, its reference side behind a 160 kHz gate filter that a switch shorts in standby and for a bias-timed hold after power-on and every enable, 31 base units and 31 steered units in binary groups, each unit its own instance, local NAND gates for the code and enable, iswing and ibuf outputs, start-up pull-down of the bias line |
| porvex_core | pair, C_T, 8 load units per side, replica and OTA, swing reference (R_sw, V_ref and R_ref), enable and start state |
| porvex_vtoi | nfet_01v8_lvt degenerated by a 124.6 kOhm res_high_po, sinking I_f from `swing`, switched under R_deg |
| porvex_buf | NMOS pair with LVT diode loads, one output path, inverters, clock and prescaler drivers, and a duty-cycle correction loop that averages the clock and its complement and steers the pair's load current |
| porvex_div4 | NAND gate on div_en, two TSPC divide-by-2 stages, output inverter |
| porvex_cal | start flag, SAR from 10000, 8-period window, 7-bit saturating counter in the div_clk domain, cleared from the reference side before each trial |

The tail is the DAC alone, itail = I_lsb (31 + code) with I_lsb = ibias/25, and each side's sink
is four times itail. The fine tune sets the swing:

dV = R_sw (V_ref / R_ref + I_f), with I_f = (vtune - Vgs) / R_deg

R_sw (30.6 kOhm), R_ref (77 kOhm) and R_deg (124.6 kOhm) are res_high_po of one width, so dV is a
set of resistor ratios and does not move with the res corner. V_ref is the Vgs of an LVT diode at
the 10 uA of iswing, which sits near its zero temperature coefficient (0.71 to 0.77 V from -40 to
85 C over the three process corners, in a DC sweep of the device alone), and a matched follower copies it onto R_ref. The tuning
range is the same share of the frequency at every code, and the gain is negative (a higher vtune
gives a larger swing and a lower frequency).

Each half period the off-side source ramps by about 2 (dV - dVgs), where dVgs is the overdrive
that switches 2I. The pair is 36 um wide, three times the first cut, so dVgs takes less of dV.
C_T is two halves of 8 um x 8 um, centred on the extracted core so that f(0)
at the fastest corner and f(31) at the slowest miss 500 MHz by about equal ratios.

While `en` is low every block is switched off, VBP is held at vss, the clock is held low and
the source srcp is held at vdd, so every start begins with the same half period. When `en` rises
most of the compensation capacitance, which returns to a buffered copy of `en`, kicks VBP up,
and the core starts on a clamped swing as soon as its tail current arrives. The OTA's 30 uA tail slews VBP down to its
settled value in time at every corner. When `en` falls, the buffered copy of `en` is pulled down
onto vbp_ota, not vss, so the capacitance's two plates meet and cannot drive VBP below vss, while
VBP is pulled to vss. Both plates are back near vss within a few ns, so a re-enable after a short
low kicks VBP as a start from standby does.

The bias source's own capacitance to vdd puts supply ripple on the ibias pin. The DAC's reference
mirror therefore takes its gate through about 560 kOhm and a 1.8 pF MIM to vss, a 160 kHz pole.
The filter alone would hold the mirror's gate charge from power-on, or its change when the drain
is released at `en` rise, for microseconds. An LVT switch therefore shorts the filter resistor in
standby, from power-on and from every `en` rise, until the bias has flowed for a set time, so the
search starts on a settled tail current even when `en` is high from power-up. The switch's gate
and a timing node sit at vdd in standby and at power-on, because their MIMs return to vdd. Once
`en` is high, small copies of the pin current hold the switch fully on for about 0.4 us (longer at
the slow corners, where it is weakest) and then ramp its gate down slowly, so it opens 0.6 to 1 us
after the bias flows with little charge left in the filter.

Departures from the plan, with their reasons, are kept in `doc/design_notes.md`. The main ones
of the second cut: the swing reference, the wider pair, 31 base units in the DAC (the largest
code step is the one from code 0, one unit in the base count), the faster OTA and the buffer's
correction loop. Those of the third cut: the DAC's gate filter with its start-up bypass, the
enable copy that kicks VBP and is pulled down onto VBP, and the clamp replica kept at two units.

## Model and calibration logic

The model, `model/porvex_model.sv`, gives the clock period from the code, the fine tune, the
supply and the temperature:

T = c_ramp (dV - k_pair sqrt(I)) / I + t_sw + q_regen / (dV sqrt(I))

I = I_base + sum of code[b] I_bit[b], and dV = R_sw (I_swing + I_f) with
I_f = (v_knee / R_deg) ln(1 + exp((vtune - V_gs) / v_knee))

The first term is the timing ramp over the tail current, the second the switching time, and the
third the pair's regeneration, which slows as the swing shrinks against its overdrive. Each
corner's table holds this equation fitted at the corner's own point and again for the same process
at the other end of the temperature range (-40 or 85 C). The model evaluates the period of each
fit and blends the two linearly in temperature, because the fitted terms trade off against each
other between the two fits. Away from the corner's supply, I and dV come from DC runs at the
other supply end, and the period terms stay the own point's. The model holds clk_out low while
`en` is low and divides it by four for div_clk while div_en is high.

The model bench (`model/characterise.py`) writes one table a corner, which the model reads at
run time, so the model itself holds no simulated number.

| Run | Circuit | Gives |
|---|---|---|
| DC | DAC, core and V-to-I with `en` high, at the own point and at the temperature and supply ends | I_base and each bit's weight (code 0, each bit alone, code 31; at the ends code 16 scales every weight), I_f and dV at vtune 0.5, 0.9 and 1.3 V |
| first transient | DAC, V-to-I, core and buffer with the clock load, 40 ps step, opening with its first setting once more, whose reading is dropped (so in the second transient too) | clk_out at code 0 (vtune 0.5, 0.9 and 1.0 V), code 4 (0.6 V), code 16 (0.7 V) and code 31 (0.5, 0.9 and 1.3 V) for a least-squares fit, and at code 8, 0.7 V, which the fit does not use |
| Icarus | porvex_cal on the model at vtune 0.9 V | calibrated code, `cal_error_pct`, `done_us` |
| second transient | as the first, at the own point and at the temperature end | clk_out at the calibrated code and 0.9 V, and the fit points but code 31 at 0.9 V at the temperature end, with the calibrated code beside them |

`model_error_pct` is the larger of the two distances between model and transistors at the points
that the fit does not use at the own point, and `model_far_error_pct` the distance at the
calibrated code and 0.9 V at the other temperature end, which the own row model_temperature holds
at 2%. `fit_error_pct` is the largest period residual at the eight fit points,
printed so that the model's reach at the ends of the ranges stays on record (at most 0.99%, at ss_cold, in the CI run of a3f5ae5), and `dac_sum_error_pct` compares the sum of the bits' weights with
the current at code 31.

porvex_cal holds these registers:

| Register | Clock | Function |
|---|---|---|
| start_sync[1:0] | ref_clk | start flag, cleared at once by `en` low or `rst_n` |
| state, bit_index, phase | ref_clk | search: settle, count over 8 periods, 2 periods of drain, decide |
| window | ref_clk | counting window |
| count_clear | ref_clk | holds the count at 0 from each decision until the next window opens |
| code[4:0] | ref_clk | trial and result, cleared to 10000 by `rst_n` only |
| done, div_en | ref_clk | search finished, prescaler enable |
| window_sync[1:0] | div_clk | synchroniser of the window |
| count[6:0] | div_clk | prescaler edges, saturating at 127 |

The logic bench checks the code and `done` of whole searches on three model tables against the
search expected from each table's own frequencies, and the cases of the design review: a 20 ns
`en` low between reference edges, `en` toggled with ref_clk stopped, `en` low and `rst_n` low in
mid-search, div_clk stopped for one trial (that trial must count 0), a 210 MHz prescaler clock
(67 counts, bit cleared) and a 2.5 GHz one (saturation at 127), and done at the 58th reference
edge, within 2.5 us. The reset test starts with every input unknown and counts the outputs that
are ever X or Z after `rst_n` first falls. `tests/test_logic_benches.sh` and
`tests/test_model_bench.py` run both benches and the model's calibration on patched copies (a
stalled search, a count that is never cleared, an output without reset, a stalled core, a dead
prescaler), where their figures must fail.

The flow constrains the three crossings between ref_clk and div_clk by name in
`flow/porvex_cal.sdc`, each with its reason (window into its synchroniser, the count read two
reference periods after the window closed, and the release of count_clear while window_sync is
still low), and `flow/report.tcl` stops on any path between the clocks that no exception covers.

## Layout

The core and the DAC are drawn by short Magic scripts (`layout/porvex_core.tcl`,
`layout/porvex_dac.tcl`) from the kit's device generators, with straight wires drawn by the
scripts. Each has a configuration of kind analog of its own (`signoff/porvex_core.toml`,
`signoff/porvex_dac.toml`), which requires zero DRC errors in Magic and KLayout, a netgen match
and the start-up row with that block extracted. The configuration of the whole circuit
simulates both blocks extracted.

| Block | Area | Drawn as |
|---|---|---|
| porvex_core | 6978 um2 | rows of C_T halves, tail sinks, pair, clamps, loads and resistors; the pair interdigitated N P N P N P, P N P N P N about one axis with a dummy at each end; each side's load, clamp and tail units in mirrored columns; the two C_T halves mirrored; the replica split beside both ends of the core columns; the OTA on the left, the swing reference and enable on the right |
| porvex_dac | 10440 um2 | one array of 15 x 8 unit slots in a ring of dummy units, each group point-symmetric about the centre (the single bit-0 unit and the odd base unit in the two centre slots), each steering switch sharing diffusion with its unit, the code gates, enable and input mirror along the bottom edge, and right of the array the gate filter's MIM and resistor, the bypass switch beside the resistor, and the bypass timer's devices and its two MIMs |

![Core layout](doc/porvex_core_layout.png)

![DAC layout](doc/porvex_dac_layout.png)

The plots are `make layout-png` on this revision, from the GDS that `signoff extract` writes.

## Verification

Every bench is a plain ngspice deck in `bench/` and runs at the five corners of the sign-off
configuration (tt, ss_cold, ss_hot, ff_cold, ff_hot). Each starts from the DC point with `en`
low, except the powerup bench, which starts with every source at 0 V. The bias is a 20 uA source with 1 MOhm and 1 pF beside it, `en` and `ref_clk` come through
50 Ohm with 1 ns edges, the code lines and the logic's inputs pass through
sky130_fd_sc_hd__buf_2 cells, and `clk_out` drives four sky130_fd_sc_hd__dfxtp_1 clock pins
behind a pi of 10 fF, 90 Ohm and 10 fF.

| Bench | Circuit | Figures |
|---|---|---|
| top | whole circuit, logic in d_cosim, 0.55 us from `en` low through the first decision | `decision_margin_pct`, `f_window_mhz`, `bit4_kept`, `decision_taken`, `prescaler_rises` |
| startup | whole circuit, codes 0 and 31 each from standby, 130 ns after `en` | `t90_ns`, `swing_mv` |
| restart_code0, restart_code31 | whole circuit at code 0 or 31, `en` rising from standby, then falling for 2, 4, 8, 14, 30 and 100 ns in turn, each low 100 ns after the rise before it, in one transient | `t90_ns`, the latest start of the six re-enables, each from its own rise over the 100 ns after it |
| powerup | whole circuit, logic in d_cosim, vdd, the bias and `en` rising together over 50 ns, `rst_n` released 50 ns later, `ref_clk` from 150 ns, through the whole search and 100 ns after `done`, beside a copy of the DAC on its own supply settled from the DC point and fed the same code lines | `cal_error_pct`, the clock's distance from 500 MHz over 100 ns from 20 ns after `done`, and `tail_error_pct`, the largest departure of the tail current from the copy's, averaged over each reference period from the first counting window on, with `f_cal_mhz`, `cal_code` and `done_us` |
| tune | whole circuit, codes 0 and 31, the code nearest 500 MHz at vtune 0.9 V, then vtune 0.5 and 1.3 V there, prescaler stopped as after calibration | `above_pct`, `below_pct`, `duty_pct`, `duty_min_pct`, `duty_max_pct`, `f_code0_mhz`, `f_code31_mhz` |
| steps | DAC, V-to-I and core, loaded by the buffer, all 32 codes in one transient (30 ns a code), 12 mismatch samples at tt | `min_step_pct`, `max_step_pct`, `duty_pct` at the code nearest 500 MHz, `f_code0_mhz`, `f_code16_mhz`, `f_code31_mhz` |
| power | whole circuit, code nearest 500 MHz, vtune interpolated to 500 MHz, prescaler running | `power_mw` |
| replica | DAC, core with the replica loop probed at VBP, V-to-I, buffer; ac at codes 0 and 31 and vtune 0.5, 0.9 and 1.3 V | `pm_deg`, `ugf_min_mhz` |
| ends | whole circuit, codes 0 and 31 at vtune 0.9 V, in the crossings configuration | `f_code0_mhz`, `f_code31_mhz` |
| model | command `model/characterise.py`: DAC, V-to-I, core and buffer, a DC run and two transients at the corner and at the other temperature end, the fits, then the calibration logic on the model in Icarus | `cal_error_pct`, `done_us`, `model_error_pct`, `model_far_error_pct`, `cal_code`, `f_cal_mhz`, `fit_error_pct`, `dac_sum_error_pct` |
| logic | command `bench/logic.sh`: `bench/logic_tb.sv` around porvex_cal and the model in Icarus, no corners | `failures`, `done_us` |
| reset | command `bench/reset.sh`: `bench/reset_tb.sv` in Icarus, no corners | `unknown_outputs` |
| flow | command `flow/run.sh`: porvex_cal through the stock OpenROAD flow on sky130hd, no corners | `setup_slack_ns`, `hold_slack_ns`, `fast_setup_slack_ns`, `route_violations`, `area_um2`, `core_area_um2` |
| ripple | DAC, core, V-to-I and buffer running at code 16, ac of 1 V on vdd with the bias source's 1 pF in place | `tail_1mhz_pct_per_v`, `tail_10mhz_pct_per_v`, `tail_30mhz_pct_per_v`, the tail current's change per volt of supply |
| supply | the same blocks at code 16 from standby, a 20 mV step on vdd 110 ns after `en`, then `en` falling 35 ns later | `step_excursion_pct`, the largest departure of a single period after the step from the mean over the 20 ns before it, and `vbp_after_fall_mv` |
| spread_high, spread_low | the same blocks at code 31 (ss_cold) or code 0 (ff_hot), vtune 0.9 V, 12 mismatch samples | `f_mhz` |
| duty_loop | command `bench/duty_loop.py`: DAC, core and V-to-I with a copy of the buffer whose duty loop is broken at the filter inputs, eight tones injected in a transient at the code nearest 500 MHz | `pm_deg`, `ugf_mhz`, `f_clock_mhz` |
| jitter | DAC, core, V-to-I and buffer at code 16, a transient for the period and slopes, then three noise analyses with the cycle held at the ramp, the switching threshold and the buffer's crossing (tt in CI) | `jitter_ps` and its parts, `resistor_noise_ratio` |

The tune, power and ends benches apply several settings in one transient through pwl sources:
the first is timed 70 ns after `en`, when VBP has settled, and each later one 40 ns after its
change (16 ns where only one code or the fine tune moves), four periods in a 22 ns window each,
with the lowest and highest duty of a single period beside the mean.

The project's own rows hold the code range at 8% on each side of 500 MHz: f(0) at most 463 MHz
and f(31) at least 540 MHz at vtune 0.9 V. They stand in the configuration of the locked corners
(tune bench) and in `signoff/porvex_crossings.toml` (ends bench), whose corners are slow devices
with a high supply (ss, 1.98 V, -40 C, res and cap high), fast devices hot at a low supply (ff,
1.62 V, 85 C, res and cap low), and passives against devices (ss, 1.62 V, 85 C with res and cap
low; ff, 1.98 V, -40 C with res and cap high). A third own row, duty_mismatch, holds the duty of
the steps bench within 45 to 55% as mean plus and minus three sigma over the 12 samples. Three
more own rows hold the power run at 500 MHz within 0.5% (power_frequency), the fast corner's
setup slack of the logic at 1.2 ns or more so that a 210 MHz prescaler clock also holds
(flow_fast_setup), and, as a stretch row, the model fit's largest residual at 2% (model_fit).
Two more, restart_code0 and restart_code31, hold the specification's 50 ns start-up after each
re-enable from running at codes 0 and 31 (restart benches), because that row sets no least off
time for `en`.

The decision margin is (500 - f_w)/5 + 2.5 when the logic kept bit 4 and (f_w - 500)/5 + 2.5
when it cleared it, in percent, with f_w the clock frequency over the counting window. A wrong
decision fails unless f_w lies within one count of 500 MHz. The margin is -100% unless code3 is
low over the window and set after the decision, and the prescaler's rises in the window equal
f_w times 80 ns within one, so a dead prescaler or a search that never starts fails at every
corner. The start-up time t90 is the time after which every half-cycle peak of outp - outn stays
at 90% or more of the swing over the last 30 ns, and a core with fewer than six crossings of the
middle in those 30 ns has not started (t90 is then the whole run).

The measurements are ngspice control scripts beside the decks (`frequency.ngs`, `nearest.ngs`,
`tune_range.ngs`, `steps.ngs`, `decision.ngs`, `startup.ngs`, `restart.ngs`, `loop_gain.ngs`). Each has cases in
`tests/cases` that run it on a stand-in with a known answer, in both orders wherever it picks a
worst or a nearest. The frequency, decision and loop-gain scripts also run on a missing input,
which must fail. The frequency script reports a stopped or too slow clock as 0 MHz, the decision
script a dead prescaler, a prescaler dividing by two and a search that never starts as -100%, the
start-up script a core that stops after a few edges as not started, the restart script a stand-in
that stops at the first fall of `en` as not started (100 ns) and one that ramps for 60 ns after
every re-enable at 55 ns, and the loop-gain script a
loop with positive feedback or no gain as 0 deg, so the rows fail on them. The code search and
the tune range take their frequencies from the frequency script, and have no missing-input case
of their own. The replica loop gain is taken by Middlebrook's double injection at VBP,
T = (Tv Ti - 1)/(Tv + Ti + 2), so the loading on both sides of the break is kept.

| Planted fault | Caught by |
|---|---|
| `tests/faults/replica_ota_swapped.patch`: the replica OTA's inputs swapped in a copy of the core | replica_pm, which finds no loop margin, at every corner |
| `tests/faults/ct_half_open.patch`: the layout script draws no wires to one C_T half | lvs of porvex_core |
| `tests/faults/dac_msb_swapped.patch`: the DAC's MSB steering switches driven the wrong way round, in its schematic and layout script | cal_error at ss_cold (14.7%). At ss_hot the search stops 7.8% low, inside the limit, because C_T was recentred and the code nearest 500 MHz there is 18, so the fault is caught at one of the two slow corners |
| `tests/faults/nine_period_window.patch`: a counting window of nine reference periods in porvex_cal | logic_bench |
| `tests/faults/bias_filter_bypassed.patch`: the DAC's reference mirror takes its gate from the ibias pin, past the filter, in its schematic and layout script | supply_ripple_10mhz (243 to 271 %/V at the five corners, 255 at tt against 28.8). Because that row already misses at ss_cold, sign-off cannot count the fault as caught, and it stands in `signoff/pending` |

## Files

| Path | Contents |
|---|---|
| `spice/` | one subcircuit a block, and `porvex.spice`, which joins them with the logic's output cells |
| `rtl/` | `porvex_cal.sv`, and the d_cosim wrapper with one input and one output vector |
| `model/` | the real-number model, the blocks of its characterisation and the model bench's command |
| `flow/` | the OpenROAD flow script of porvex_cal, its configuration, constraints and report |
| `layout/` | the Magic scripts of the core and the DAC |
| `bench/` | benches and their measurement scripts, and `targets.toml`, the configuration of the make targets |
| `signoff/` | the sign-off configurations, their locked limits, the shared block list in `include/` and the open items |
| `tests/` | measurement-script cases, model and logic bench cases, and planted faults |
| `tools/` | the run-time table, the period split, the demo, layout, datasheet and soak plots |
| `doc/` | datasheet, design review table, design notes, the soak record and the plots |
