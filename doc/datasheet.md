# Porvex datasheet

Porvex is a 500 MHz CMOS clock source for the sub-LVDS output serializer of an image sensor, in
SKY130 1.8 V devices. A source-coupled multivibrator sets the frequency from its tail current,
timing capacitor and swing. A 5-bit current DAC sets the tail current, and the fine-tune voltage
from a loop filter sets the swing. At every rise of `en` a successive-approximation search
calibrates the code against a 25 MHz reference in 2.28 us, and the code is then held until the
next enable.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | single supply |
| ibias | input | 20 uA into the pin | bias reference |
| ref_clk | input | CMOS | 25 MHz reference |
| en | input | CMOS | enable, asynchronous; a rise starts a search; may be high from power-up, and the search then runs once `rst_n` is released; after a low of 2 to 100 ns while running, the core reaches 90% of its swing within 43 ns of the rise at every corner (restart benches) |
| rst_n | input | CMOS | logic reset, asynchronous, active low; sets the code to 10000 |
| vtune | input | 0.5 to 1.3 V | fine tune; a higher voltage gives a lower frequency |
| clk_out | output | CMOS | clock, held low while `en` is low |
| code[4:0] | output | CMOS | coarse code, held between searches |
| done | output | CMOS | search finished, low while `en` is low |

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 1.62 to 1.98 V |
| Junction temperature | -40 to 85 C |
| Bias current | 20 uA from a source with 1 MOhm and 1 pF beside it |
| Reference | 25 MHz, through 50 Ohm with 1 ns edges |
| Fine tune during calibration | 0.9 V, held by the loop filter |
| Clock load | four sky130_fd_sc_hd__dfxtp_1 clock pins behind 100 um of met2 |

## Characteristics

