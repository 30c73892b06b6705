Design review
=============

The plan of the channel was reviewed before any circuit was drawn, by readers who
worked concrete cases through it by hand and with small behavioural models. A second
reading of the plan and the specification added three cases (S1 to S3). Each finding
is kept here with the fix that the design carries and the run that covers it. Where
nothing covers a case yet, the table says so and why.

The "Covered by" column names rows of signoff/channel.toml (locked rows and our own)
and the benches behind them. A row that is still open is listed in signoff/pending.

Serious
-------

.. list-table::
   :header-rows: 1
   :widths: 6 34 26 34

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - R1
     - A Krummenacher tail of 15 nA with a 9:1 mirror discharged a hole pulse at
       13.5 nA, so small signals decayed in 2.5 us at 100 fF. That gave 3 to 4% INL,
       a short full-scale peak and a high-gain peaking time 25% short, and 186 e of
       noise.
     - A PMOS pair with a sub-nA tail sources into the input and a held NMOS mirror of
       gain about 100 sinks the leakage, so the discharge is about I_K.
     - ``inl``, ``function_typical``, ``tp_hg``, ``tp_lg``, ``enc``, and the own rows
       ``csa_decay`` (leakage bench, CSA decay after 4 fC at 0 and 10 nA).
   * - R2
     - The CSA rise time and its finite gain into Rin add about 80 ns at high gain and
       20 ns at low gain, so one code could not serve both gains.
     - The trim picks a code for each gain from that gain's table, and the CSA load
       capacitor is switched with hg.
     - ``tp_hg`` and ``tp_lg`` with 10 mismatch samples at every corner (trim bench).
   * - R3
     - With an exact charge no shaper gain kept both gains inside 0.68 to 0.92 V over
       the MIM corners.
     - The function rows inject through the on-chip Cinj, whose ratio to Cf holds
       over corners. The absolute charge gain is a datasheet figure.
     - ``function_typical`` and ``function`` (pulse bench).
   * - R4
     - A 100 ns rise at 4 pF and high gain put the crossover at 42 MHz at 0.5 pF and
       low gain, next to the folding pole, for 40 to 57 degrees.
     - The load capacitor switched with hg keeps the crossover under 10 MHz at 0.5 pF.
     - ``csa_pm`` at 0.5, 2, 4 and 20 pF, both gains, every corner (csa_loop bench).
   * - R5
     - The shaper is AC-coupled, so the output baseline stays put while leakage rails
       the CSA, and the baseline row could pass on a dead channel.
     - The leakage bench prints shift_mv only while the CSA output is in its band and
       a full-scale pulse keeps its peak within 10%. A planted fault with a feedback
       capacity under 10 nA must fail.
     - ``baseline``, own rows ``csa_dc`` and ``peak_ratio``, and the fault
       ``weak_feedback``.
   * - R6
     - After the supply ramp the input sits near 0 V with the CSA railed, and pA-level
       currents take tens of milliseconds to recover it. An AC-coupled output can look
       settled while the CSA is still railed.
     - A start-up clamp from the CSA output to its input. Settling is judged on the CSA
       output band and the output baseline together.
     - ``startup`` at 4 and 20 pF, every corner (powerup bench).
   * - R7
     - The noise budget did not close as written (feedback 186 e, a gm out of reach at
       85 C, 48 to 80 e from the shaper resistors).
     - R1's network brings the feedback term to about 70 e, and the budget is restated
       at about 170 e.
     - ``enc`` and ``enc_20p`` at every corner (trim bench, .noise at the picked code).
   * - R8
     - Above the shaper's corner the CSA drives Rin, so gm x Rin of 690 to 825 left the
       charge gain 6% short with a slow pole-zero that moved tp by 3%.
     - Rin about 660 kOhm with Cin about 1.5 pF. The remaining loss is in the trim
       table.
     - ``tp_hg`` (trim bench), and the charge gain of an exact pulse in the datasheet.
   * - R9
     - The pair and the held mirror close a slow loop around the CSA that rings when
       C_K is small.
     - C_K and the diode's inversion level sized for a damping of at least 0.5 at both
       gains.
     - ``startup`` and the leakage bench (settled levels and decay at 0 and 10 nA).
   * - S1
     - A full-scale hit charges C_K through the diode for the whole recovery. The held
       sink then overshoots what the vrefk branch can add, and the CSA output could
       rail high for milliseconds, so a second hit would be lost.
     - A third pair device, gated by vrefk, is mirrored out of the hold node, so C_K
       integrates the difference of two pair currents and is driven both ways at
       comparable currents.
     - Own row ``repeat``: a second full-scale exact pulse 1 ms after the first, both
       gains, 0 and 10 nA, every corner (repeat bench).
   * - S2
     - Switching from low to high gain cuts the tail fivefold, so the held sink is too
       large and the CSA output rails high until C_K leaks away through the diode
       (about 20 ms at tt in the first cut).
     - While the CSA output sits 0.13 V above the input, a flag drains the hold node
       with about 25 nA and adds about 0.6 nA to the tail. The extra tail is needed
       because the mirror's gate-drain charge couples every step of the hold node into
       the input. The production trim measures high gain first.
     - Own row ``toggle``: a 20 fC pulse 1 ms after hg switches, both directions, every
       corner (toggle bench).
   * - S3
     - Cinj moves with the MIM corner, so at the fast corners the injection reaches
       only about 35 and 180 fC and the top 15% of the range is never simulated.
     - The linearity bench drives exact 1 ns detector-current pulses of 4 to 40 fC and
       4 to 208 fC at every corner. The function rows keep the injection.
     - ``inl`` at both gains, every corner (linearity bench).

