# Design notes

Each entry is a failure met while building the design, with its cause and the fix. Figures
come from scratch block benches on the schematic unless a bench of the project is named. The
third cut's entries come first, then the second cut's.

## Repairs of the third cut

- **With `en` high from power-up the filter bypass never closed.** XMBYP's gate was an RC from enb,
  and with `en` tied high enb never rose, so MREF's gate charged from 0 V through R_filter alone.
  With vdd, the bias and `en` rising together over 50 ns, the tail current stayed 73 to 82% low
  from the first counting window (powerup_tail bench before the change, tt, ss_cold and ff_hot,
  extracted DAC), and the start-up boost kept cycling the bias line against the starved mirror.
  The search then kept every bit and ended on code 31, which runs 44% fast once the filter settles.
  XMBYP's gate is now a node whose MIM returns to vdd, so it starts at vdd at power-on, and a PMOS
  resets it to vdd while `en` is low. Once `en` is high a second node, timed by a 0.2 pF MIM and a
  0.28 uA copy of the pin current, holds the switch fully on, and a 1.7 uA copy then ramps its gate
  down through a PMOS that slows the ramp near its own threshold. Nothing moves before the bias
  flows, so the hold counts from whichever of vdd, the bias and `en` came last.
- **A bias-timed ramp alone left the slow corners unsettled.** The first repair ramped the gate down
  from the moment the bias flowed, with the minimum switch. At ss_cold the LVT switch with its
  source near 0.72 V has 26 kOhm even at full gate drive, and it stopped conducting before the
  filter had charged, so the tail current was 45% low at 300 ns and 6% low at 3 us (DAC alone
  against a settled copy, schematic, scratch bench). A hold at vdd before the ramp brought ss_cold to
  2.3% low at 300 ns. A switch of W=0.84 (9 kOhm at ss_cold) brought every corner within 0.5% from
  200 ns, and its release moves the tail current by 0.15% at most, although its overlap couples
  twice the charge of the minimum switch into the filter.
- **The sensed tail current rings from step to step.** In a transient of the DAC with a 1 ns step,
  i(vtail) alternated by 0.8% from one time point to the next. The powerup_tail bench therefore
  compares averages over each reference period.