Every figure is from a clean clone's `.ci/run` (`make test`) on a3f5ae5: `signoff run
signoff/porvex.toml` at the five corners below, the code steps, the duty and the untrimmed spread
under 12 fixed-seed mismatch samples (at tt, or at ss_cold and ff_hot for the spread rows). Two
exceptions are marked: the duty-correction loop at tt comes from a `signoff sim` run on the next
revision at code 14, the tune bench's nearest code at tt (the CI run took code 13, 77.2 deg), and
the search from power-up at the corners other than tt from the powerup bench run by `signoff sim`
at the five corners on 7138aeb, whose circuit is the same. Rows
marked missed are the project's own rows of the third cut, listed in `signoff/pending`.
Transistor figures are simulated with the core and the DAC extracted from their layouts and the
V-to-I converter, buffer and prescaler as schematics; sign-off labels such a mixed run
"schematic". Model figures come from the real-number model fitted at each corner to those same
blocks.

| Corner | Devices | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.80 V | 27 C | typical |
| ss_cold | slow | 1.62 V | -40 C | high |
| ss_hot | slow | 1.62 V | 85 C | high |
| ff_cold | fast | 1.98 V | -40 C | low |
| ff_hot | fast | 1.98 V | 85 C | low |

| Parameter | Limit | Typical (tt) | Worst, with corner | Source | Bench |
|---|---|---|---|---|---|
| Calibrated frequency, distance from 500 MHz, vtune 0.9 V | at most 8% (stretch 5%) | 1.20% | 2.95%, ss_cold | model | model |
| Done after the first reference edge | at most 2.5 us | 2.28 us | 2.28 us, every corner | model | model |
| Model against transistors, same code and fine tune | at most 2% | 0.54% | 0.96%, ss_hot | model and extracted layout | model |
| Model against transistors at the other temperature end (own row) | at most 2% | 0.59% | 1.10%, ss_hot | model and extracted layout | model |
| Start-up to 90% of swing, codes 0 and 31 | at most 50 ns | 36.9 ns | 36.9 ns, tt | extracted layout | startup |
| Start-up after an `en` low of 2 to 100 ns while running, code 0 (own row) | at most 50 ns | 34.1 ns | 38.1 ns, ss_hot, 14 ns low | extracted layout | restart_code0 |
| Start-up after an `en` low of 2 to 100 ns while running, code 31 (own row) | at most 50 ns | 42.8 ns | 42.8 ns, tt, 8 ns low | extracted layout | restart_code31 |
| Start-up, drawn core alone extracted | at most 50 ns | 34.0 ns | 34.0 ns, tt | extracted layout | startup of `signoff/porvex_core.toml` |
| Start-up, drawn DAC alone extracted | at most 50 ns | 24.9 ns | 32.7 ns, ss_hot | extracted layout | startup of `signoff/porvex_dac.toml` |
| Fine tune above f at 0.9 V, code nearest 500 MHz | at least 12% | 28.4% | 23.2%, ss_cold | extracted layout | tune |
| Fine tune below f at 0.9 V, code nearest 500 MHz | at least 12% | 20.3% | 19.4%, ff_hot | extracted layout | tune |
| Duty cycle, code nearest 500 MHz | 45 to 55% | 50.0% | 50.5%, ss_hot | extracted layout | tune |
| Single-period duty, code nearest 500 MHz (own rows) | 45 to 55% | 49.91 to 50.09% | 49.83%, ff_hot, and 50.53%, ss_hot | extracted layout | tune |
| Duty cycle under mismatch, mean ± 3 sigma | 45 to 55% | 47.1 to 52.3% | tt only | extracted layout | steps, 12 samples |
| Duty-correction loop phase margin (own row) | at least 45 deg | 87.4 deg, code 14 (`signoff sim`, next revision) | 66.0 deg, ss_cold | extracted core and DAC | duty_loop |
| Smallest code step, untrimmed | at least 1% | 1.60% | tt only | extracted layout | steps, 12 samples |
| Largest code step, untrimmed | at most 4% | 3.58% | tt only | extracted layout | steps, 12 samples |
| Supply power at 500 MHz | at most 3 mW (stretch 1.5 mW) | 1.43 mW | tt only | extracted layout | power |
| Clamp replica loop phase margin | at least 45 deg | 59.2 deg | 58.4 deg, ff_cold | extracted layout | replica |
| First search decision, margin | at least 0% | 8.5% | 8.1%, ss_hot | extracted layout, logic in d_cosim | top |
| Search from power-up with `en` high, clock after `done`, distance from 500 MHz (own row) | at most 8% | 3.93%, code 12 | 3.93%, tt; codes 21, 17, 7 and 6 at ss_cold, ss_hot, ff_cold and ff_hot, 1.30 to 3.38% | extracted layout, logic in d_cosim | powerup (other corners on 7138aeb) |
| Tail current from power-up with `en` high, departure from a settled copy (own row) | at most 0.5% | 0.13% | 0.16%, ff_cold | extracted layout | powerup_tail |
| f at code 0, vtune 0.9 V (own row) | at most 463 MHz | 339.0 MHz | 412.5 MHz, ff_hot | extracted layout | tune |
| f at code 31, vtune 0.9 V (own row) | at least 540 MHz | 723.5 MHz | 597.1 MHz, ss_cold | extracted layout | tune |
| f at code 0, crossings (own row) | at most 463 MHz | | 386.8 MHz, ff, 1.62 V, 85 C | extracted layout | ends of `signoff/porvex_crossings.toml` |
| f at code 31, crossings (own row) | at least 540 MHz | | 645.9 MHz, ss, 1.98 V, -40 C | extracted layout | ends of `signoff/porvex_crossings.toml` |
| f at code 31, ss_cold, mean - 3 sigma (own row) | at least 500 MHz | | 396.3 MHz, missed | extracted layout | spread_high, 12 samples |
| f at code 0, ff_hot, mean + 3 sigma (own row) | at most 500 MHz | | 487.2 MHz | extracted layout | spread_low, 12 samples |
| Tail current against supply ripple, 10 MHz, code 16 (own row) | at most 50 %/V | 28.9 %/V | 54.9 %/V, ss_cold, missed | extracted layout | ripple |
| Tail current against supply ripple, 30 MHz, code 16 (own row) | at most 50 %/V | 43.8 %/V | 64.8 %/V, ss_cold, missed | extracted layout | ripple |
| Largest single-period departure after a 20 mV supply step, code 16 (own row) | at most 1% | 2.81% | 3.60%, ff_cold, missed | extracted layout | supply |
| VBP after `en` falls from running (own row) | at least -50 mV | +0.11 mV | +0.06 mV, ff_cold | extracted layout | supply |
| Period jitter, rms, code 16, estimate from noise analyses (stretch own row at tt) | 2 ps | 19.3 ps | 24.2 ps, ff_hot (other corners run once outside CI on fb34bde) | extracted core and DAC, estimate | jitter |
| Logic bench failures | 0 | 0 | | RTL, Icarus | logic |
| Unknown outputs after reset | 0 | 0 | | RTL, Icarus | reset |
| Setup slack at 170 MHz, 5% derate | at least 0 | | 0.60 ns, slow corner | routed logic, OpenROAD | flow |
| Setup slack at the fast corner (own row) | at least 1.2 ns | | 4.14 ns | routed logic, OpenROAD | flow |
| Hold slack, 5% derate | at least 0 | | 0.15 ns, fast corner | routed logic, OpenROAD | flow |
| Detailed-route violations | 0 | | 0 | routed logic, OpenROAD | flow |

The code nearest 500 MHz at vtune 0.9 V is 14 at tt, 22 at ss_cold, 18 at ss_hot, 8 at ff_cold
and 6 at ff_hot (tune bench). The search on the model ends on code 13 at tt, 21 at ss_cold, 17 at ss_hot, 8 at ff_cold and 6 at ff_hot (model bench),
because a trial keeps its bit only while the count stays under 40, so it settles on a code below
500 MHz.

Untrimmed, the frequency under mismatch at tt has a sigma of 7.6% at code 0, 9.0% at code 16 and
9.4% at code 31 (steps bench, 12 samples). At ss_cold, f(31) has a mean of 597.9 MHz and a sigma of
11.2%, so the code range covers 1.5 sigma there, and one of the 12 samples runs at 462.9 MHz at
code 31, so no code reaches 500 MHz on it at vtune 0.9 V. At ff_hot f(0) has a mean of 411.4 MHz
and a sigma of 6.1%, 3.5 sigma below 500 MHz (spread benches, 12 samples). The fine tune covers at least
19% each way at every corner, so the loop keeps its range after calibration.

The supply rejection is set by a 160 kHz filter on the DAC's mirror gate. The tail current moves
28.9 %/V of supply ripple at 10 MHz and 43.8 %/V at 30 MHz at tt, and 54.9 and 64.8 %/V at
ss_cold, where MREF's drain and the PMOS bias line follow vdd (ripple bench). A 20 mV supply step
110 ns after `en`, while the filter's bypass still holds it shorted, moves single periods by up to
2.81% at tt and 3.60% at ff_cold (supply bench).

## Calibration over temperature

`make soak TABLES_FROM=build/modelB`, run on the model tables of a `signoff sim` run of the model
bench at the five corners on a3f5ae5, whose model figures are the CI run's, calibrates the model 1,000 times at each of the tt, ss_cold and ff_hot tables while the
temperature ramps between -40 and 85 C, about 80 runs a ramp, with a fixed seed for the enable
times. Each table carries its process fitted at its own corner and at the other end of the
temperature range, and the model blends the two periods, so the codes it picks away from a
table's own temperature follow the transistors there.

| Table | Runs | Failed | Mean error | Largest error | Done, latest | Codes | Codes below -30 C | Codes above 75 C |
|---|---|---|---|---|---|---|---|---|
| tt | 1000 | 0 | 2.50% | 4.94% | 2.28 us | 11 to 14 | 13 to 14 | 11 to 12 |
| ss_cold | 1000 | 0 | 2.28% | 4.56% | 2.28 us | 17 to 22 | 20 to 22 | 17 to 18 |
| ff_hot | 1000 | 0 | 2.61% | 5.17% | 2.28 us | 5 to 8 | 7 to 8 | 5 to 6 |

No run failed the 8% and 2.5 us limits. The ss_cold table above 75 C picks codes 17 and 18, where
the model bench calibrates the ss_hot transistors to 17, and the ff_hot table below -30 C picks 7
and 8, where ff_cold calibrates to 8. The record of every run is in `doc/soak/`, with the summary
that `tools/soak_report.py` writes.

![Soak histogram](soak/histogram.png)

## Area

| Block | Area | Source |
|---|---|---|
| porvex_core | 6978 um2 | drawn layout, `signoff run signoff/porvex_core.toml` |
| porvex_dac | 10440 um2, of which about 4500 um2 is the strip right of the array that holds the gate filter and its bypass | drawn layout, `signoff run signoff/porvex_dac.toml` |
| porvex_cal | 1599 um2 of cells in a 3799 um2 core at 35% utilisation | OpenROAD flow on sky130hd, flow bench |

The V-to-I converter, buffer and prescaler are not drawn yet.

## Curves

The curves are made by `tools/datasheet_plots.py` from the sign-off run of the clean-clone CI run
of fb34bde (`build/signoff/porvex`) and from `make demo` on the same revision.

![Frequency against code](datasheet/frequency_code.png)

![Fine tune](datasheet/fine_tune.png)

![Start-up](datasheet/startup.png)

The lines are the model at each corner's table and the points the transistors of the tune
bench. The start-up waveform is the whole circuit at tt in the demo run, core and DAC extracted.

![Core layout](porvex_core_layout.png)

![DAC layout](porvex_dac_layout.png)
