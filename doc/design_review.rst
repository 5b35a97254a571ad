Design review
=============

The plan was reviewed before design work by reading and hand calculation, without
simulation. The table keeps each fault that was shown, how the plan was fixed, and the
test or run that now covers it. A second review of the fixed plan added item 8. A review of
the first cut's netlists, benches and notes, with more cases run on the schematic, added
items 9 to 14. A review of the built second cut, which read its netlists, benches, model and
notes and ran more cases through ``signoff sim``, added items 15 to 19.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Fine tune added the V-to-I current to the tail. Its span scales as 1/R while the
       lock current grows with R and C, so at ss_hot (code near 28) the span was 12.2%
       before switching time and under 12% after it.
     - high
     - The V-to-I converter sinks I_f from the swing resistor, so dV = R_sw (I_swing + I_f).
       The range is then a fixed share of the frequency at every code, set by R_sw/R_deg.
     - tune_above and tune_below, tune bench at every corner
   * - 2
     - Switching time and the V-to-I share of the tail were left out, so code 31 at ss_hot
       reached only 473 to 497 MHz and no code gave 500 MHz.
     - high
     - The tail is the DAC alone, the period includes 2 t_sw, and C_T is recentred from
       the measured t_sw so that both ends of the code range keep equal margin.
     - f at codes 0 and 31 printed by the tune bench at every corner, and cal_error on the
       model at every corner
   * - 3
     - A planted DAC MSB of 8 units is not caught: the search still reaches 23 units and
       only ss_hot falls short, inside the 8% limit.
     - high
     - The planted fault drives the MSB steering switches the wrong way round, which
       stops the slow corners at 15 units, 16 to 22% low.
     - dac_msb_swapped fault entry, caught by cal_error at ss_cold (14.7%). Since C_T was
       recentred the code nearest 500 MHz at ss_hot is 18, so there the faulty search stops
       7.8% low, inside the limit, and only ss_cold catches it
   * - 4
     - With VBP idling at vdd, swapped replica OTA inputs drive the loads to the clamp and
       the core still starts, so a start-up row does not catch the fault.
     - high
     - VBP is pulled to vss while en is low, and the fault is aimed at tune_above, which
       collapses because the fine tune runs through that loop.
     - replica_ota_swapped fault entry
   * - 5
     - A 20 ns en low between reference edges, or a toggle with ref_clk stopped, is missed
       by a two-flop synchroniser, so no search starts, and done stays high after en falls.
     - medium
     - en low clears done and the start flag asynchronously, and the flag is released
       through two ref_clk flops. The held code is not cleared.
     - logic bench cases: a 20 ns en low between reference edges, and en toggled with
       ref_clk stopped
   * - 6
     - A full-size replica sink carried I rather than I/8 of 2I, costing 0.27 mW and
       about 1.5 mW in total with switching time.
     - medium
     - The replica is a fraction of a core load carrying the same fraction of 2I. The plan's
       eighth became a quarter in the built core, to halve its mismatch against the core
       loads, for about 0.06 mW.
     - power and power_stretch
   * - 7
     - With the frequency recentred, f(16) at ff_cold reaches 715 to 840 MHz, so the
       counter sees up to 210 MHz and can pass 63 in a window.
     - medium
     - The counter is 7 bits and saturates. The flow must show 1.2 ns of setup slack at
       the fast corner at 170 MHz, so that 210 MHz also holds.
     - logic bench cases with a 210 MHz and a 2.5 GHz prescaler clock, flow_setup and the
       own row flow_fast_setup (4.1 ns at the fast corner)
   * - 8
     - The replica phase margin was planned at codes 0 and 31 only. The triode load's gain
       from VBP to its drop rises about 2.5 times from vtune 0.9 V to 1.3 V, which can take
       a 60 degree loop below 45 degrees.
     - medium
     - The replica bench runs both codes at vtune 0.5, 0.9 and 1.3 V and reports the
       lowest margin and the lowest unity-gain frequency.
     - replica_pm at every corner
   * - 9
     - Duty at the flop clock pins, code 14, tt, 12 mismatch samples: 41.2 to 60.6%
       (sigma 5.8 points), while the core's own output stayed at 49.6 to 50.3%. The
       buffer's short pull-down mirrors set each output's edge.
     - high
     - A split of the 12 samples by device group put 5.1 of the 6.2 points of sigma on the
       NMOS pull-down mirrors. The buffer now has one output path and a duty-cycle
       correction loop that averages clk and its complement and steers the pair's load
       current, so the mirrors' error is taken out.
     - duty_mismatch (steps bench, 12 samples, mean and 3 sigma within 45 to 55%) and duty
       at every corner
   * - 10
     - f(31) was 506 MHz with ff devices, 1.98 V, -40 C and res and cap high, and f(0) 431
       MHz at ss, 1.62 V, 85 C, res and cap low. The ramp is about 2 (dV - dVgs), and dV
       was R_sw times a current from the bias pin, so the res corner reached the frequency
       about 2.7 times.
     - high
     - The swing current is V_ref / R_ref, with V_ref an LVT diode near its zero
       temperature coefficient, so dV is a resistor ratio times V_ref. The pair is three
       times wider, so dVgs is smaller. C_T is recentred.
     - code_range_low and code_range_high in the locked corners' configuration and in
       the crossings configuration
   * - 11
     - The top bench could not fail at ss_hot or ss_cold, where keeping bit 4 is right, so
       a dead prescaler or a search that never starts passed.
     - high
     - The decision measure also needs code3 low over the window and set after the
       decision, and the prescaler's rises in the window equal to f_w times 80 ns within
       one. Otherwise the margin is -100%.
     - cases decision_dead_prescaler, decision_half_prescaler and decision_never_started
   * - 12
     - The start-up figure was the first crossing of 90% of the settled swing, which the
       clamped start reaches in its first half period, so a core that stops after a few
       edges passed. Only code 16 was run.
     - high
     - t90 is the time after which every half-cycle peak of outp - outn stays at 90% of
       the settled swing or more, and the bench runs codes 0 and 31 from standby.
     - cases startup_dropout and startup_stops, startup at every corner
   * - 13
     - Stale comments (R_sw, the fine-tune gain, the bias mirror ratio, the prescaler's
       top frequency, the C_T size), and a second copy of the kit header and corners in
       the deck runner of the make targets.
     - low
     - Comments corrected, the bias mirror set to 1.6 as specified, and the make targets
       run through signoff sim.
     - read, and make demo
   * - 14
     - The prescaler counter reloaded only on a div_clk edge after the window opened, so a
       trial whose div_clk did not run kept the last trial's count (51 at ff_cold, code 16)
       and the search cleared every later bit.
     - medium
     - The count is cleared for each trial from the reference side while the window is
       closed, by count_clear, an asynchronous clear released as the window opens.
     - logic bench case with div_clk stopped for one trial, which must count 0
   * - 15
     - The bias pin's 1 pF to vdd carried supply ripple into the DAC's input mirror, which had
       no filter. At tt, code 16, the tail current moved 257 %/V of supply at 10 MHz and
       325 %/V at 30 MHz, and a 20 mV supply step moved the clock from 533 to 553 MHz for about
       20 ns, about 0.4 cycles of phase that no loop on a 25 MHz reference removes.
     - high
     - MREF takes its gate through a 160 kHz low-pass (560 kOhm and 1.8 pF), shorted in standby
       and for tens to hundreds of ns after en rises by a switch whose gate ramps down slowly, so
       start-up and calibration are unchanged. The ripple rows are met at tt, ss_hot, ff_cold
       and ff_hot but missed at ss_cold (55 and 65 %/V), where other paths remain, and the step
       row is missed at every corner (1.2 to 2.2%). Both stand on the pending list with their
       attempts.
     - ripple bench (ac from vdd to the tail current at 1, 10 and 30 MHz) and supply bench
       (20 mV step while running) at every corner, and the planted fault
       bias_filter_bypassed
   * - 16
     - The model carried supply and temperature only through slopes of I and dV taken over
       10 K and 50 mV, so away from a table's own temperature its drift was about a third of the
       circuit's, and the soak exercised that (the ss_cold table at 85 C picked code 21 where
       the ss_hot transistors need about 17).
     - medium
     - Each corner's table carries its process fitted at the other end of the temperature
       range, and the model blends the two periods. Supply ends carry I and dV.
     - model_temperature row on the model bench at every corner, and make soak on the new
       tables
   * - 17
     - The buffer's duty-correction loop had no stability figure, and the duty row averaged
       eight periods, so a duty alternating period by period would have passed.
     - medium
     - The loop's margin is shown by tone injection at the filter inputs in a transient (65 deg
       or more at every corner, so the loop was not changed), and the tune bench prints the
       lowest and highest single-period duty.
     - duty_loop_pm row on the duty_loop bench, duty_period_low and duty_period_high rows on
       the tune bench, at every corner, and the cases duty_alternating and
       frequency_alternating_duty
   * - 18
     - The untrimmed frequency sigma was 7.3 to 8.8% at tt and 10.2% at ss_cold, code 31, so
       mean minus three sigma there fell far below 500 MHz.
     - high
     - A split of the samples by device group put most of it on the two replica load units
       (7.5% of 9.1% at ss_cold, code 31). Eight replica units cut the sigma there to 7.1%, but
       stopped the extracted core at ff_hot, code 31, vtune 0.5 V, so the replica stays at two
       units. Mean plus three sigma of f(0) at ff_hot meets its row, and mean minus three sigma
       of f(31) at ss_cold misses, so that row stands on the pending list with its attempts.
     - spread_high (ss_cold) and spread_low (ff_hot) benches under the 12 samples, and the
       sigma at tt from the steps bench
   * - 19
     - The compensation capacitor returned to en_buf drove VBP to -0.18 V when en fell after
       running (tt, code 16), so the load gates saw vdd plus 0.18 V and the drains on vbp_ota
       conducted to the substrate.
     - medium
     - When en falls, en_buf is joined to vbp_ota while XOFFVBP takes both to vss, so the
       capacitance cannot drive VBP below vss (row 21).
     - enable_fall row on the supply bench at every corner, and the case enable_fall_below
   * - 20
     - With ``en`` high from power-up the filter bypass never closed, so the search ended on
       code 31, 44% fast.
     - high
     - A bias-timed hold and ramp closes the bypass at power-on and every ``en`` rise.
     - powerup bench, every corner
   * - 21
     - After 4 to 30 ns ``en`` lows, restarts took up to 61.9 ns (ss_hot): en_buf had not
       fallen, so VBP's kick was small.
     - high
     - en_buf now pulls down onto vbp_ota, never below vss.
     - restart benches, every corner