- **A settled start exposed the model's reach at a low swing.** At ss_hot the previous DAC had run
  1.3 to 1.6% low over the first 600 ns of a start from standby (DAC, core, V-to-I and buffer at
  code 16 against the DC point's 36.79 uA, scratch transient, extracted), because its bypass let
  go before the filter had recovered at the weak switch. The model's fit transients had absorbed
  that. With the hold, the same start is within 0.01% from 200 ns, and code 8 at 0.7 V read 2.29%
  fast at ss_hot, so model_agreement failed (CI run of ff5e78c). Fitted on codes 0 and 31 alone, the
  period equation's terms in 1/I and 1/sqrt(I) are split by two currents. Fit sets were compared on
  scratch settings that are neither fit points nor checks (codes 4, 12, 16, 20 and 24 at 0.5 to
  1.1 V, every corner, extracted): with codes 4 at 0.6 V and 16 at 0.7 V added the four that remain
  held out stay within 1.08%, against 1.92% for the old set. Code 16 at 1.3 V alone left code 8 at
  0.7 V at 2.37% (model bench, ss_hot), and a fifth term in the equation (dV, 1/dV, 1/I and others)
  did no better on the same settings. The checks then read 0.45 to 1.97%, the worst at ss_cold at
  the calibrated code (model bench at every corner, extracted), so that row has little margin left.
- **The whole circuit through a search is a long run.** 2.57 us of the whole circuit with a settled
  DAC copy beside it ran past the sign-off's 30 minute time-out at every corner. The copy added
  about 46% to a run and an 80 ps step saved about 19% (300 ns runs at tt, schematic), but at
  80 ps the search at tt ended on code 13 at 491.7 MHz where 40 ps ends on code 12 at 480.9 MHz,
  so the step stays at 40 ps. Without the copy a run still takes about 40 CPU minutes (tt,
  extracted, with six other runs on the machine), so sign-off holds the powerup bench at tt, `make
  powerup` runs every corner, and the tail current is judged at every corner on the DAC alone in
  the powerup_tail bench, as the fault was first shown.
- **A re-enable after a short `en` low started late.** en_buf fell through a weak W=0.42 L=8
  device, so that the compensation MIM returned to it could not drive VBP below vss when `en`
  fell (design review row 19). After an `en` low of 4 to 30 ns en_buf had not yet fallen, so the
  next rise kicked VBP too little and the core waited for the OTA to slew VBP. The restart benches
  (core and DAC extracted, before the change) gave t90 56.6 ns at ss_hot, code 0, after a 14 ns
  low and 61.9 ns at ss_hot, code 31, after an 8 ns low, against 33.5 and 28.0 ns after a 100 ns
  low. The startup bench starts every case from the DC point with `en` low, so it never saw this.
  XENBUFN now has its source on vbp_ota, not vss, and is W=1 L=0.15 as XOFFVBP: when `en` falls it
  joins the MIM's plates, which then cannot push VBP down, while XOFFVBP takes both to vss. The
  first attempt met the rows: the worst re-enable is 42.8 ns (tt, code 31, 8 ns low) and code 0
  reaches 38.1 ns (ss_hot, 14 ns low), restart benches at every corner, extracted. VBP after `en`
  falls went from -5 mV to just above vss (supply bench). The start still depends on the low by
  up to 9 ns (tt, code 31: 34.0 ns after 100 ns, 42.8 ns after 8 ns). In a scratch probe of that
  case (tt, code 31, schematic) the DAC's reference line was back to only 1.29 V of 1.8 V at the
  rise after an 8 ns low, came down more slowly (0.78 V 15 ns after the rise, against 0.52 V from
  standby), and VBP was still at 1.38 V 30 ns after the rise, against 0.82 V from standby, so the
  OTA's tail current comes up later. en_delay was also back to only 0.67 V. Neither was changed,
  because the rows hold with 7 ns to spare.
  Lows of 1 and 3 us, outside the restart benches, start as from standby: 30.3 to 34.3 ns at code 0
  (ss_cold, ss_hot) and code 31 (tt, ff_hot), against 30.3 to 36.9 ns for the first start of the
  same runs (scratch `signoff sim` of the restart decks with those lows, extracted).
- **The model's check at the calibrated code read an unsettled clock.** With the enable buffer's
  pull-down moved, model_agreement read 2.036% at ss_cold (limit 2%; clean-clone CI run of 7138aeb, stopped once its main configuration had failed): model
  495.39 MHz, transistors 505.68 MHz at code 22, vtune 0.9 V. That check was the first and only
  setting of its transient, read 70 ns after `en`. Read five times in one transient, the same
  setting gave 504.9 MHz and then 499.0 to 499.6 MHz, and code 0 at 0.5 V, the fit's first point,
  340.2 and then 336.7 to 337.0 MHz (scratch transients of the model bench's own deck at ss_cold,
  extracted). Something at ss_cold is still settling 70 ns after `en`, and the model had been
  judged against it. The model bench now opens each transient with its first setting once more and
  drops that reading. First attempt: model_agreement 0.26 to 0.96% (worst ss_hot),
  model_temperature 0.20 to 1.10%, fit residual at most 0.99% (model bench at every corner,
  extracted). The calibrated codes moved to 13 at tt and 21 at ss_cold. The other benches that use
  the frequency script read their first setting 70 ns after `en` as well (tune, power, ends), and
  were not changed.

## Third cut

- **The bias pin carried supply ripple into every DAC unit.** The bias source's 1 pF to vdd drives
  the ibias node, whose only load is MIN's 1/gm, so the tail current moved 257 %/V of supply at
  10 MHz and 325 %/V at 30 MHz (the ac part of the supply bench before the change, tt, code 16,
  extracted DAC and core), and a 20 mV supply step moved the clock by 4.5% for about 20 ns. MREF now takes its
  gate through R_filter (about 560 kOhm) and a 1.8 pF MIM to vss, a 160 kHz pole. No DC current
  flows in R_filter.
- **A plain gate filter held MREF's start-up kick for microseconds.** MREF's gate charge changes when
  XMRS releases its drain at en rise, about 5 fC. Behind a 1 pF filter that was 4.5 mV on the
  gate, and the clock at code 16 started 11% fast and was still 2% fast 250 ns after en (scratch
  transient, tt, extracted). XMBYP, a minimum LVT switch, was made to short R_filter while enb was
  high and for tens to hundreds of ns after en rose, its gate ramping down through a second 560 kOhm
  and a 0.8 pF MIM (replaced since, see the power-up entry below). A first switch of W=4 coupled 1.9 mV into the filter through its overlap while its gate kept
  ramping, which the minimum switch cuts to about 0.2 mV. The clock at code 16 now stays within
  about 0.3% from 70 ns to 400 ns after en at tt (schematic) and settles by 85 ns at ss_cold and
  ff_hot.
- **Other paths keep the ripple rows short at ss_cold.** With the filter, the extracted DAC and core
  give 29 and 44 %/V at tt, but 55 and 65 %/V at ss_cold. There the PMOS reference line vbp sits at
  0.21 V, so MREF's drain follows vdd at 0.9 V/V, and at 10 MHz vbp lags vdd behind its wiring
  capacitance. A diagnostic capacitor from vbp to vdd (scratch ac runs at ss_cold, extracted) gave
  44.6 and 52.5 %/V with 1 pF and 30.8 and 47.2 %/V with 3 pF, but 3 pF on the bias line would
  take about 65 ns of the 65 uA start-up boost to pull down, against a start-up limit of 50 ns, so
  it was not adopted. The 10 and 30 MHz rows stay on the pending list at ss_cold.
- **The frequency moves about 0.8% for a 20 mV step at tt even after the filter.** The tail current
  still moves about 26 %/V at 1 MHz at tt and 55 %/V at ss_cold (MREF's drain, the DAC units' output
  conductance and the bias source's 1 MOhm), so a supply step leaves a lasting shift near the 1%
  row before any transient. The step row is on the pending list.
- **en_buf drove VBP below vss when en fell.** XCOMPSUPPLY returns to en_buf, and its fast fall
  took VBP to -211 mV (supply bench, tt, schematic) before XOFFVBP could hold it. XENBUFN is now
  W=0.42 L=8, so en_buf falls over some tens of ns while XOFFVBP holds VBP, and VBP stays above
  -6 mV at every corner (supply bench, extracted). The rise, which kicks VBP at start, is unchanged.
- **The untrimmed spread came from the two replica load units.** A split of 6 mismatch samples at
  ss_cold, code 31 (schematic, scratch configurations in which every other device group took a
  huge `mult`) gave a frequency sigma of 7.5% from the replica loads alone, against 1.9% from the
  16 core load units, 4.0% from the OTA, 2.7% from the tail sinks and pair, 1.6% from the swing
  reference, 1.0% from the DAC and 0.9% from the clamps, 9.1% together. The OTA turns any replica
  error into a VBP shift, and the core loads follow VBP with a gain near 2, so the replica's own
  threshold error reaches the swing almost whole. Over 12 samples at ss_cold (schematic) four
  replica units gave 8.5% (one sample's clock stopped when the OTA was widened as well), and
  eight units with the OTA widened gave 3.7%.
- **Eight replica units were not kept.** With eight units (the replica carrying a whole side's
  2I) the spread_high bench at ss_cold gave a mean of 569 MHz and a sigma of 7.1% (12 samples,
  extracted), so mean minus three sigma was 448 MHz against the 500 MHz row, and widening the
  OTA's mirrors and pair as well gave 6.7% and 458 MHz. But on the extracted core the clock stopped
  at ff_hot, code 31, vtune 0.5 V (outp and outn both settled at 1.868 V, model bench and a scratch
  transient), where the schematic still swung 0.2 V, so the model could not be fitted there. The
  core as kept, with two units, swings only 45 mV at that point (scratch transient, extracted),
  so the fastest corner is already near the edge. The replica is back at two units, and the
  spread_high row stands on the pending list at 415 MHz (mean 588.9 MHz, sigma 9.8%, 12 samples,
  extracted, CI run of fb34bde). Closing it needs the replica error cut without slowing the core at
  its fastest point, then C_T recentred.
- **A wide OTA slowed start-up.** With the OTA mirrors and pair twice as wide, the OTA slewed VBP
  from its kick so slowly that t90 at ss_cold, code 31, grew from 34 to 51 ns (startup bench,
  extracted, eight replica units), and 48 ns with a 45 uA OTA tail. The OTA was kept as it was.
- **The first bypass switch kept pulling the filter after it opened.** Its gate line ran beside the
  gate_filter track for about 30 um, and as the gate kept ramping down the filter fell 1.4 mV below
  the ibias node, so the clock at tt sagged from 522.5 to 515 MHz between 100 and 650 ns after en
  (scratch transient, extracted). The switch now sits beside R_filter, so the two tracks never run
  together, and the same run moved 0.13% over that time.
- **Period jitter, an estimate.** ngspice has no periodic noise analysis and its devices make no
  noise in a transient, so the jitter bench estimates the rms period jitter from noise analyses
  taken with the cycle held at chosen points. A 95 ns transient at code 16 gives the period T, the
  slope S_r of srcn just before outp rises through outn, and the slope S_c of the buffer's comp node
  through mid-supply. With en held high, three noise analyses (100 points a decade, 1 MHz to
  10 GHz) then hold the cycle through noiseless 1 Ohm holds at internal nodes.
  - Ramp: srcn is held 0.2 V below vdd (its pair device off) and srcp at its own level. With S_i
    the noise current of the srcn sink and I = 4 itail,
    sigma_ramp^2 = integral of S_i [sin(pi f T) / (pi f)]^2 df / I^2.
  - Threshold: srcp is freed. With S_v the noise of v(outp) - v(srcp),
    sigma_th^2 = integral of S_v 16 cos^4(pi f T / 2) df / S_r^2. A half period ends at threshold
    error n_k and starts from n_(k-1), so a period carries n_k + 2 n_(k+1) + n_(k+2).
  - Buffer: outp and outn are held at their crossing level, and
    sigma_buf^2 = 2 integral of S_comp df / S_c^2, for the two rises of clk.

  jitter_ps is the root sum of squares. Noise below 1 MHz counts as wander. A lone res_high_po fed
  1 uA checks that the kit's resistors make noise: its density over 4kTR must be at least 0.5
  (it reads 1.0). The off-side pair device's own noise during regeneration is left out. At tt the
  estimate is 19.1 ps (ramp 2.8, threshold 18.8, buffer 2.2 ps), far over the 2 ps target, and the
  threshold term is not split by band or device yet. Run once at the other corners, it gives
  17.8 ps (ss_cold), 23.9 ps (ss_hot), 13.7 ps (ff_cold) and 24.2 ps (ff_hot), the threshold term
  13.4 to 24.0 ps of it, and the resistor check reads 0.78 at -40 C and 1.19 at 85 C against 4kTR
  at 300 K, as the temperature moves kT.
- **The duty loop's margin is 65 deg or more.** The hand estimate of 30 deg at ff_hot assumed two
  equal poles behind a gain of 15. Measured by tone injection at the filter inputs in a transient,
  the loop gain is 1.5 to 2.6 at 12.5 MHz and crosses one at 19 to 31 MHz with 65 to 97 deg
  (duty_loop bench, every corner, extracted core and DAC of the second cut), so the buffer needed no
  change. The buffer's comment that gave a gain near 15 is corrected.
- **The duty loop's first margins read 0 deg.** The positive-feedback test looked at the real part
  of the loop gain at the lowest tone, where its phase is already -77 deg. The margin now takes the
  phase at the crossing within (-360, 0] deg.
- **Weak tones gave scattered loop gains at ff_cold.** With 2 mV tones the duty moved by about 3 ps
  of edge, close to the transient's own timing noise. With 40 mV tones the duty still moves by only
  about 1%, and the gains fall smoothly with frequency.
- **The jitter bench's noise runs first saw a disabled circuit.** Replacing the enable pwl after the
  transient did not reach the later operating points, so every noise analysis ran with en low.
  `alter ven dc` holds en high for them. A save list also limits the noise analyses, so the deck
  runs `delete all` after its transient measurements.
- **A code jump settles slowly.** Code 31 timed 16 ns after a jump from code 0 read 1.1% high, and
  within 0.03% after 54 ns (tt). Steps of one code and vtune changes came within 0.25% in 16 ns. The
  frequency script waits 40 ns by default, and only the code search's bracket runs and the
  fine-tune ends wait 16 ns.
- **The mean duty fell outside its single periods.** It was taken from edges searched from the
  window start and sat 0.1 point below the lowest single period (ff_hot). It is now taken from the
  same edges as the single periods.
- **Layouts rebuilt under a comparison.** Short and long tune runs taken across a layout rebuild
  differed by 13% in f(0) at ff_hot. On one frozen copy of the layout the difference was 0.11%, so
  step and window comparisons are made on a frozen netlist.
- **The run-time table counted queued runs.** Sign-off writes a deck before a core is free for it,
  so a run's time from its deck included its wait (30.6 against 17.7 real minutes on a four-corner
  run). `tools/bench_times.py` now starts a run at its log.
- **Most of the model's drift over temperature was in the period terms.** At ss, the -40 C terms
  with the 85 C tail current and swing read 7 to 10.5% slow against transistors at 85 C. Each table
  now carries its process fitted at the other temperature end, and the model blends the periods of
  the two fits linearly in temperature.
- **The fitted terms trade off, so periods are blended, not terms.** With codes 0 and 31 only,
  k_pair and q_regen both scale with 1/sqrt(I) at a held swing, and fits at -40 and 85 C split them
  differently (k_pair 0.019 at ss, -40 C against 0.051 at 85 C). Blending the evaluated periods
  keeps every temperature between its two ends.
- **A clamp on the ramp read 17% slow.** At ss, 85 C, code 31, vtune 0.5 V the fit put
  k_pair sqrt(I) above dV, and the clamp at zero gave 645 MHz against 780 MHz, while the unclamped
  fit's residual was 0.9%. The model now uses the fitted equation as it stands and stops only on a
  period that is not positive.
- **Code 0 at 1.3 V fell below what the frequency script can time.** With the filtered DAC, ss at
  -40 C ran at 212 MHz there, under the 227 MHz that the script's window needs. The fit uses code 0
  at 1.0 V instead (248 MHz).
- **Linear blending leaves up to 1.4% mid-range.** At ss, 22.5 C, vtune 0.9 V, blending the -40 C and
  85 C fits landed within 0.32% at codes 0, 8 and 16, 0.78% at code 24 and 1.41% at code 31. The
  frequency rises faster near -40 C than near 85 C.
- **Supply ends carry I and dV only.** At ss, -40 C, 1.98 V, keeping the own point's period terms
  read 3.9 to 4.5% slow at vtune 0.9 V and up to 7.7% at 0.5 V. A fitted supply end would cost about
  0.6 of a tt run more, which the CPU budget cannot take.
- **End fits on four points were ill-conditioned.** Codes 0 and 31 at 0.5 and 1.3 V fit exactly but
  missed other settings by up to 1.65% (ss, 85 C). The ends keep five points.
- **CI's CPU time is over its budget.** X, the previous revision's startup bench at tt on one core
  (user plus sys), was 35.3 s when timed at the start of this work (3e1dfd7, idle machine). The same
  run took 226 s at the end of the session on a checkout of 3e1dfd7 with nothing else running, and
  226 to 260 s under load, so the machine's speed fell about 6.4 times. A clean clone's `.ci/run` on
  fb34bde took 287.0 CPU minutes and 53 min 23 s on 8 cores at the lower speed: 76 X against
  X = 226 s, and 488 X against the 35.3 s first timed, where the target is 50 X. The largest parts
  are the steps bench (70 minutes over its 12 samples), the model bench (37 minutes, and as much
  again in its planted fault), the top bench (43 minutes) and the tune bench (21 minutes). The
  shortenings that were made (four periods a window, a 40 ps step, 5 ns to en, a shorter top run,
  20 ac points a decade) saved about 16 X, each checked once against the long run: top margin
  7.57 to 7.49%, tune above 28.26 to 28.20% and f(0) at ff_hot within 0.11%, start-up t90 37.335 to
  37.330 ns, power 1.4282 mW at 501.9 MHz to 1.4245 mW at 499.8 MHz, replica margin 59.41 to 59.35
  deg, ends f(31) 643.74 to 643.96 MHz. A shorter settling per code in the steps bench moved the
  smallest step by 0.16 points at 14 ns and was not taken, and the drawn blocks' start-up keeps both
  codes because the worse one changes with corner. The added benches cost about 31 CPU minutes
  (spread 15, supply and ripple 6, duty loop 6, jitter 1, and the model's temperature ends).

## Model and calibration logic

- **The first model fit missed the fine-tune range.** The period T = c (dV - k sqrt(I)) / I + t_sw
  was fitted exactly through codes 0 and 31 at vtune 0.9 V and code 0 at 1.3 V. At ss_cold the
  fit then gave a negative switching time, and the model ran 3.0% fast at code 8, vtune 0.6 V
  (model bench, extracted core and DAC). A sweep of codes 0, 8, 16 and 31 at vtune 0.5 to 1.3 V
  at tt, ss_cold and ff_hot, run once outside CI, showed the charge a period growing faster than
  linearly with dV, so a fit inside the range extrapolates badly to 0.5 V (3.8% at code 31).
- **A least-squares fit over both ends of the ranges still left 3.7% at ss_hot.** Codes 0 and 31
  at vtune 0.5, 0.9 and 1.3 V brought the checks within 1.5% at every corner (a sign-off run of
  porvex.toml before the change below), but code 31 at 0.5 V, ss_hot, ran 3.9% slower than the
  model. There the swing is smallest against the pair's overdrive, and we take the loss to be the
  pair's slower regeneration. A term
  q_regen / (dV sqrt(I)) takes that up, and on the same sweep the fit then stays within 0.65%
  (tt), 0.74% (ss_cold) and 1.2% (ff_hot) at all 20 settings, with dV from the DC run.
- **A trial with no prescaler edges kept the last count.** The counter reloaded only on a
  div_clk edge after the window opened, so a trial whose div_clk did not run read the previous
  trial's count, and at ff_cold with code 16 (51 counts) the search cleared every later bit. The
  count now has an asynchronous clear, count_clear, from a reference-side flop that is high from
  each decision until the next window opens. Its release comes while window_sync is still low,
  so the count holds 0 through it.

- **The DAC MSB fault is caught at ss_cold only.** The plan had the faulty search stop 16 to
  22% low at both slow corners. With C_T recentred for the code range, the code nearest 500 MHz
  at ss_hot is 18, so the search that can reach only the first 15 units ends 7.8% low there,
  inside the 8% limit, while ss_cold (nearest code 22) ends 14.7% low (fault run of the model
  bench). The design is not changed for the fault.

- **The model bench's fault reruns made CI too long.** A planted fault reruns its bench with the
  cores shared among the three faults of the whole circuit's configuration, so the DAC MSB fault
  ran the five model runs two at a time, for over 10 minutes, and the first CI run with the model
  was still in its faults after 40 minutes, when it was stopped. Running the other configurations beside it on more runs than cores made single
  runs up to twice as slow. The model's transients now use a 40 ps step (60% of the time, the fit
  points within 0.26% of a 20 ps run at tt), its buffer drives capacitors in place of the flops
  (30% less time, frequencies within 0.01%), and the other configurations start when the whole
  circuit's spec check ends, to fill the cores that its faults leave idle. CI then took 28 min
  39 s and 188.6 CPU minutes, close to both bounds.

## Core, second cut

- **dV carried the res corner.** The first cut's swing current came from the bias pin, so
  dV = R_sw I_swing moved with res_high_po (+14%, -15%). With the timing ramp near
  2 (dV - dVgs), the frequency at code 16 spread 1.94 to 1 over the five locked corners and six
  crossings (scratch bench: DAC, V-to-I, core and buffer, codes 0, 16 and 31 in one transient,
  vtune 0.9 V). A scratch copy with R_sw as an ideal resistor spread only 1.28 to 1, so we made
  the swing current V_ref / R_ref. V_ref is an LVT diode (W=2, L=2) at the 10 uA of iswing, which
  sits near its zero temperature coefficient: a DC sweep gave 0.71 to 0.77 V from -40 to 85 C
  over tt, ss and ff. A matched LVT follower copies it onto a res_high_po. dV is now 0.358 to
  0.381 V over the same eleven corners, and the iswing mirror, one of the three mismatch causes
  of the first cut, is gone from the swing.
- **The follower's gate needs headroom at 1.62 V.** The gate sits one LVT Vgs above V_ref, up
  to about 1.39 V at ss_cold. The DAC's long swing units need about 0.35 V, so they cannot
  feed the stack directly. A short PMOS mirror (W=4, L=0.5) in the core feeds it instead.
- **The pair's overdrive took part of the swing.** A pair three times wider (36 um) leaves more
  of dV in the ramp. With the new swing reference, f(31)/f(0) at tt fell from 2.21 to 2.15,
  and the spread of f(16) over the eleven corners fell from 1.57 to 1 (24 um) to 1.54 to 1
  (36 um). The replica's pair unit is a quarter of the pair, as its current.
- **Layout capacitance slowed the core by about 14%.** The drawn core adds about 71 fF to
  each drain and 55 fF to each source (signoff's extraction), so f(31) at ss_cold fell from
  603 to 520 MHz with C_T at 2 x 8.5 um x 8.5 um (scratch bench, core and DAC extracted). With
  31 base units (below) C_T is now two halves of 8 um x 8 um, which gives
  f(0) at most 411.7 MHz (ff_hot) and f(31) at least 610.2 MHz (ss_cold) over the five corners
  and six crossings, core extracted and DAC schematic.
- **The drawn core missed start-up at ss_cold and ss_hot.** With the core extracted, t90 was
  59.3 ns at ss_cold and 51.5 ns at ss_hot, code 31 (startup bench of the core's configuration).
  The OTA slewed VBP from its kick (about 0.72 vdd) to 0.47 V at about 20 V/us and undershot, so
  one or two half-cycle peaks fell to 83% of the settled swing. Twice the OTA tail (30 uA)
  brought ss_cold to 18.4 ns and ss_hot to 20.5 ns. It also made tt, code 0 undershoot
  (36 ns), because the new swing reference settled late: its follower and diode (W=8, L=1)
  put about 140 fF on a gate line fed by 10 uA. At W=2, L=0.5 they settle within a few ns,
  and the core's configuration passed at every corner, worst 38.8 ns at ff_hot, code 31.
- **A smaller kick did not help.** Kicks of 0.53 and 0.62 vdd left VBP below its settled value
  at ff_hot, code 31 (1.18 V), where the core then started from its balance point and took
  57 ns. A start-state hold lengthened to 20 ns did not change the slow cases either.
- **The largest code step stayed near 3.6%.** On the extracted core and DAC at tt, nominal
  devices, the steps bench gave 1.80 to 3.58% with 29 base units. The step from code 0 is one
  unit in the base count, made larger by the frequency rising faster than the tail current
  (f(31)/f(0) of 2.2 against 60/29). Mismatch added up to 0.4 points in the first cut, so the
  DAC now has 31 base units.

- **The untrimmed spread under mismatch is still 7 to 9%.** Over the 12 samples of the steps
  bench at tt (core and DAC extracted), f(0), f(16) and f(31) have a sigma of 7.3, 8.6 and 8.8%
  (mean 338, 528 and 716 MHz). The code-range margins do not cover three sigma at the worst
  corners. At ss_cold f(31) is 597 MHz, 19% above 500 MHz against 26% for three sigma, so
  about 2% of dies at that corner (a lognormal estimate from the 12 samples, not a larger run)
  would not reach 500 MHz at code 31 with vtune at 0.9 V. At ff_hot f(0) is 412 MHz, 2.7 sigma
  below 500 MHz, about 0.4%. Such a die still locks, because the fine tune reaches 19% or more
  either way, but its calibrated frequency at vtune 0.9 V misses by more than one step. We have
  not split this spread by device group yet. The first cut's split put it on the replica against
  the loads and on the swing mirror, and the swing mirror is gone.

- **The crossed corners.** Each block's shortest bench ran once outside CI, with the core and
  DAC extracted, at four crossings: ss at 1.98 V, -40 C, res and cap high; ff at 1.62 V, 85 C,
  res and cap low; ss at 1.62 V, 85 C, res and cap low; ff at 1.98 V, -40 C, res and cap high.
  On the first cut the code range failed there (f(31) 506 MHz, ff, -40 C, res and cap high),
  which the crossings configuration now holds as rows. On this revision every figure held:
  decision margin 4.6% or more (lowest with ff devices and slow passives, where f(16) is
  489 MHz), start-up at most 45.3 ns (ss with fast passives), fine tune at least +26.9% and
  -19.7%, duty 49.7 to 50.5%, replica margin at least 56.1 deg, f(0) at most 386.4 MHz and
  f(31) at least 645.9 MHz (startup, top, tune and replica benches in a scratch configuration
  with those corners).

## Buffer, second cut

- **The duty under mismatch came from the pull-down mirrors.** A split copy of the buffer in
  which one device group at a time kept its mismatch (the others took a huge `mult`, which the
  kit's models use only in the mismatch term, so every draw stays in order) gave, over the 12
  samples at tt, code 14: sigma 5.1 points from the NMOS mirrors (W 1 and 1.75, L 0.15, about
  20 mV of threshold sigma), 1.0 to 1.4 from the loads, the PMOS mirrors and the inverters,
  and 6.2 with all of them. Mending the mirrors alone would have left about 2.2 points.
- **A chopped comparator lost edges above 600 MHz.** Swapping the inputs at every crossing
  cancels the offsets, but the comparator took 330 to 470 ps to reset, and its flip-flop's
  edges differed by 36 ps (54% duty nominal). We dropped it for a duty-cycle correction loop.
- **The correction loop on the two-path front end drew 0.34 to 0.38 mW.** The buffer now has one
  output path (pulled up from one load diode, pulled down through an NMOS mirror from the
  other), and the loop takes out its uneven edges. The mirrors are L 0.25, because W 2 and
  3.5 at L 0.25 lost edges at ff_hot, 1 GHz.
- **The filter wound up before the core started.** While clk sat still after en, the averaging
  filter ran to one side and took until 70 to 90 ns after en to recover. Two small latches now
  hold the sense off until clk has risen and fallen once.
- **The filter's common mode drifted.** With its capacitors to ground it settled with about
  20 ns, so the steering current moved during the measurement. The capacitors now sit between
  the two sides, so the differential ripple sees 5 ns a section and the common mode settles in
  a few ns.
- **PMOS steering had no headroom.** A standard PMOS pair at L 0.5 needed about 1.15 V of gate
  drive and gave a loop gain of 1.7. The steering pair is LVT NMOS (W 6, L 0.5) into the
  load diodes.
- **A slow complement shifted every corner by one point.** The sense gate's PMOS stack at W 1
  rose late, and its rise and fall must match (1 point of duty per 40 ps at 500 MHz). It is
  W 2.

## Benches, second cut

- **The replica fault voided its runs instead of failing them.** With the OTA inputs swapped
  the loop gain never falls through one, the unity-gain measure failed and sign-off voided the
  run, which does not count as a catch. The loop-gain script now reports 0 deg and 0 MHz for a
  loop with positive feedback at DC or no unity-gain crossing, and the fault is aimed at
  replica_pm (about 10 s a corner) instead of tune_above (about 6 min a corner).
- **A schematic fault no longer reached the drawn core.** Once the whole-circuit configuration
  simulated the extracted core, a patch to the core's schematic alone changed nothing that was
  simulated, and the first full run also found that the patch no longer applied after the OTA
  grew. The fault now swaps the OTA inputs in the schematic and the layout script alike and
  rebuilds the layout, so LVS still matches and replica_pm fails (0 deg at ss_cold, replica
  bench on the extracted core).
- **Each start-up wasted 70 ns on VBP.** The tune and power benches restarted the whole circuit
  from the DC point for every code and fine-tune setting. The frequency script now applies a
  sequence of settings in one transient through pwl sources, the first timed 70 ns after en
  and each later one 30 ns after its change, so the tune bench runs three transients instead
  of seven or eight.
- **The CI run was too long for a machine with 2 cores.** The first cut's sign-off took 211 CPU
  minutes and 35 minutes on 8 cores. With the sequences above, the steps bench shortened, the
  replica fault on the replica bench and the prescaler stopped in the tune bench, a clean
  clone's `.ci/run` on this revision took 23 min 38 s and 130 CPU minutes on 8 cores, with the
  two drawn blocks' and the crossings' configurations included.
- **The steps bench spent most of each code settling.** Each code now holds 30 ns and four
  periods are timed from 16 ns after the change, against 42 ns, six periods and 22 ns before.
  At tt with nominal devices the steps moved by 0.01 (smallest) and 0.03 points (largest) and
  f(0) and f(31) by under 0.2 MHz, and the run fell from 3.5 to 2.7 minutes.

## Core

- **The timing ramp is much smaller than 2 dV.** Each half period the off-side source ramps by
  about 2 (dV - dVgs), where dVgs (0.22 to 0.28 V) is how far the pair's Vgs at 2I sits above the
  point where switching starts. A fit of the period against two C_T values gave an effective
  swing of 0.14 to 0.16 V against dV of 0.36 to 0.44 V, so the plan's T = 4 C_T dV / I + 2 t_sw
  gave a negative t_sw. At the planned dV (0.23 to 0.37 V) the core did not oscillate at ff_cold,
  code 0, vtune 0.5 V. We raised R_sw from 23 to 30 kOhm and took C_T from the measured effective
  swing instead.
- **dV is above the planned 0.42 V bound at ss_hot.** With R_sw at 30 kOhm, dV reaches 0.51 V at
  ss_hot, vtune 1.3 V. The reasons for the bound still hold with margin: the pair's threshold
  with body effect is about 0.80 V there, and the clamp carries 0.3% of the load current at dV.
- **The loop gain of the replica varied 9 to 1.** The triode PMOS alone gave a gain from VBP to
  its drop of 0.9 to 7.9 over codes, fine tune and corners, and no OTA compensation gave both
  45 degrees and 30 MHz. A res_high_po beside each load unit linearises the load, and the gain
  now stays between 0.87 and 2.5.
- **A start from VBP at vss was late.** With VBP near vss the loads are fully on and the swing is
  too small to switch the pair, so at ff_hot the core sat at its balance point for 13 to 36 ns.
  Most of the compensation capacitor now returns to a buffered copy of en, which kicks VBP to
  about 0.68 vdd when en rises, and the OTA brings it down. The first few cycles at ss_cold swing
  about 1 V.
- **A source held low would draw current through the loads** while VBP is at vss. The start
  state holds the other source (srcp) at vdd instead, released through an RC delay about 5 ns
  after en rises.
- **The fastest corner at code 0 is ff_hot, not ff_cold.** The first cut's C_T (two halves of 9.1 um x 9.1 um) is centred on f(31)
  at ss_hot and f(0) at ff_hot, which miss 500 MHz by +13.5% and -13.4%.
- **The swing moved under mismatch.** Six mismatch samples at tt, code 14, ran at 414 to
  484 MHz against 505 MHz, because the core's swing exceeded the replica's drop by 5 to 23%. The
  replica was one minimum-length load unit against eight per side. Switching off one device
  type's threshold mismatch at a time over 12 seeds showed three causes: the short swing-reference
  mirror (about 10%), the replica load against the core loads (about 6%) and the replica sink
  against the tail sinks (about 3.5%). The mirror is now long-channel, the replica is two load
  units on two sinks (a quarter of 2I instead of an eighth), and the sinks are L=1. Over 12 seeds
  at tt, code 14, the mean shift fell from -8.6% to +1.6% and the sigma from 9.1% to 5.5%, which
  is still more than the 4% we wanted. Each further step cost switching time, start-up or power
  more than it gained, because the replica error only falls with the square root of its area.
- **Stacked loads starved the slow corners.** Two W=2.4 L=0.15 devices in series, tried for
  matching, gave 12 to 30% less current than the single device at VBP of 0.3 to 0.5 V. Each load
  unit is now one W=3.6 L=0.15 device, and VBP sits at 0.46 to 0.49 V at ss_cold, code 31.
- **A heavy iswing line held the OTA tail off** for about 15 ns after the DAC started. The
  swing mirror and OTA tail devices are now W=1 L=2 (from W=2 L=4), and VBP starts falling 11 ns
  sooner.
- **VBP settles slowly after the start-up kick.** The OTA slews VBP down from about 0.75 vdd at
  about 26 V/us, so the frequency settles to 1% some 55 to 60 ns after en on the slow corners.
  The first tune runs timed the clock from 60 ns and read a clamped swing of about 1.05 V at
  ss_cold, code 31 (462 MHz against 599 MHz settled), with the tail sinks in triode and the buffer
  dropping cycles. With the present core the slowest case (ss_cold, code 31) is within 0.01% of
  its settled frequency 60 ns after en, and the tune and power benches time the clock from 70 ns.

## DAC

- **A wide PMOS gave 40% less current per um.** A single W=12.5 L=5 device for iswing gave
  5.9 uA instead of 9.5 uA (narrow-width effect of pfet_01v8 at the unit's W=0.5). iswing is now
  twelve and a half units.
- **Holding the bias line at vss in standby made itail overshoot** six to eight times and take
  75 to 120 ns to settle, while holding it at vdd left it slewing for 30 ns before any unit
  conducted. The line is held at vdd, and a start-up pull-down that switches itself off brings it
  in after en rises.
- **A large input mirror kicked the ibias node** by 38 mV at en rise, recovering with a 10 ns
  time constant. Mirrors of L=1 cut en-to-1% settling from about 60 to 30 ns.
- **The bias line was slow** (about 20 ns) with W=1 L=5 units. Units of W=0.5 L=4 and 40
  reference units (32 uA) bring it to about 3 ns a unit, for 22 uW more.
- **Minimum-length steering switches leaked** 250 nA into itail at ff_hot with the line at vss.
  They are now L=0.3.
- **The mismatch seed in a scratch deck was ignored** when the deck repeated `.option seed`,
  so every sample drew the same values. Samples were rerun with `setseed` ahead of a sourced
  circuit, and the draws then differed.

## Buffer

- **Standard PMOS diode loads put the input pair in triode.** The pfet_01v8 diode drops 0.82 V
  at tt and 1.06 V at ss_cold, leaving the pair 20 to 70 mV. LVT diodes drop 0.62 and 0.79 V.
- **Idle current decayed slowly after en fell,** because the floating diode nodes crept toward
  cut-off (0.48 uA 40 to 60 ns later). The diodes are now clamped while disabled (34 nA).
- **Duty reached 53.2% at ss_hot, 840 MHz,** when the internal nodes no longer reached vdd in a
  half period and a weak latch let each side follow its own skewed input. The latch is now as
  strong as the first inverters.
- **Duty moves with the pull-down mirror ratio** at 840 MHz and ss (52.6% at 2:1, 48.0% at
  1.5:1). The ratio is 1.75:1, and it is the first thing to recheck under mismatch.

## Benches

- **The code started at 00000, not 10000.** The first whole-circuit run held rst_n low from the
  DC point, and the verilated logic acts only on the falling edge of its asynchronous reset, so
  the reset never took effect and the core started on code 0 until the search set 10000. The top
  bench now starts with rst_n high and pulses it low before en rises.

- **meas skips a crossing whose time step straddles td.** Duty cycles paired the wrong edges
  when the window started 1 ps before a rise. The window now starts a quarter period early.
- **`>` in a control-language `let` is a redirection,** so a comparison wrote a file and
  left the vector undefined. Comparisons use `gt` and `lt`.
- **A 5 ps time step made a 200 ns start-up run take 10 minutes.** The maximum step sets the
  number of points here, not truncation error. At 20 ps the frequency is 0.08% above a 10 ps run
  and at 50 ps 0.6% above, so every transient uses 20 ps, and KLU saves a further 30%.