Minor
-----

.. list-table::
   :header-rows: 1
   :widths: 6 34 26 34

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - m1
     - The strobe's falling edge injects the opposite charge and rails the CSA high
       for about Q/I_K.
     - Every bench holds strobe high through its record.
     - The pulse, leakage and trim benches. The largest test-pulse rate is not yet
       stated, because the datasheet comes with the model.
   * - m2
     - With poly tc1 from 30 C and the MIM edge term the RC spans 0.737 to 1.321, so
       the first step left code 15 short at ss_hot.
     - A 5.8% step with tau0 about 0.75 us.
     - ``tp_hg`` and ``tp_lg`` at ff_cold and ss_hot.
   * - m3
     - Closing the 400 fF switch while powered steps the CSA output by the open
       plate's drift.
     - The open plate is parked on the input, which the CSA output follows within
       tens of mV.
     - Own row ``toggle`` (the hg=0 case closes the switch 1 ms before its pulse).
   * - m4
     - A charge of Cinj x vinj is exact only at tt.
     - Every bench says which charge it uses, and ENC divides by an exact-pulse peak.
     - The trim bench (ENC from an exact 1 ns pulse) and the linearity bench.
   * - m5
     - Long power-up transients cost CPU at a 1 ns step.
     - The powerup bench allows a 20 us step after the ramp.
     - ``startup`` run time in the sign-off log.

As-built leakage feedback
-------------------------

