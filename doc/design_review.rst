Kurvane design review
=====================

1. Review of the plan
---------------------

The plan was reviewed before any circuit existed, against the requirements alone, by working concrete
cases through it at its worst corners. Every fault found was fixed in the plan without easing a
requirement. The figures in the failing cases are the review's estimates (hand calculation and small
Python models of the plan), not simulations of these circuits. The table below lists each fault with
the run that covers it in this project.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 26 25

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Switch resistance was budgeted per switch. With two 20 kohm switches in series with Cs1 in
       p2, the 0.1% settling took about 665 ns at ss_cold against 300 ns.
     - Blocker
     - Budget per series path. Single-device DAC switches (PMOS to vrefp, NMOS to vrefn) and a
       PMOS-led lvt bottom-plate gate hold R x Cs1 under 5 ns in p2.
     - switch_r: R and R x Cs1 of each Cs1 path over its range, held by rows of the project at
       ss_cold and ss_hot (5 ns in p2, 40 ns in p1); then int1_step at both slow corners.
   * - R2
     - Slew counted only the output charge. With the 0.675 V top-plate step each side moves
       1.6 pC, and a 24 uA tail settled in over 300 ns.
     - Blocker
     - OTA1 tail of 40 uA, gm1 of at least 180 uS at ss_hot, swing limit applied to settled values.
     - int1_step at ss_cold and ss_hot with that step, printing settle_ns, the peak summing-node
       difference (sum_peak_mv) and the wrong-way excursion of y1 (wrong_way_mv).
   * - R3
     - Held-phase AC benches had no true operating point. Floating summing and CMFB nodes went
       to about vdd/2 and put the input pair in triode at ff_hot.
     - Blocker
     - Bench-only DC paths, never inside a cell. The plan's values did not hold the point (see the
       design notes): the benches tie each summing node through 200 Mohm to its settled transient
       level, put 10 Gohm across each Cint, and hold the CMFB node at its settled offset from the
       output common mode through 10 Mohm.
     - ota1_ac, int1_loop and int2_loop run a transient first, print each held node against its
       transient value, and print op_error_mv. Rows of the project hold it to 5 mV.
   * - R4
     - Flicker noise was integrated as ln(200) times the 1 Hz density, where ef = 0.84 gives
       13.5 times. A 50 um^2 pair then missed 80 dB.
     - Major
     - Input pair of about 100 um^2 at L of at least 1 um, PMOS loads of at least 100 um^2 at
       gm/ID up to 8, flicker budget of 1.0e-10 V^2.
     - ota1_noise: .noise of kv_ota1 in the p2 network, flicker and white printed apart
       (estimates, recorded at ss_hot and ff_hot in the README). The model bench injects that
       noise and prints the SNDR at tones of 0.5, 1, 2 and 3 kHz, the worst as sndr_db.
   * - R5
     - 39 whole-modulator transients at 6 to 10 minutes each did not fit the CI budget.
     - Major
     - At most 3 minutes a run on one thread, faults aimed at block benches.
     - Wall time of mod_dc at tt and at ss_cold, recorded in the README.
   * - R6
     - DC gain was budgeted at ss_cold, but gain falls about 6 dB from cold to hot.
     - Major
     - A0 of at least 66 dB at ff_hot and at ff, 1.7 V, 85 C, with lengths from 85 C tables.
     - ota1_ac at all four corners, and once at ff_hot with vdd = 1.7 V (``make ota1_ff_low``,
       recorded in the README).
   * - R7
     - Loop benches held only the integrating phase. In p1 the common-mode load falls and the CMFB
       loop is faster.
     - Minor
     - pm_dm_deg and pm_cm_deg are the worst over both integrator phases and both CMFB phases.
     - int1_loop and int2_loop print each of the four cases before the worst. The differential loop
       is broken at the OTA inputs (Tian's two injections). The CMFB loop lies inside kv_ota1, so its
       return ratio comes from the driving-point impedance of the CMFB node with the outputs free
       and with them held, which loads that node with Cc to ground instead of to the output and is
       an estimate.
   * - R8
     - OTA2's load was understated (0.3 pF against about 0.8 pF).
     - Minor
     - Budget corrected.
     - int2_loop loads OTA2 with the comparator, and the modulator benches with every stage.
   * - R9
     - The loop diverges for DC inputs near full scale.
     - Minor
     - The datasheet states the usable input range from the model, and rst restores the loop.
     - make overload_model (the model's largest stable and usable DC inputs at tt) and make
       overload_tran (kv_mod overloaded, reset and tracking +half scale again), recorded in the
       design notes (section 4).

2. Second review
----------------

A second reading of the plan and the specification found the cases below. None was simulated by the
review itself.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 26 25

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - A 22-bit sinc3 output wraps at positive full scale. After 382 consecutive ones the sum
       reaches 2^21 and reads as the most negative code.
     - Major
     - The decimator must carry 23 bits, or saturate a 23-bit result to 22 bits, and its bench
       must hold runs of constant ones and zeros checked against unbounded integers.
     - kv_sinc3 carries 23 bits and clamps the result to 22 bits. dec_bench holds runs of ones and
       zeros (case dec_runs) against the reference in unbounded integers (row decimator_bench), and
       the planted fault fault_logic, which wraps in place of the clamp, fails that row.
   * - S2
     - Gain over the output swing was neither measured nor modelled. A gain that falls to 40 dB at
       +-0.25 V per side would pass ota1_ac at the centre.
     - Major
     - ota1_ac also walks the outputs over +-0.3 V per side and prints the lowest gain
       (gain_swing_db), held to 60 dB by a row of the project at every corner.
     - ota1_ac. The model takes each OTA's gain at nine outputs over +-0.4 V per side from its
       own held-p2 runs and integrates 1/A(y) into the OTA input at each cycle.

3. Review of the first circuit
------------------------------

The schematic modulator met every transistor row at the four corners when it was reviewed. The
review ran each block's shortest bench at the crossings of process, supply, temperature and
passives, 30 mismatch seeds of mod_offset, and ota1_ac at four crossings, and read the benches for
figures that nothing held. The table below lists what it found, with the fix and the run that now
covers each case. The figures after each fix come from the CI run of signoff/kurvane.toml and from
``make crossings`` (README), where every bench that uses kv_ota1 simulates its extracted netlist
and the other cells are schematics, unless a figure is named as the schematic's.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 26 25

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - The cascode targets were res_high_po drops that did not track Vdsat. The gain over
       +-0.3 V per side read 61.1 dB at ss_hot against the project's 60 dB, and 62.3 dB and
       62.6 dB at two crossings.
     - Major
     - Each target is now a triode device in series with a resistor, whose errors run in
       opposite directions over corners (design notes 1.5). The loads sit 0.093 to 0.110 V and the
       pair 0.086 to 0.098 V over Vdsat at the four corners (schematic). The lowest gain over the
       swing is 64.0 dB at ss_hot and 63.5 dB at the crossings.
     - ota1_ac at every corner (row ota1_gain_swing) and at every crossing (``make crossings``,
       README).
   * - F2
     - One mismatch seed of mod_offset read -5.9 mV while 29 lay within 1.5 mV.
     - Major
     - A numerical fault, not a circuit one. The trapezoidal rule rang in the comparator's SR
       latch at the long steps of p2 and held it at its metastable point, so dout read a bit that
       the DAC never used; other decisions went against the sign of y2 by up to 95 mV. The
       modulator benches now integrate with Gear's method, and the bitstream measure fails on a
       bit that changes within its cycle inside the window (design notes 2.8).
     - mod_offset, 30 seeds at tt (row offset).
   * - F3
     - The comparator's offset, hysteresis and decision time came from decks that were not kept.
     - Minor
     - A comparator bench on the real clock generator, DAC drivers and output buffers, at
       reltol = 1e-6. The decision at 1 mV takes 0.9 to 1.6 ns against a window of 488 ns;
       offset and hysteresis read below the 0.1 mV ramp step without mismatch.
     - comp at every corner (rows comp_decision_time and comp_decision_window) and at every
       crossing.
   * - F4
     - Nothing printed the non-overlap gaps or the lead of p1 and p2 over their delayed copies.
     - Minor
     - A clock generator bench on the real phase-line loads, measured between the 10% levels.
       Gaps are 5.4 ns and more and leads 2.2 ns and more at the four corners; the least is a
       lead of 1.64 ns at ff, 1.9 V, -40 C with high passives.
     - clkgen at every corner (rows clock_gap_p1_p2, clock_gap_p2_p1, clock_lead_p1 and
       clock_lead_p2, each at least 1.5 ns) and at every crossing.
   * - F5
     - At the start of p2 the summing nodes peak at about 0.94 V differential and y1 swings
       about 0.9 V the wrong way at ss_cold, and nothing bounded it.
     - Minor
     - None. It is the capacitive divider of Cs1 against Cint1 and the light output load
       (design notes 1.7), and each cheap cure costs settling. The nodes stay inside the rails
       and the OTA recovers.
     - int1_step at every corner (row int1_settling) and at every crossing, where it settles in
       138 ns or less.

4. Review of the modes plan
---------------------------

The plan for the two mode pins (a chopped first integrator and a 2-1 cascade) was reviewed once
before any of it was built, by hand and in small behavioural models, without circuit simulation.
Both modes, the cascade's decimation and its DC measure are built, and each finding below names the
runs that cover it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 26 25

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - M1
     - Through an integer sinc3 by 128 the ideal cascade's words read 89.1 dB at -6 dBFS and 1 kHz,
       about the base mode's 88.2 dB, although its stream reads 102 dB in band. A row on the stream
       would pass while the words fall short.
     - Major
     - With ord3 = 1 the decimator gains a fourth integrator and comb (sinc4), and the SNDR of
       every mode is read on the reference decimator's words.
     - kv_sinc3 with ord3 = 1 forms Y and filters it with a sinc4 by 128 (35-bit registers, the
       base mode's full scale, 22-bit saturation). dec_bench compares 242 words, 136 of them from
       four cascade cases (a -6 dBFS tone, a DC input, runs in each stream, resets mid-stream),
       against the Python reference with unbounded integers, with no difference, and dec_reset
       runs in both modes. fault_cancel (one delay of q2 dropped) is caught by dec_bench. The
       model bench prints the words' SNDR of all four modes at every corner: the chopped
       cascade's words read 82.63 dB (ff_hot) to 85.45 dB (ss_cold) against the project's 86 dB,
       limited at 3 kHz by the sinc4's droop against the first stage's white noise (design notes
       6.3). The droop filter of B2 below has since met the row.
   * - M2
     - Y carries eight times the third difference of q2, so the triangular window reads the ideal
       cascade 0.15% of full scale off at +half scale.
     - Major
     - Y's DC figures use four cascaded 51-cycle boxcars; the locked base rows keep the triangular
       window.
     - ``measure.boxcar_mean`` with its tests (a known DC plus a third difference of a random
       sequence, a sign swap, a missing or short input that must fail; design notes 6.5).
       mod3_dc reads Y through it at every corner and mod_ord3_dc at tt (rows
       dc_tracking_cascade_chopped and dc_tracking_cascade), and the model is compared with the
       transistors on it (row agree_cascade: 0.103% of full scale at tt in agree3's first run,
       now printed by mod3_dc at every corner, 0.085 to 0.112% at 1a065ae).
   * - M3
     - The modes add about 200 MOSFETs that every base transient carries, which would take CI to
       about an hour.
     - Major
     - kv_modectl under 40 MOSFETs, a faster integration method if one keeps the latch's state,
       the overrun listed with its times.
     - kv_modectl has 39 MOSFETs and kv_chop1 16. The damped trapezoidal rule was tried on mod_dc,
       the 30 mod_offset seeds, the comparator bench and agree, and lost the SR latch's state at
       every damping tried (design notes 2.5), so Gear's method stays. Before the rest of the
       cascade was built, mod_dc at tt took 427 s with its cells in the netlist against 305 s
       without them, side by side on one thread each, with the same bits (design notes 6.1). The
       CI time is in the README and signoff/pending.
   * - M4
     - With the DAC alternating from reset, y1's mean of 0.09 V leaks through the OTA's finite gain
       and reads as 15 uV of offset at 75 dB, in every seed alike.
     - Minor
     - The DAC pattern +, -, -, + and the drift over each group of four cycles; chop = 0 is run
       before and after chop = 1 in each sample to show that the mismatch draw is kept.
     - int1_offset, 30 seeds at tt (rows offset_chopped and offset_draw_kept). The two chop = 0
       figures agreed exactly in every seed. The chopped row was missed (design notes 5.3). The
       bench was later dropped for the charge balance of mod_offset (section 5, B3 and B5).
   * - M5
     - An input quad led by NMOS at vcmi is half off at 1.26 V at ss_cold, and through a PMOS half
       of about 10 kohm OTA1's input puts a pole near 28 MHz, costing about 30 degrees.
     - Minor
     - Each input-quad path budgeted at 500 ohm over 0.35 to 1.3 V at ss_cold and ss_hot, led by
       its PMOS half.
     - switch_r, rows chop_in_path and chop_out_path at both slow corners (443.6 and 889.6 ohm
       at ss_cold), the crossed step of int1_step (first int1_step_chop) at both slow corners and
       int1_loop_cross at every corner, and both at the crossings (README).

5. Review of the modes as built
-------------------------------

The first build of both modes was read at its review (netlists, benches, the CI run and its
waveforms), and the plan's changes that answer it were reviewed once more, by hand and in small
behavioural models without circuit simulation. B items come from the build, C items from that
second reading. The layout part of C2 needs the drawn kv_sc1 and kv_chop1, which are not built in
this release, and signoff/pending lists them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 26 25

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - B1
     - The chopped offset read 0.449 mV (30 seeds) against 0.2 mV. A 1 mV source at OTA1's input
       read 0.004 mV chopped, while one p2 gate of kv_sc1 drawn 2% wider moved both offsets by
       50 uV: the charge of kv_sc1's gates reaches Cint1 outside the chopper.
     - Major
     - The sampling branch inside the chopper (architecture, section 12.1), then the input quad's
       swap carried by narrow gates beside wide gates that open around it (design notes 8.1, 8.2).
     - Covered. mod_offset reads the chopped offset at 0.179 mV (|mean| + 3 sigma, 30 seeds, mean
       0.0004 mV, sigma 0.060 mV) in the CI run at e08fe12 (row offset_chopped). switch_r holds the
       p2 path through the quad in both states (4.27 ns at ss_cold) and the crossed p1 path, and a
       copy with the crossed p1d gate on the straight input fails cs1_path_p1_crossed
       (fault_branch). int1_step's crossed cycle and int1_loop_cross stay met.
   * - B2
     - The cascade's words read 82.63 dB chopped and 79.29 dB unchopped at ff_hot, at 3 kHz, where
       the sinc4 takes 8.4 dB off the tone and about 3 dB off the first stage's white noise.
     - Major
     - The 5-tap compensation filter after the sinc4 (architecture, section 12.3), in kv_sinc3, the
       reference decimator and the model (design notes 8.5).
     - Covered. The model bench's words read 88.47 dB (ff_hot) at worst chopped and 85.37 dB
       (ff_hot) unchopped in the CI run at e08fe12 (rows sndr_chopped_cascade_words,
       sndr_cascade_words). dec_bench compares 164 cascade words through the filter with no
       difference, and a copy with one tap's sign flipped fails it (fault_droop). The routed block
       has no violation and meets timing at both Liberty corners.
   * - B3
     - CI took 75 minutes: 30 offset seeds of 264 cycles, int1_offset's three transients a seed,
       and the agreement benches' second transient of mod_dc and mod3_dc.
     - Major
     - The offset from the charge balance over cycles 8 to 24, chop = 0 and chop = 1 in each
       sample; one transient a corner, with the agreement printed by mod_dc and mod3_dc; the
       comparator bench stopped after its decisions; one int1_step run for the straight and
       crossed steps; the model's block decks three at a time; device bypass on the DC runs.
     - Five seeds read both ways agree within 0.11 mV (design notes 7.1). Bypass side by side on
       every DC bench (design notes 7.6). The README's table of CPU-seconds by bench, from the CI
       run: 36 min 50 s and 14,652 CPU-seconds at 1a065ae against the 30-minute aim (pending, ci_run_time).
   * - B4
     - With ord3 = 0 the held OTA2 of kv_int3 raised the base power from 152.8 to 167.9 uW.
     - Minor
     - m3b opens the stage OTA's cascode and load bias lines and pulls them off. The tail stays on
       vbn, where it carries no current, so the CMFB keeps its charge for the next reset (design
       notes 7.7).
     - mod_dc's power at tt, 153.9 uW in the CI run at 1a065ae; mod_ord3_dc and mod3_dc, int3_gain, int3_loop and
       int2_loop_ord3 met at their corners in the same run.
   * - B5
     - int1_offset ran chop = 0 again after chop = 1 and held the two within 1 uV, which a
       deterministic rerun of one sample always meets.
     - Minor
     - Dropped with int1_offset and its row offset_draw_kept.
     - None needed. The mode latches are held by modectl's rows at every corner.
   * - B6
     - With the cascade stage on p2 and p2b, p2 fell 1.41 ns ahead of p2d at ff, 1.9 V, -40 C with
       high passives, against 1.5 ns.
     - Minor
     - Part of the shortfall was the clock bench's 1 ns step, and p2's edges already took 0.2 ns,
       so the long device that delays only p2d's fall is now 18 um instead of 13 um rather than
       the p2 drivers (design notes 7.8).
     - ``make crossing_clkgen``: 2.35 ns at that crossing and 3.12 ns or more at the other seven.
       clkgen in the CI run: 3.14 ns (ff_hot) and more.
   * - C1
     - The boxcars take q2's term out of Y, so with m3 and m3b swapped the stage stays off while
       Y's DC figure moves by 0.002% of full scale, and no transistor row sees it.
     - Major
     - int3's charge balance r over cycles 40 to 240 on mod3_dc (every corner) and mod_ord3_dc
       (tt), held within 0.5. The bench puts b3 on the sum, the form that the architecture's
       figures for the row fit (design notes 7.3). Cq3 keeps q1's unchopped levels.
     - Rows int3_balance_chopped and int3_balance: -0.0009 to 0.0018 on mod3_dc and 0.0015 on mod_ord3_dc in the CI run at 1a065ae. A copy with m3 and m3b swapped
       in kv_mod read r = 83.54 in mod_ord3_dc at tt while its DC row passed (design notes 7.3).
   * - C2
     - The CPU budget's lines added to 14,400 CPU-seconds with no margin, with costs taken from
       unchopped runs with the stage in reset and no line for the two new layout configurations.
     - Minor
     - The chopped cascade and a chopped offset sample timed first on the full netlist, and the
       CI run's CPU-seconds tabled by bench.
     - mod3_dc at ss_cold took 596 s of CPU and a chopped offset run 60 to 62 s of its sample's
       121 to 133 s (design notes 7.1 and 7.2). The README's CPU table. The drawn kv_sc1 and
       kv_chop1 are not built yet, so their lines are not in that run.
   * - C3
     - The base words read 79.05 dB at ff_hot for the 3 kHz tone, under the 80 dB of the
       specification's SNDR row, through the sinc3's droop.
     - Considered
     - No change. The specification's row is the modulator's SNDR on its stream, and its decimator
       is the specified sinc3, whose words stay exact.
     - The datasheet's section 9 gives the words of every mode beside the stream figure and the
       sinc3's droop.