A later reading of the as-built leakage feedback, the benches and the waveforms of a
five-corner sign-off run found the cases below (N1 to N7). No new simulation was part
of that reading.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - N1
     - serious
     - At low gain with 10 nA the slow loop overshot after a full-scale hit, the
       out-high flag fired, and the hold bleed drained the hold node with no gain
       switch. The output showed a false hit of +61 to +66 mV 300 to 450 us later.
     - The bleed, the tail boost and a weak fast hold drive act only inside a window
       of about 0.8 ms that an hg rising edge opens. Nothing drains the hold node on an
       excursion of the CSA output alone.
     - Own row ``quiet`` (repeat bench, spur_mv, both gains, 0 and 10 nA, every
       corner). Its last miss, a dip 20 us after the peak at ff_hot, high gain, 10 nA, was
       closed by N10's repair.
   * - N2
     - serious
     - After power-up the held sink stayed empty for 100 to 250 ms with the CSA output
       0.2 V under its working level, and settle_ms could not see it.
     - A power-on window of 50 to 75 ms runs the fast hold drive, which fills the hold
       node at a few nA. settle_ms now counts until the CSA output is within 10 mV and
       out within 5 mV of the flat end of a 200 ms record.
     - ``startup`` at 4 and 20 pF and own row ``startup_leak`` at 0.1 and 10 nA, every
       corner (powerup bench).
   * - N3
     - serious
     - The 4 fC decay at 10 nA overshot 30 to 41% at every corner, because the
       mirror's transconductance grows a hundredfold with its current.
     - The mirror returns through a source line that degenerates it at 10 nA (30 MOhm
       with the held diode on it at first, 15 MOhm since N8 made the hold node a pure
       integrator). C_K is 36 units returned to vss.
     - Own row ``overshoot`` (leakage bench, csa_overshoot_pct at 0 and 10 nA, both
       gains, every corner).
   * - N4
     - minor
     - The input sits one input-device Vsg under vdd while Cd returns to ground, so a
       supply step of dV puts Cd x dV on Cf (4 fC per mV at 4 pF, 20 fC per mV at
       20 pF).
     - No circuit change. The datasheet gives the equivalent charge of a supply step
       and of supply noise at 4 and 20 pF.
     - The Supply section of doc/datasheet.md, from ``make supply-step``
       (benches/supply_step.sp and benches/supply_ac.sp): 4.4 fC per mV at 4 pF and
       20.6 fC per mV at 20 pF, and the supply noise that doubles the ENC. After a
       10 mV step, five times full scale at 20 pF, out's late rise of hit polarity is
       at most 4.5 mV (run of 2026-12-24 on the circuit of commit 655bc48, which did not land; its work is in 9ae7a61).
   * - N5
     - minor
     - At 10 nA the held mirror adds shot noise equal to the detector's, about 340 e at
       a 1 us CR-RC.
     - No circuit change. The enc row runs at zero leakage. The datasheet gives ENC at
       0 and 10 nA from ``.noise`` and adds the detector's shot noise analytically.
     - The Noise section of doc/datasheet.md, from ``make enc-sweep``: ENC at 0 and
       10 nA at every corner, with the detector's shot noise added. With the held
       mirror rebuilt as one lvt device on a 15 MOhm source line, the feedback adds 246
       to 307 e at 10 nA, below the 315 to 331 e of 2qI through the channel, and the
       datasheet traces it path by path (run of 2026-12-24 on the circuit of commit
       655bc48, which did not land; its work is in 9ae7a61).
   * - N6
     - minor
     - The trim range had little room at its slow end: ss_hot picked code 0 at 4 pF,
       and slow passives with fast transistors could leave code 0 too slow.
     - Crossing runs with passives against transistors, including the trim bench.
     - doc/crossings.md (``make crossings``), the ``tp_hg`` and ``tp_lg`` rows, and
       the trim's range over Cd and corners in doc/datasheet.md (``make enc-sweep``).
   * - N7
     - minor
     - The CSA could not be drawn as written. The kit's Magic generator draws
       cap_mim_m3_1 only up to 30 x 30 um, and the CSA held 50 x 50 um MIMs and
       res_high_po filters up to 4 mm long.
     - The bias replicas, filters and level shifters moved to csa_bias, a leaf that
       stays a schematic. Every MIM of the drawn core is a repeated unit of at most
       30 x 30 um in the schematic too.
     - ``drc``, ``lvs``, ``pex`` and the ``csa_gain`` row of signoff/csa.toml. The
       channel's rows run on the extracted core since N8.

Drawn core, overload and noise
------------------------------

A third reading took the drawn core, the model and the noise, and ran copies of the project
at tt and the worst corners. Its serious cases all came from the discharge path's DC balance
resting on pA currents, and the plan's changed leakage-feedback section was read again by
hand (P1 to P5). N11 and N12 (the model against Cd, the noise slope) are not taken up yet.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - N8
     - serious
     - With the extracted core the channel's operating point at high gain landed with the
       hold node near 0 V and the CSA output at 1.77 V (full-scale peak 0.060 V) at every
       corner. From that start the schematic needed 14 to 18 ms with 10 nA, and more than
       30 ms with none.
     - A discharge path with one operating point: the hold node is a pure integrator, the
       source branch is folded to a PMOS mirror from vdd, every timer node rests at 0 V, and
       a CSA output still out of range after a freeze re-opens the power-on window. On the
       extracted core the channel runs with gmin at 1e-14 S, because the default across the
       held mirror's 100 drain junctions sank 130 pA from the input (doc/failures.md).
     - Every row of signoff/channel.toml on the extracted core, and own row ``escape``
       (hold node at 0 V and CSA output at vdd by ``.ic``, both gains, 0 and 10 nA, every
       corner, at most 100 ms).
   * - N9
     - serious
     - 100 times full scale at high gain lifted the input to 1.98 V, pair_in conducted
       backwards and pumped the hold node, and the CSA output sat near its top rail from
       2 to 25 ms (back after 45 ms). Ten times full scale took 16 ms.
     - While the CSA output is out of range the hold node is frozen behind a transmission
       gate and the pair's side is parked at vss, so no current reaches it either way.
     - Own row ``overload`` (ten times full scale of both signs, both gains, 0 and 10 nA,
       every corner, at most 10 ms, with a full-scale check pulse afterwards), and the
       recovery from 1 to 100 times full scale in doc/datasheet.md (``make overload-sweep``).
   * - N10
     - serious
     - The quiet row missed at ff_hot, high gain, 10 nA (15.7 mV), a dip 20 us after the
       peak while ktail fell below the input and pair_in discharged it.
     - N8's repair: nothing on the input can conduct backwards.
     - Own row ``quiet`` (repeat bench).
   * - N13
     - minor
     - The held mirror made three times 2qI at 10 nA (556 e at 4 pF, high gain, tt).
     - The mirror is one device of 10/2 on a 15 MOhm line with no capacitor, so the
       network adds 278 e at 10 nA against 323 e of 2qI (L4).
     - The Noise section of doc/datasheet.md (``make enc-sweep``, schematic).
   * - N14
     - minor
     - The documents called the schematic "transistors with estimated wire loads", but the
       csa schematic had lost its wire loads when it was drawn and its Cf was 90 fF.
     - The channel's rows run on the extracted core, and the README and the datasheet say
       what each netlist holds (Cf at the drawn 87 fF and no wiring on the schematic).
     - The Source column of the results tables.
   * - P1
     - plan
     - A freeze keyed to the output level alone is a second operating point: at DC a frozen
       hold node floats.
     - Each freeze ends when a timer set on a rising edge of either range flag runs out,
       about 15 ms later, and the timer rests run out, so nothing is frozen at DC. The
       power-on and hg windows override the freeze.
     - ``escape``, ``startup`` and ``startup_leak``.
   * - P2
     - plan
     - The pair alone refills the hold node at about 3 mV/ms, too slow for the escape row.
     - A CSA output still out of range when the freeze ends re-opens the power-on window, in
       which the refill, the hold drain and the keeper act (L2).
     - ``escape`` at 0 and 10 nA.
   * - P3
     - plan
     - No tail level keeps the pair out of reverse conduction once the input is free to
       move in an overload.
     - The rule is kept on the hold node (frozen while out of range), and the source branch
       is folded from vdd, so it turns off rather than reversing.
     - ``overload``.
   * - P4
     - plan
     - The held diode drains a frozen C_K.
     - There is no held diode. The hold node is the mirror gate and C_K alone.
     - ``overload`` at 10 nA.
   * - P5
     - plan
     - A hold node that is only bounded still leaves about 25 ms after ten times full scale.
     - A freeze, as P1.
     - ``overload``.

Discharge path on the drawn core
--------------------------------

A fourth reading ran the rebuilt discharge path on copies of the project on the extracted
core at tt and ss_cold, from the records of a clean-clone sign-off run and four cases that no
row held.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - L1
     - serious
     - After ten times full scale of the other sign with 10 nA, out showed a bump of hit
       polarity of 24.9 mV at tt and 33.9 mV at ss_cold when the freeze ended: hold_feed
       jumped from vss to the hold voltage and lifted ktail by 77 mV through 8.5 fF of
       wiring, and about 6 fC left through the source branch into in.
     - A freeze above the range only cuts the sub mirror, so hold_feed never moves. The
       drawing keeps hold_feed off ktail, source_fold and sub_gate (1.1, 0.8 and 1.4 fF).
     - Own row ``overload_quiet`` (overload bench, quiet_mv, both gains, both signs, 0 and
       10 nA, every corner, at most 10 mV).
   * - L2
     - serious
     - The re-arm at the end of a freeze did not fire: expired rose over 0.5 ms, so its
       kick reached 2 to 6 mV. A leakage step from 0 to 10 nA left the channel unusable for
       107 ms and from 10 to 0 nA for 210 ms.
     - The freeze runs about 15 ms, since the floor clamp clears ten times full scale in
       under 5 ms. Three inverters give expired an edge of about a microsecond, and the kick
       that opens the window is a 10 x 10 um unit onto a weak stack. In the window the
       refill, the hold drain and the keeper bring the hold node to its balance without
       overshoot.
     - Own row ``leak_step`` (leakage stepped both ways at high gain under full-scale
       pulses every 5 ms, at most 100 ms, every corner), and ``escape``.
   * - L3
     - serious
     - While a re-opened window ran, a full-scale hit threw the CSA above its range, out
       showed -21.8 and then +15.2 mV, and the hold node moved 15.3 mV per hit against
       0.75 mV outside the window.
     - The fast hold drive is gone. Every aid in a window acts only while out sits beyond
       its balance on the side that a hit never takes it to, or at the floor, which a
       full-scale hit does not reach.
     - The pulses of the ``leak_step`` bench, ``toggle`` and ``toggle_1n``.
   * - L4
     - serious
     - At 10 nA the network added 600 e at 4 pF against 323 e of 2qI (tt, schematic). The
       held mirror's channel noise gave 591 e of it.
     - The mirror is one device of 10/2 without the 0.5 pF on hold_ground, and the keeper's
       replicas sit on the line's base. The network gives 278 e at tt.
     - The Noise section of doc/datasheet.md, with the trace by instance.
   * - L5
     - minor
     - The source_label item was written as a tool fault, a burst of hits and a switch to
       low gain had no figures, the signal polarity was not stated, and the datasheet's model
       and supply sections came from the earlier discharge path.
     - The item is the project's own. The results tables of the README and the datasheet
       name what each bench's runs held, from the cell headers of their netlists. The
       datasheet states the polarity, the blind time after a burst, the settling after a
       switch to low gain, and the model and supply runs on this path.
     - signoff/pending, tools/readme_results.py (tests/test_readme_results.py), and the
       Operation, Supply, Overload and Model sections of doc/datasheet.md from ``make
       burst``, ``make gain-switch``, ``make sweep`` and ``make supply-step``.

   * - L6
     - serious
     - Freeze starts drove rearm_kick to -0.94 V (2.84 V on a device); a falling hg
       took out_foot to -0.5 V.
     - Limited kick drivers, gain switched at the shifter sinks' gates, 130 fF on
       inner nodes; logic overshoots to 2.03 V stay open.
     - ``device_rating``
