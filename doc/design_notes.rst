Kurvane design notes
====================

Each design failure met while building the schematic is kept here with its cause and its fix. Every
figure is from the schematic. Unless a note names another run, it comes from
``signoff sim signoff/kurvane.toml BENCH`` at the corner named.

1. Cells
--------

1.1 Low-threshold PMOS below its shortest model
   The first kv_sc1 and kv_sc2 drew pfet_01v8_lvt switches at L = 0.15 um, and ngspice stopped with
   "could not find a valid modelname". The kit models that device from L = 0.35 um only. Every lvt
   PMOS switch is now 0.35 um long and twice as wide, to keep its on-resistance.

1.2 Regular-threshold PMOS cascodes
   pfet_01v8 has a threshold near 1.15 V at ss, -40 C, so a regular PMOS cascode would need vcp near
   0 V at ss_cold. The OTA cascodes are pfet_01v8_lvt (see the sizing note).

1.3 vcmi above the plan
   With the tail's Vdsat plus 80 mV, the tail missed a 100 mV saturation margin at the centre. vcmi
   carries about 130 mV over the tail's Vdsat and sits at 0.80 to 0.90 V over the corners, above the
   plan's 0.6 to 0.8 V. The bottom-plate gates were sized at that level. (Design-time bias decks,
   not kept; the sizing note gives their figures.)

1.4 Cs1 path resistance at ss_cold
   switch_r gave R x Cs1 = 4.75 ns for the p2 path from vrefp at ss_cold (limit 5 ns), worst with the
   summing node at vcmi, where both halves of the bottom-plate gate are weakest. The PMOS DAC switch
   went from 8 to 12 um and the NMOS half of the bottom-plate gate from 4 to 6 um. The path now reads
   3.52 ns at ss_cold and 2.87 ns at ss_hot.

1.5 OTA gain over the output swing at ss_hot
   ota1_ac walks the outputs over +-0.3 V per side. At ss_hot the gain at the edge was 56.5 dB (the
   project's bar is 60 dB), because the NMOS cascode on the low side and the PMOS cascode on the high
   side both left saturation (Vds 0.108 V against a Vdsat of 0.121 V, and 0.096 V against 0.127 V).
   At the centre the input pair had 0.155 V of margin over its Vdsat and the loads 0.159 V, both set
   by res_high_po resistors in kv_bias, which run high at the slow corners. Three settings were run
   (XRP/XRN lengths in um, gain at the centre and at the swing edge, worst corner of each):

   ========  =========  ============================  ============================
   attempt   XRP/XRN    centre gain, worst corner     swing-edge gain, worst corner
   ========  =========  ============================  ============================
   1         76/89      75.2 dB (ff_hot)              57.2 dB (ss_hot)
   2         68/78      69.5 dB (ff_hot)              62.0 dB (ss_hot)
   3         72/81      71.9 dB (ff_hot)              61.1 dB (ss_hot)
   ========  =========  ============================  ============================

   The third setting was kept for a while. It still read 61.1 dB at ss_hot, and a run of ota1_ac at
   the crossings gave 62.3 dB (ss, 85 C, low passives) and 62.6 dB (ff, 1.7 V, 85 C). The resistor
   drops did not track Vdsat (load margin 0.080 V at ff_hot and 0.157 V at ss_cold), so the PMOS
   cascode on the high side left saturation at ss_hot.

   A first replacement, a regular-threshold PMOS (w = 7.5, l = 4 um) in place of XRP with its gate on
   vcp, left the loads 0.33 to 0.46 V over Vdsat and the PMOS cascode in triode at the swing edge,
   because its threshold sits far above that of the lvt cascode that sets vcp.

   kv_bias now builds each target from two parts whose errors run in opposite directions. The load
   Vds target is a triode lvt PMOS (gate on vcp) in series with a shorter resistor. A triode device
   alone gave load margins from 0.070 V (ss_cold) to 0.137 V (ff_hot), the reverse of the resistor,
   and the series pair holds them within 0.093 to 0.110 V. The pair drain target is a resistor equal
   to the tail target plus a triode NMOS (gate on vcn), so the pair's margin follows its own Vdsat
   and no longer carries the tail resistor's spread. The tail target went from 0.24 to 0.20 V, which
   moves vcmi down by about 35 mV. Margins over Vdsat at the centre of the swing (held p2, from a
   copy of ota1_ac that prints each device's Vds and Vdsat):

   ========  =======================  =======================
   corner    tail, pair, load before  tail, pair, load after
   ========  =======================  =======================
   tt        0.124  0.099  0.121      0.089  0.086  0.101
   ss_hot    0.132  0.109  0.139      0.097  0.098  0.104
   ss_cold   0.111  0.156  0.157      0.090  0.092  0.093
   ff_hot    0.104  0.068  0.080      0.070  0.093  0.110
   ========  =======================  =======================

   The load target was swept in three steps (triode width and resistor length 9/30, 7.5/36 and
   6.5/40 um) and gave 62.2, 63.5 and 63.7 dB at ss_hot. Less load margin costs more gain than the
   cascode gains, so the widest margin was kept. ota1_ac now reads 64.1 dB over the swing at ss_hot
   (75.5, 74.8, 76.2 and 75.4 dB at the centre at tt, ss_hot, ss_cold and ff_hot). At the crossings
   the lowest are 63.7 dB (ff, 1.7 V, 85 C, low passives), 63.7 dB (fs, 85 C) and 63.9 dB (sf,
   85 C). In every case the PMOS cascode on the high side is the device nearest triode, since the
   loads' Vdsat of about 0.26 V takes most of the 0.5 V above the top of the swing at 1.7 V.

1.6 Comparator memory at the default tolerance
   At ngspice's default reltol the comparator at tt resolved 1 mV the wrong way after an opposite
   decision, which looks like hysteresis. The precharged nodes settle only to about 1 mV at that
   tolerance. With reltol = 1e-6 the effect is gone, so the comparator's own figures come from runs
   at that tolerance (design-time comparator decks, not kept). The modulator benches run at the
   default tolerance with Gear's method, because the trapezoidal rule made far larger errors there
   (see 2.8).

1.7 Wrong-way excursion at the start of p2
   int1_step prints a summing-node peak of 945 mV differential and a wrong-way swing of y1 of
   914 mV at ss_cold (schematic OTA, run with --schematic). When p2 closes, each Cs1 top plate steps
   by up to 0.675 V faster than the OTA can answer, so the step divides across capacitors alone.
   The summing node moves by

   dx = dV x Cs1 / (Cs1 + Cx + Cint1 x CL / (Cint1 + CL))

   and the output follows it through Cint1, dy = dx x Cint1 / (Cint1 + CL). In p2 y1 carries
   under 1 pF (the Cint1 bottom plates, the CMFB capacitors and the OTA's drains; kv_int2 samples y1
   in p1), so with Cs1 = 2 pF, Cint1 = 10 pF, CL of about 0.8 pF and Cx of about 0.1 pF the divider
   gives 0.46 V and 0.43 V a side, or 0.93 V and 0.85 V differential, close to what the bench reads.
   The input pair is then fully steered and the OTA slews back. Each side stays inside the rails:
   the summing nodes reach about 0.35 and 1.3 V, and y1 from the largest settled swing of +-0.3 V
   a side stays within 0.15 to 1.65 V.

   No cheap change reduces it without costing settling, so none was made. Halving dy needs about
   3 pF more on each output, which the OTA must then settle. A slower DAC edge helps only once it
   is comparable to the OTA's slewing time (tens of ns), which adds to the settling directly, and
   the Cs1 path rows already hold R x Cs1 to 5 ns. These two options were weighed by the divider
   above and not simulated. The settling row bounds the recovery: int1_step settles in 150 ns or
   less at the four corners against 300 ns, and the crossing runs in the README show the same
   recovery at every crossing.

2. Benches
----------

2.1 Held phases with no operating point
   The first held-phase runs put every node near 0 V, because the supply and reference sources had
   only a ramp, whose value at time zero is what op uses. Each bench source now has a DC value as
   well.

2.2 CMFB node tie
   Tying the CMFB node through 100 Gohm to its settled value left the output common mode 145 mV off at
   tt: a few pA of switch leakage into that node dropped across the resistor. The node is now held at
   its settled offset from the output common mode through 10 Mohm, which closes the common-mode loop
   at DC. Two further faults were met on the way. Left in place during the reference transient, that
   path pulled the outputs to 0.73 V, so it is switched in after the transient. Sensing the common
   mode through two 10 Mohm resistors loaded the differential output (tens of Mohm), and ota1_ac read
   69 dB instead of 79 dB at tt, so the bench senses it with an ideal source.

2.3 Summing-node tie
   1 Gohm from each summing node to vcmi left int2_loop's operating point 6.3 mV from its transient
   at ff_hot, and 200 Mohm made it 7.9 mV. The settled summing nodes sit up to 8 mV from vcmi because
   of charge injection, so the nodes are now tied through 200 Mohm to a source set to their settled
   transient level. The worst error is now 1.8 mV.

2.4 Step record too short
   int1_step first stopped its record before p2 fell, so the settling post found no complete phase.
   The record now runs 0.2 periods longer.

2.5 Run time of the modulator benches
   mod_dc at an output step of 5 ns took 252 s at tt, against 3 minutes. At 20 ns the same run took
   149 s and gave the same bits, with power 1% lower (the average is taken over fewer points).
   Under Gear's method (note 2.8) the run takes 450 to 535 s with eight runs sharing the machine
   (CI on a clean clone), so it misses the 3-minute budget. It is listed in signoff/pending.

   A CI run of that release on another machine ended SIGNOFF FAIL after 44.5 minutes. The part of
   its log that was kept shows only a failed spec check, with no row named. The modulator benches had
   a 10-minute time-out, and the slowest of them took 535 s here, so a run on a machine 13% slower
   would time out. Their time-out is now 25 minutes. The cause was not confirmed.

   The run was then tried on the first 40 cycles of the tt deck, copied out of a sign-off run and
   run by ngspice alone (``build/scratch/speed``, not kept). Times are given only where both cases
   ran side by side on one thread each. The step counts do not depend on the load.

   ==============================  ===================  ============================================
   case                            steps (accepted,     result against the default
                                   rejected), time
   ==============================  ===================  ============================================
   default (Gear, sparse solver)   12034, 4598, 92 s
   KLU solver                      12041, 4601, 81 s    y1 and y2 within 0.06 mV, same bits
   KLU, trtol = 14                 6819, 2342           y2 off by 1.6 mV. Over 256 cycles the latch
                                                        lost its state in cycle 151, so the
                                                        bitstream measure failed
   trtol = 20                      5601, 1452           the latch lost its state in cycle 2
   KLU, step cap 50 ns             10993, 4600          slower than KLU alone
   KLU, itl4 = 40                  not finished         slower; the rejected steps are not Newton
                                                        failures
   KLU, maxord = 3                 12024, 4629          no change
   ==============================  ===================  ============================================

   Only KLU kept the figures, and the modulator and comparator benches use it. A whole mod_dc run
   at tt with KLU through ``signoff sim`` gave the same figures as CI (0.0049% FS, 152.8 uW) in
   509 s with other runs sharing the machine. The comparator bench went from 259 to 151 s at tt
   with identical figures, side by side. The rejected steps are truncation-error rejections,
   and nothing that kept the latch's state reduced it.

   The damped trapezoidal rule (``.options method=trap xmu=X klu``, where xmu = 0.5 is the
   undamped rule) was then tried on whole runs, schematic cells with the extracted kv_ota1. Each
   mod_dc case is a copy of the sign-off deck with ``rusage all`` added at the end of its control
   section, run by ``signoff sim`` at tt on one thread from a scratch configuration (not kept).
   ``.options acct`` prints nothing from a deck that has a control section. Gear and xmu = 0.4 ran
   side by side with no other run of this clone on the machine, then xmu = 0.3 beside xmu = 0.45,
   and xmu = 0.2 beside the two comparator runs below. Time is the wall time of ``signoff sim``.
   The last column counts the cycles, out of all 248 after reset, whose dout changed between a
   quarter period after the deciding edge and the end of the cycle, read from each run's
   mod_tran.txt at the measure's own instants. The bitstream measure checks only the window
   (cycles 40 to 240).

   ======================  ================  =====  ==============================  ====================
   case, mod_dc at tt      steps (accepted,  time   figures                         bits changed within
                           rejected)                                                 their cycle
   ======================  ================  =====  ==============================  ====================
   Gear, KLU               76247, 29353      233 s  0.0049% FS, 152.8 uW            none
   trap, xmu = 0.4, KLU    37402, 7472       105 s  0.034% FS, 153.1 uW             cycles 0 and 27
   trap, xmu = 0.45, KLU   38828, 8141       114 s  failed in cycle 56, 153.6 uW    cycles 56 and 239
   trap, xmu = 0.3, KLU    38872, 11811      130 s  failed in cycle 92, 152.8 uW    13, cycles 3 to 218
   trap, xmu = 0.2, KLU    39660, 13933      137 s  failed in cycle 40, 152.7 uW    59, cycles 16 to 247
   ======================  ================  =====  ==============================  ====================

   Every damped case lost the SR latch's state in the same way. The comparator decides at the rise
   of p1 and the latch holds the bit, but when p1 falls and the StrongARM precharges, dout flips
   about 477 ns into the cycle, ahead of p2d, so the DAC takes the flipped bit. In cycle 92 of the
   xmu = 0.3 run, y2 stood at -80 mV, the comparator decided -1, and dout turned to +1 at the fall
   of p1. xmu = 0.4 passed the measure only because both of its changed bits lie before the window.
   In that run nine bits went against the sign of y2 at the deciding edge, by up to 26 mV, against
   one by 0.09 mV under Gear. The figures alone would not have shown the fault. Read from the bits
   as the DAC used them, the xmu = 0.2 and 0.3 runs give 0.0049% FS, as Gear does, and the
   xmu = 0.45 run gives 0.034% FS, as xmu = 0.4 does.

   The 30 mismatch seeds of mod_offset at tt ran with the modulator testbench set to xmu = 0.4
   (``signoff sim signoff/kurvane.toml mod_offset --corner tt --samples 30 -j 3``, three seeds at a
   time on one thread each, 1138 s in all). 26 of the 30 seeds failed the bitstream measure on a
   bit that changed within its cycle, so signoff gave no offset. Seeds 1, 15, 22 and 29 kept every
   bit in all 248 cycles and read -0.97, -0.26, +0.44 and -1.15 mV. The table gives each failing
   seed with the first changed cycle in the window, which the measure reports, and the number of
   changed cycles in the window and in all cycles.

   ====  =====  =============  ====  =====  =============
   seed  cycle  changed,       seed  cycle  changed,
                window / all                window / all
   ====  =====  =============  ====  =====  =============
   2     50     20 / 23        16    40     36 / 45
   3     41     36 / 47        17    40     51 / 58
   4     160    1 / 2          18    46     49 / 63
   5     40     41 / 51        19    60     13 / 18
   6     62     16 / 16        20    88     3 / 6
   7     98     2 / 4          21    40     39 / 45
   8     40     8 / 11         23    48     42 / 47
   9     83     5 / 5          24    40     54 / 64
   10    48     38 / 42        25    42     33 / 37
   11    42     31 / 37        26    41     19 / 22
   12    48     20 / 26        27    40     27 / 32
   13    79     10 / 14        28    40     10 / 11
   14    100    1 / 1          30    46     30 / 33
   ====  =====  =============  ====  =====  =============

   Read from the bits just before each next decision, as the DAC used them, the 30 seeds give a
   mean of -0.12 mV and a sigma of 0.50 mV (abs(mean) + 3 sigma = 1.63 mV), with seeds between
   -1.15 mV (seed 29) and +0.79 mV (seed 9). That is the spread of the CI run under Gear (mean
   -0.08 mV, sigma 0.45 mV, seeds between -1.15 and +0.79 mV), so the loop stayed consistent, but
   the bitstream carries states that the circuit would not hold.

   The comparator bench runs at reltol = 1e-6 with KLU and ngspice's default method, the undamped
   trapezoidal rule (note 1.6). A copy with ``.options method=trap xmu=0.4`` added ran beside a
   copy of the bench as it stands, from the same scratch configuration, each taking the four
   corners in turn on one thread, with one modulator run beside them. The table gives each
   corner's steps and ngspice's analysis time, and the figures with both methods (default /
   damped). Offset read under 2e-8 mV and the decision window 488.58 to 488.84 ns at every corner
   with both methods.

   =========  =====================  =====================  ==================  ==================
   corner     default, steps         damped, steps          decision time, ns   hysteresis, uV
              (accepted, rejected)   (accepted, rejected)
   =========  =====================  =====================  ==================  ==================
   tt         163722, 46738, 137 s   168802, 61632, 143 s   1.086 / 1.082       3.78 / 3.78
   ss_cold    164748, 48321, 135 s   168386, 58300, 147 s   1.583 / 1.574       4.60 / 4.60
   ss_hot     160564, 45291, 124 s   165830, 61166, 137 s   1.358 / 1.353       5.38 / 5.38
   ff_hot     162091, 45089, 125 s   168439, 64217, 141 s   0.905 / 0.902       3.21 / 3.21
   =========  =====================  =====================  ==================  ==================

   The damped rule kept the comparator's figures but took 21 to 42% more rejected steps and 4 to
   13% more time at each corner, 576 s against 528 s for the four corners, so the comparator
   bench keeps the default method.

   The agreement bench ran at the four corners with the modulator testbench set to xmu = 0.4
   (``signoff sim signoff/kurvane.toml agree --corner tt,ss_cold,ss_hot,ff_hot -j 1``, the corners
   in turn, each transient beside its block runs, 442 s in all). The table sets its figures beside
   those under Gear in note 4.5 (error against +half scale, model difference).

   =========  ==================================  =============  ==========  ==================
   corner     damped, xmu = 0.4                   changed        kv_mod run  Gear (note 4.5)
                                                  cycles, all
   =========  ==================================  =============  ==========  ==================
   tt         0.034% FS, 0.020% FS, 153.1 uW      2 (0 and 27)   115 s       0.0049%, 0.039%
   ss_cold    failed in cycle 41, 138.2 uW        57             117 s       0.0049%, 0.020%
   ss_hot     failed in cycle 43, 149.3 uW        17             101 s       0.0049%, 0.000%
   ff_hot     failed in cycle 43, 172.4 uW        24             107 s       0.0245%, 0.059%
   =========  ==================================  =============  ==========  ==================

   Read from the bits as the DAC used them, the ss_hot transient tracks to 0.23% FS against
   0.0049% under Gear.

   Gear's method with KLU is therefore kept in the modulator testbench, which serves mod_dc,
   mod_neg, mod_offset and the agreement bench's transient, and the overload run keeps its own
   Gear line. The comparator bench keeps the default method. mod_dc at the crossing ff, 1.9 V, -40 C with high
   passives (``signoff sim review/crossings.toml mod_dc --corner ff_cold_high_rc``, Gear with KLU,
   schematic cells with the extracted kv_ota1) tracked the +half-scale input to 0.034% FS at
   162.0 uW, with no bit changed in any cycle. It took 305 s beside the two comparator runs.

2.6 Time stamps in the bench data
   In the first 30-seed mod_offset run, 3 seeds failed in the post script with "scale time does not
   increase". The benches wrote time with 7 digits, so two points 1 ps apart near 62 us printed as
   the same time. The benches now write 15 digits.

2.7 Post commands and control sections
   A post command that named ``v(xdut.p1)`` broke the shell that runs it, so the posts name columns
   without parentheses. In the ngspice control sections, a vector made by ``let`` is lost when the
   next analysis opens a new plot, ``$&tend$ph`` is not expanded, and a ``save`` list also limits
   what AC and noise runs keep. The benches carry values across analyses in shell variables, build
   names one level at a time, save every vector that a later analysis writes, and clear the list
   (``delete all``) before ``.noise``.

2.8 Offset spread
   The CI run of mod_offset (30 seeds at tt) gave abs(mean) + 3 sigma = 4.0 mV, with twenty-nine
   seeds within 1.5 mV and seed 4 at -5.9 mV. signoff gives sample N the seed N, counting from 1. The
   single-seed figures below come from copies of the sign-off deck with its ``.option seed``, run by
   ngspice alone at tt, and keep the mismatch of that seed. All figures in this note are from the
   schematic.

   The -5.9 mV was an artefact of the trapezoidal rule. In cycle 211 the comparator decided +1 and the
   DAC applied it, but 57 ns into p2, at a time step of 9.7 ns, the SR latch of kv_comp jumped to its
   metastable point (d at 0.81 V, db at 0.84 V). The trapezoidal rule held it there, alternating from
   step to step, until the clock edge 400 ns later, and dout read -1 at the end of the cycle. That bit
   has a weight of 30 in 10201 and moved the figure by 5.3 mV. Read as the DAC used it, seed 4 gives
   -0.62 mV. The same ringing also resolved the comparator wrongly. In the trapezoidal runs of seeds 1,
   2, 4 and 5 (248 cycles each), 14 to 36 decisions went against the sign of y2 by up to 95 mV, and
   seed 1 had seven bits that changed at the fall of p1. The loop shapes such errors, so they cost
   little in the window, but a bit that the DAC never used is read at full weight.

   The modulator testbench now integrates with Gear's method. From the first cycle of the window on,
   the bitstream measure also reads dout a quarter period after each decision and fails on a bit that
   changed within its cycle. Seed 4 then reads -0.44 mV. A fit of the per-cycle steps of y1 to the
   bits of that run gives a first-integrator offset of -0.52 mV (residual 4 uV rms), and the ideal
   loop with that DC input reads -0.54 mV over the window, with a sigma of 0.13 mV over 2000 random
   starts. The window therefore resolves the circuit's own offset.

   The 30-seed run with Gear's method (``signoff sim signoff/kurvane.toml mod_offset --corner tt
   --samples 30``) gave the figures below. Its post still checked every cycle and failed on seed 5,
   so that seed's value is read from the same run's data by the post as it now stands.

   ==============================  ================================
   figure                          value
   ==============================  ================================
   mean                            -0.04 mV
   sigma                           0.59 mV
   abs(mean) + 3 sigma             1.82 mV
   lowest and highest seed         -1.15 mV (seed 28), 1.32 mV (seed 12)
   decisions against y2            none beyond 12.5 mV of y2
   ==============================  ================================

   In that run the SR latch of seed 5 still lost its state once, 40 ns into p2 of cycle 3, after a
   10.4 ns step. The DAC took the new state, so the loop stayed consistent, and the cycle lies before
   the window. Seed 5 reads 0.09 mV. With the time step also held to 5 ns (``.tran 20n {tstop} 0 5n``),
   seed 5 kept its latch state, and seeds 1, 4 and 5 read the same 0.44, -0.44 and 0.09 mV with no
   bit changed in any cycle. trtol = 1 also kept the state of seed 5.

   The step matters for the figure too. Copies of the seed-4 deck run by ngspice alone, without the
   sign-off run's compatibility settings, read -0.26 mV under Gear with steps of at most 20 and
   50 ns, but -8.6 mV at 100 ns and +2.0 mV at 250 ns (schematic, with an earlier bias network). The
   same deck read -0.44 mV in the sign-off run, so one seed's figure also moves by a few tenths of
   a mV with small numerical differences, as the idle pattern of a second-order loop would.

   With the present circuits (extracted kv_ota1), 13 seeds run through signoff with steps of at most
   5 ns agreed with the default 20 ns in 11 seeds and differed by 0.18 mV in two. A run took about
   600 s with the 5 ns cap against 470 s at the default, both under Gear with eight runs sharing the
   machine, and trtol = 1 under the trapezoidal rule took 600 s for figures within 0.18 mV on four seeds.
   The testbench therefore keeps Gear at the default step, and the bitstream measure's hold check
   stands guard over the window.

2.9 Comparator bench on the whole loop filter
   The first comparator bench carried both integrators as the load of the phase lines, at
   reltol = 1e-6 (note 1.6), and was still running after 13 minutes at tt. The loop filter's switch
   gates are now lumped capacitors on each phase line, each at least 1.25 times the largest gate
   charge over vdd that the clock generator bench measures on its real loads. Two rows of the project
   hold the real loads on p1 and p2d below their lumped values. The bench now takes about 3 to 4 minutes
   a corner.

2.10 Comparator ramp cycles without a decision edge
   The first comparator post timed every cycle and failed on each ramp cycle whose bit did not
   change, since d and db then have no edge to time. Ramp cycles now only read the bit at the p2d
   edge, and only the alternating cycles are timed.

2.11 Clock bench input at the default tolerance
   The clock generator bench alternates the comparator input so that both select lines switch. At
   +-10 mV and the default tolerance the comparator resolved the wrong way in 2 of 5 cycles, so some
   select edges were missing. This looks like the trapezoidal ringing of note 2.8, but the bench was
   not rerun under Gear's method. The input is now +-100 mV.

2.12 Step benches without the second integrator's load
   int1_step and the model's step deck build the loop filter from its parts, and both left y2
   unloaded and y1 and y2 without the wire loads that kv_mod gives them (15 fF and 10 fF a side).
   In the modulator, y2 drives the comparator, whose clocked input pair kicks back onto it. Both
   decks now share benches/step_tb.inc, which adds kv_comp (its outputs on nets of their own, since
   the bit is held) and those wire loads. int1_step at ss_hot moved from 148.0 to 148.4 ns
   (``signoff sim signoff/kurvane.toml int1_step --corner ss_hot``, kv_ota1 extracted). The model
   bench's settling residual bounds rose (int2 at tt from 0.9e-6 to 3.2e-6), and its sndr_db moved
   from 82.55 to 82.01 dB at tt, within the scatter of one seed and one tone. The lowest corner is
   now ss_hot at 81.38 dB (``signoff sim signoff/kurvane.toml model``, all four corners).

3. Layout
---------

3.1 Pair dummies kept by LVS
   The first layout of kv_ota1 shorted each input-pair dummy's source and drain but tied its gate
   to vss. netgen kept those devices, so the layout did not match the schematic. Each dummy's gate now joins its own drain strip (dn1 or dn2), so all its terminals
   share one net and LVS drops it. The cost is a little capacitance on dn1 and dn2.

4. Modulator model
------------------

4.1 Equations
   ``kurvane/model.py`` runs the loop one clock cycle at a time. Every voltage is differential, d is
   the DAC level and e is each OTA's input at the end of p2. The integrator lines follow from charge
   balance at the summing node over one cycle, where k is the switched capacitance over Cint (b1 for
   the first integrator, c1 + a2 for the second) and cp the summing-node parasitic over Cint.

   ::

      v[n]    = +1 if y2[n] >= vc - (h/2) v[n-1], else -1
      d[n]    = 0.9 V x v[n]
      y1[n+1] = y1[n] + (1 - r1) (b1 (u[n] + s1[n]) - a1 d[n])
                      - (1 + cp1 + b1) e1[n+1] + (1 + cp1) e1[n]
      y2[n+1] = y2[n] + (1 - r2) (c1 (y1[n] + s2[n]) - a2 (d[n] + t2[n]))
                      - (1 + cp2 + c1 + a2) e2[n+1] + (1 + cp2) e2[n]
      e[n]    = vos + integral from 0 to y[n] of dy / A(y) + n[n]

   A(y) is the OTA's DC gain with its output held at y, so a gain that falls towards the swing edge
   gives both leakage and a distortion that grows with the signal. vos enters the first integrator
   exactly as an input offset. s1, s2 and t2 are the kT/C noise of Cs1, Cs2 and Cr2, and n is the
   OTA noise, each a seeded sequence. With ideal parts the model gives the same bits as the ideal
   loop (``modulate``), which the decimator's bench uses.

4.2 Parameters
   The model bench (``python3 -m kurvane.modelbench model``) simulates every block it needs at its
   own corner, through the corner's header and netlist, so kv_ota1 is its extracted netlist. The
   table below gives each parameter and its run. Every run is a deck under ``benches/``.

   ======================  ========================================================  =================
   parameter               run                                                       kind
   ======================  ========================================================  =================
   a1, b1, c1, a2          MIM sizes in the simulated kv_sc1 and kv_sc2, unit        schematic
                           capacitance from model_caps.sp at the corner
   A(y), vos (each OTA)    model_int1.sp, model_int2.sp: the integrator held in p2,  extracted (OTA1),
                           outputs walked over +-0.4 V per side in nine points,      schematic (OTA2)
                           gain at 10 Hz and OTA input at each
   r1, r2                  model_step.sp: residual at the end of the first p2 after  extracted (OTA1),
                           reset, bounded by the drift over its last sixth           schematic (OTA2)
   tau1, tau2              model_step.sp: exponential fit between 3% and 0.03%       extracted (OTA1),
                           of the step                                               schematic (OTA2)
   vc, h                   model_comp.sp: trip points of a 0.1 mV ramp each way      schematic
   kT/C (s1, s2, t2)       4kT/C a cycle per capacitor pair, at the corner's         computed
                           temperature and capacitance
   OTA white noise         .noise density at 1 MHz in the held runs, sampled as      estimate
                           density squared over 4 tau
   OTA flicker noise       .noise from 20 Hz to 4 kHz, fitted as K / f^ef above      estimate
                           the white floor
   cp1, cp2                0.07 (the architecture's Cp1 budget) and 0.10             design values
   ======================  ========================================================  =================

   The noise parameters are estimates, because ngspice has no periodic noise analysis. The step and
   comparator decks are shorter forms of int1_step and comp. model_step.sp runs at reltol 1e-4 with
   steps of at most 5 ns and records only the measured p2, and its settling time matched int1_step's
   (125.6 against 126.4 ns at tt). model_comp.sp ramps over +-0.45 mV in 20 cycles at reltol 1e-5,
   and read the same trip points as at 1e-6 (+-0.0019 mV at tt) in about half the time. The trip
   points are therefore known to the ramp's 0.1 mV step.

4.3 Results
   The table below gives the model bench at each corner (``signoff sim signoff/kurvane.toml model
   --corner C``, one corner after another, with kv_ota1 extracted and every other cell schematic).
   These runs came before the step deck gained the comparator load of note 2.12. The CI run after it
   read sndr_db of 82.01 (tt), 82.84 (ss_cold), 81.38 (ss_hot) and 81.72 dB (ff_hot), and the
   datasheet's tables come from that run.
   SNDR is for a -6 dBFS tone (0.45 V peak) on a coherent odd bin of 2^16 cycles, with noise from
   20 Hz to 4 kHz and seed 1. sndr_db is the worst of the four tones.

   =========================  ========  ========  ========  ========
   figure                     tt        ss_cold   ss_hot    ff_hot
   =========================  ========  ========  ========  ========
   SNDR at 516 Hz, dB         83.11     81.88     81.87     82.46
   SNDR at 1016 Hz, dB        82.55     82.76     82.83     81.41
   SNDR at 2016 Hz, dB        84.09     84.14     82.88     82.18
   SNDR at 3016 Hz, dB        83.04     83.24     84.32     82.43
   sndr_db, dB                82.55     81.88     81.87     81.41
   OTA1 gain, centre, dB      75.44     76.18     74.78     75.43
   OTA1 gain at 0.81 V, dB    64.32     65.13     48.92     60.98
   OTA1 white, nV/rtHz        14.5      12.3      16.7      16.7
   OTA1 .noise in band, V^2   8.2e-11   7.4e-11   9.1e-11   9.3e-11
   tau1, ns                   7.98      9.63      10.46     7.49
   r1                         3.2e-6    2.4e-6    6.1e-6    3.4e-7
   Cs1, pF                    2.000     2.243     2.243     1.769
   comparator hysteresis, mV  0.004     0.005     0.005     0.003
   bench time, s              114       110       85        87
   =========================  ========  ========  ========  ========

   The gain at 0.81 V differential (+-0.4 V per side) lies past the +-0.3 V per side that the
   project's own row holds, and falls to 48.9 dB at ss_hot. The -6 dBFS tone keeps y1 within about
   +-0.5 V differential, and over +-0.61 V the gain is at least 64.0 dB at every corner (ss_hot).

   At ff_hot, the worst corner, the in-band noise splits as follows (model parameters over the
   oversampling ratio, quantization from the ideal loop at the same tone): quantization 3.5e-10 V^2,
   Cs1 kT/C 8.7e-11, OTA1 sampled white noise 7.2e-11 and OTA1 flicker noise 9.0e-11, together
   6.0e-10 V^2 or 82.3 dB. The model reads 81.4 dB, since the second integrator's noise, the finite
   gain and the scatter of one seed and one tone add to that sum. The 86 dB stretch row is missed at
   every corner, as the architecture expects, since quantization alone is 84 to 85 dB.

4.4 Amplitude sweep and spectrum
   ``make sndr_plot`` runs the model at tt and at ss_hot, the corner where the model bench read the
   lowest SNDR in the last CI run, for a 1 kHz tone from -80 to 0 dBFS in 2 dB steps, and stops at
   the first level that overloads the loop. ``scripts/plot_sndr.py`` draws ``doc/sndr_amplitude.png``
   and ``doc/model_spectrum.png`` (the worst tone at -6 dBFS, ss_hot) from that run, so both plots
   are model figures with parameters from schematic cells and the extracted kv_ota1. The SNDR peaks
   at 82.2 dB (tt) and 82.1 dB (ss_hot), both at -6 dBFS, and falls to 78.4 and 78.0 dB at -2 dBFS,
   where the loop nears overload. An earlier run at tt and ff_hot, before note 2.12, peaked at
   82.5 and 82.9 dB.

4.5 Agreement
   The agreement bench (``python3 -m kurvane.modelbench agree``) runs benches/mod_dc.sp itself, with
   the stimulus, options and window of mod_dc, and the model from the transistors' own y1 and y2 at
   the first p1 after reset, at +half scale and without noise, since the transistor run is silent.
   The bitstreams part after a few cycles, as two runs of a chaotic loop do, but their weighted means
   agree. Figures below are from ``signoff sim signoff/kurvane.toml agree --corner C``, one corner
   after another, with kv_ota1 extracted.

   =====================================  =========  =========  =========  =========
   figure                                 tt         ss_cold    ss_hot     ff_hot
   =====================================  =========  =========  =========  =========
   transistor mean, cycles 40 to 240      0.500049   0.500049   0.500049   0.500245
   model mean, same window                0.499657   0.499853   0.500049   0.499657
   diff_pct_fs (limit 0.5)                0.039      0.020      0.000      0.059
   y1, y2 at the first p1, mV             0.4, 0.1   39.8, 0.0  -1.3, 0.0  0.3, -0.2
   bits that differ of 241                84         56         58         44
   block runs / kv_mod run, s             110 / 405  86 / 408   86 / 359   89 / 322
   whole bench, s                         519        496        448        414
   =====================================  =========  =========  =========  =========

   The model was run without noise from those states. Its largest difference, 0.059% of full
   scale at ff_hot, is a ninth of the 0.5% row.

4.6 Overload
   ``make overload_model`` builds the model from its own tt block runs and steps a DC input from 0.50
   to 1.00 of full scale in steps of 0.01, 2^16 cycles each without noise. The table below gives the
   largest level below which every level stays bounded. Bounded means both states within the
   supply (1.8 V differential). Usable means both within the swing over which the OTA gains were
   measured (0.806 V differential), where the model's gain holds. A rerun after note 2.12 gave the
   same levels.

   ===========================================  ===================
   figure (model, tt, make overload_model)      largest DC input
   ===========================================  ===================
   ideal loop, bounded                          0.90 FS (0.810 V)
   model, bounded                               0.90 FS (0.810 V)
   model, usable                                0.79 FS (0.711 V)
   ===========================================  ===================

   ``make overload_tran`` runs kv_mod at tt (schematic cells, kv_ota1 extracted) for 100 cycles at
   0.855 V (0.95 FS), asserts rst for 8 cycles while the input moves to +0.45 V, and measures the
   bitstream over cycles 40 to 240 after the second release. While overloaded, y1 reached 0.70 V
   and y2 1.43 V differential. At +half scale the ideal loop keeps them within 0.45 and 0.27 V, and
   at 0.95 FS it takes y2 to 3.5 V in the same 100 cycles. After the release the mean was 0.500049,
   an error of 0.0049% of full scale, the same as mod_dc, so rst restores the loop. The run took
   569 s.

4.7 Circuit slips that move the model
   The model takes its capacitor ratios and kT/C from the simulated netlist and its noise from the
   extracted OTA, so a slip in either reaches sndr_db. In a copy of the project with Cs1 drawn as
   22.2 x 22.2 um in kv_sc1 (about 1 pF, half its area), the model bench read 78.3 dB at tt and
   77.8 dB at ff_hot (``signoff sim signoff/kurvane.toml model`` in that copy, kv_ota1 extracted).
   a1 and b1 halve, and with them the loop's in-band gain a1 c1, so the shaped quantization noise
   rises by about 6 dB, while the kT/C of Cs1 doubles. A side run of the model in Python alone,
   with the tt block parameters and the OTA1 flicker density scaled, read 80.6 dB at four times the
   density and 79.4 dB at eight times, so an input pair and loads drawn at an eighth of their area
   would also fail the row. Neither slip is a planted fault. The planted fault of the model
   (fault_circuit_model) draws Cs1 at 9.95 um a side, so a1 = b1 fall to 0.020. In a copy with that
   patch applied, the model bench read 65.1 dB at tt (``signoff sim ... model --corner tt``, worst
   tone 516 Hz). It was not run at the other corners, nor through signoff's fault check.

5. Chopped first integrator
---------------------------

5.1 Summing-node load of the input quad
   The input quad must hold each path under 500 ohm over 0.35 to 1.3 V at both slow corners, and
   every path is weakest near 0.93 V at ss_cold, where both halves of its gate are nearly off. The
   sizes that meet it (NMOS 16/0.15 um, PMOS 39/0.35 um, switch_r 443.6 ohm at ss_cold) add 137 to
   258 fF to each summing node over that range (scratch decks at ss_cold and ff_hot, schematic), so
   Cp1 passes the architecture's 0.7 pF, of which the OTA's gates already take about 0.56 pF. That
   budget protects the settling of int1, and the chopper cost it at most 4.6 ns: a scratch copy of
   int1_step with the chopper lines held settled in 141.2 / 152.9 ns (ss_cold / ss_hot, straight)
   and 141.2 / 153.0 ns (crossed), against 140.1 / 148.4 ns without the chopper (kv_ota1
   extracted). The quads were not narrowed, because the 500 ohm budget leaves no room for it. The
   model keeps cp1 = 0.07, which enters only through the OTA's finite gain.

   In the CI run of int1_step_chop at ss_hot, the change of the quads at the end of cycle 0 (y1 at
   274.3 mV differential) moved the summing nodes by up to 152 mV differential and y1 by up to
   163 mV, 8 ns after p2d fell, while the OTA turned its output round. y1 was back within 4.4 mV
   40 ns after the fall of p2d and read 274.5 mV from 100 ns on, well inside p1, where kv_sc2 samples it. This is
   a read of one waveform, not a row.

5.2 Integration method of the offset bench
   int1_offset runs three transients of 44 us a sample. One tt run of its chop = 0 part gave the
   figures below (ngspice alone on copies of the deck, schematic cells with a stand-in that held the
   chopper lines straight, one thread each, some runs beside others).

   ====================================================  ==========  ===================
   setting                                               time        offset from drift
   ====================================================  ==========  ===================
   reltol = 1e-6, Gear, step cap 5 ns                    not run to  (stopped)
                                                         the end
   reltol = 1e-5, Gear, step cap 5 ns                    196 s       0.59 uV
   reltol = 1e-4, Gear, step cap 20 ns                   99 s        0.75 uV
   reltol = 1e-4, Gear, step cap 50 ns                   90 s        0.77 uV
   reltol = 1e-4, trapezoidal with xmu = 0.4, cap 20 ns  69 s        0.90 uV
   reltol = 1e-4, trapezoidal with xmu = 0.4             63 s        0.67 uV
   default tolerances, Gear                              39 s        3.19 uV
   default tolerances, trapezoidal with xmu = 0.4        19 s        0.61 uV
   ====================================================  ==========  ===================

   The damped trapezoidal rule at the default tolerances was taken first. In its 30-seed run
   (``signoff sim signoff/kurvane.toml int1_offset --corner tt -j 5``) seed 26 read 2.17 mV with
   chop = 1 while the others lay within 0.34 mV. In cycle 8 of that run the chopper lines changed
   to the crossed state 60 ns into p2 and back at the end of the cycle, so y1 lost 13.5 mV. Rerun
   under Gear from the same deck, seed 26 read -0.012 mV with no line moving outside its window.
   As with the comparator's SR latch (note 2.8), the rule lost the state of a latch, here the next-
   state latch of kv_modectl. The bench now integrates with Gear's method at the default
   tolerances, and seeds 4 and 8 read -0.317 and -0.255 mV under Gear against -0.339 and -0.267 mV
   under the damped rule, so the spread of the other seeds stands. A sample takes about 160 s.

5.3 Residual offset with chop = 1
   The architecture expects tens of microvolts from the input quad's charge-injection mismatch.
   The row offset_chopped (abs(mean) + 3 sigma within 0.2 mV over 30 seeds at tt) was missed by the
   first build, and note 8.2 gives the attempts that met it. Each attempt below ran ``signoff sim signoff/kurvane.toml int1_offset
   --corner tt`` on the schematic (kv_ota1 extracted) with the mismatch of each seed.

   =====================================================  =======  ==============================
   attempt                                                seeds    chopped offset
   =====================================================  =======  ==============================
   1. damped trapezoidal rule, cells of this release      30       -0.34 to +0.26 mV in 29 seeds;
                                                                   seed 26 lost a latch (note 5.2)
   2. Gear's method, cells of this release                30       mean 0.012 mV, sigma 0.146 mV,
                                                                   abs(mean) + 3 sigma 0.449 mV
   3. input quad at half its area (NMOS 8/0.15 um,        10       mean -0.041 mV, sigma 0.154 mV
      PMOS 19.5/0.35 um), Gear, in a copy of the project
   =====================================================  =======  ==============================

   The same runs of attempt 2 read 1.98 mV with chop = 0 (mean -0.24 mV, sigma 0.58 mV), so
   chopping takes out about three quarters of the spread. That chop = 0 spread of the first
   integrator alone is close to the whole modulator's in mod_offset in the same CI run (1.95 mV,
   mean -0.15 mV, sigma 0.60 mV), as expected when the first integrator sets the offset. With an ideal 1 mV source added at OTA1's input in a copy
   of the deck (no mismatch), the drift read -1.025 mV with chop = 0 and -0.004 mV with chop = 1, so
   the quads remove the OTA's own offset. Halving the input quad's area left the spread where it
   was, so the quad's own injection is not what remains. Two sensitivity runs without mismatch
   point at the switches of kv_sc1 instead: one PMOS of the input quad drawn 2% wider moved the
   chopped figure by -120 uV and the unchopped one by under 1 uV, while kv_sc1's p2 bottom-plate
   PMOS (XMxpp) drawn 2% wider moved both by about +50 uV. The charge that kv_sc1's switches leave on
   Cs1's bottom plate and the summing node lies outside the chopper, and their sizes are set by the
   R x Cs1 budgets of the Cs1 paths. The figure of attempt 2 is the best one.

5.4 Model of the chopped mode
   With chop = 1 the model flips the sign of OTA1's offset, flicker and white noise in odd cycles.
   The quads change in p1, when only Cint1 and the parasitic hold the summing node, so the OTA
   turns its output round until its own input balances again and y1 + (1 + cp1) e1 keeps its value:

   ::

      e1 = c[n] (A1^-1(c[n] y1) + n1),   c[n] = +1 in even cycles, -1 in odd ones
      y1' = y1 + (1 + cp1) (e1 - e1')     at each change of the quads, in p1

   The chopper's own residual, from the chop = 1 run of the int1_offset testbench at the corner
   (benches/model_offset.sp, no mismatch), is added at the input. The model bench also passes each
   bitstream through the reference sinc3 decimator (unbounded integers) and reads the SNDR of the
   last 512 words at 8 kS/s, in the base and the chopped mode.

5.5 Load of kv_modectl on p2d
   kv_modectl reads p2d with four small gates and p1 with one. Once the clock generator bench carried
   it, the gate charge on p2d read 4.94 fF at tt, 5.07 fF at ss_hot and 5.25 fF at ff_hot
   (``signoff sim signoff/kurvane.toml clkgen``), over the 5 fF that the comparator bench lumps on
   that line. The comparator bench now lumps 10 fF on p2d (1.25 times the largest load, rounded up
   to 5 fF, the rule of its other lines), and the row comp_bench_load_p2d follows it. The bench's
   first run with the chopper in kv_int1 had failed outright, because its kv_int1 instance lacked the
   four chopper lines.

5.6 Step fit under the planted model fault
   With Cs1 drawn for the wrong MIM density (the planted fault fault_circuit_model), the first
   integrator's step in the model's step deck is only 24 mV and settles with a time constant of
   about 3 ns. At the deck's 5 ns step cap only two or three points fell between 3% and 0.03% of
   the step, so the model bench stopped with "too few points in the linear part of the settling",
   and the sign-off run counted the fault as not caught, because the row gave no value. A step under
   50 mV does not slew the OTA, so its fit now starts at 30% of the step, and the fit needs four
   points again. With the fault applied in a copy of the project, the model bench then read
   65.4 dB at tt and 63.7 dB at ff_hot (``signoff sim signoff/kurvane.toml model --corner
   tt,ff_hot``). The base steps of 0.27 and 0.18 V keep the 3% bound.

6. Third-order cascade
----------------------

6.1 Cost of the cascade in the base transients
   Before the rest of the cascade was built, mod_dc at tt was run on the netlist with kv_int3, the
   second comparator and DAC driver and the output buffers in kv_mod (ord3 = 0, so the stage is held
   in reset), beside the same bench on the release before it. Both ran through ``signoff sim`` on one
   thread each, side by side, with three other runs sharing the machine (schematic cells with
   kv_ota1 extracted).

   ==========================  ==========  =================  =============
   netlist                     time        DC error           power
   ==========================  ==========  =================  =============
   release before the cascade  305 s       0.0049% of FS      152.8 uW
   with the cascade's cells    427 s       0.0049% of FS      167.8 uW
   ==========================  ==========  =================  =============

   The stage adds 40% to every base transient, less than the 1.6 to 1.9 times that the
   architecture's budget feared, and 15 uW, which the held OTA2 draws. The bits are those of the
   base netlist.

6.2 Cy3's sampling moved past the decision
   comp1 decides on y2 at the rise of p1, and p1d rises with p1. A Cy3 sampled on p1d would share
   its charge with y2 during the decision. kv_sc3 therefore makes its own sampling phase p1y, which
   rises once a current mirrored from vbn (about 1.1 uA) has run a node down after p1d rises, and
   falls with p1d, so the bottom plate still opens first. With one 50 fF unit on that node p1y rose
   only 23.6 ns after p1 at ff_hot and 28.2 ns at tt in the first cycle after reset, against the
   intended 40 ns. The OTAs' CMFB refresh capacitors meet vbn in p1 and lift it by up to 33 mV at
   the rise of p1 while the CMFB settles after reset (13 mV by cycle 5 at tt), which raises the ramp
   current, so the first cycles are the shortest. The node now carries 75 fF, and the clock bench
   reads 34.7 ns (ff_hot) to 65.9 ns (ss_cold) in the CI run at 8e19353 (schematic), against the comparator's 20 ns budget (rows cy3_delay,
   cy3_lead, cy3_gap). Every OTA tail on vbn sees the same kick after reset.

   A scratch deck with kv_int2 and kv_int3 as in kv_mod and y2 stepping down 90 mV a cycle to
   -0.63 V (not kept, it prints no figures) read the charge sharing at the four corners. When p1y
   rises, y2 moves by 310 mV (ss_cold) to 365 mV (ff_hot) and is back within 0.1% after 82 to 131 ns,
   at the latest 222 ns after p1 rises, of about 479 ns of p1. comp1 has long decided by then.

6.3 Word SNDR of the chopped cascade
   The model bench reads the chopped cascade's words at 82.63 dB (ff_hot) to 85.45 dB (ss_cold), each
   time at the 3 kHz tone, against the project's 86 dB row. Its stream Y reads 89.33 dB at tt, and
   the words at 0.5, 1 and 2 kHz read 92.19, 91.68 and 88.74 dB. Without noise the same model reads
   103.8 dB at 3 kHz, so the cancellation is not the limit. The sinc4 droops a 3 kHz tone by 8.5 dB,
   while the white kT/C and OTA1 noise of the first stage, flat over the band, lose only about 3 dB
   through it. The base mode's sinc3 loses about 3.8 dB in the same way.

   Three attempts were run in the model at tt, from the tt block runs of the model bench (scratch
   script, not kept), on the row's tones and measure:

   ===============================================  ==============================================
   attempt                                          words at 0.5 / 1 / 2 / 3 kHz, dB
   ===============================================  ==============================================
   as built                                         92.19 / 91.68 / 88.74 / 83.80
   first stage's kT/C halved (Cs1 and Cint1 twice)  93.45 / 92.96 / 90.05 / 85.16
   OTA1's white noise halved (twice its current)    93.38 / 92.83 / 89.86 / 85.09
   both halved                                      95.10 / 94.51 / 91.68 / 86.67
   3-tap droop compensator after the sinc4          89.75 / 90.55 / 90.67 / 87.96
   (-0.35, 1.7, -0.35 at 8 kS/s)
   ===============================================  ==============================================

   Halving both noise sources doubles the first stage's capacitors and the first OTA's power, and
   still leaves ff_hot, 1.2 dB below tt, short of 86 dB. A compensation filter after the sinc4
   meets the row at tt, but the decimator of the architecture, section 12.3, has none, and its
   words would no longer be the specified sinc4's. The unchopped cascade's words missed their 80 dB
   row at ff_hot (79.29 dB) and ss_hot (79.81 dB) for the same reason, with OTA1's flicker noise on
   top. The architecture, section 12.3, then added a 5-tap filter after the sinc4, which meets both
   rows (note 8.5).

6.4 Held network of the third integrator
   The model's held run of int3 would not settle while the charge of a cycle did not balance. It
   now takes int3_loop's network with both DAC bits at 1 and y2 at -0.63 V, where the charge of Cy3,
   Cq3 and Cr3 cancels, and its operating point is within 1.6 mV of the transient at tt (model
   bench, schematic).

6.5 Four boxcars and a third difference
   Four cascaded 51-cycle boxcars remove a third difference exactly only when the sums of r over
   successive 51-cycle blocks agree, for example for a 51-periodic r. For eight times the third
   difference of a random +-1 sequence the error is bounded by 64 / 51^3 (4.8e-4 of full scale),
   and 200 draws stayed under 1.1e-4. The measure's tests hold the exact case to 1e-14 and the random
   case to that bound.

6.6 Agreement in the chopped cascade
   agree3 at tt (model against transistors, schematic with kv_ota1 extracted, CI run at 8e19353)
   read 0.103% of full scale between the model (0.49995) and the transistors
   (0.50098). Most of it is the first stage's: the transistors' q1 alone reads 0.50083 through the
   triangular window, against 0.49985 for the ideal loop. The chopped first stage reads about 0.08%
   high on transistors at +half scale, which the model does not reproduce. This was not followed
   further, since the row allows 0.5%.

6.7 Comparator bench loads with the cascade
   kv_int3, the second DAC driver and the mode gates add gate load on the phase lines. The clock
   bench (``signoff sim`` at the four corners, schematic) read p2d at 10.98 fF at ff_hot against the 10 fF that the comparator bench lumped. p1d,
   p1db and p2db also passed their lumps, and most other lines kept less than the 1.25 margin.
   Every lump is again at least 1.25 times the largest load of the four corners, rounded up to
   5 fF (p1 50 fF, p2d 15 fF), and the comparator bench decides in 1.59 ns at ss_cold, as before.

6.8 Decimator changes met on the way
   The planted logic fault, a patch of kv_sinc3, no longer applied once the clamp acted on the
   new result register, so it was written again against the new RTL (dec_bench, RTL in Icarus on a scratch
   copy, reads 11 wrong words under it). Verilator's lint flagged the 2-bit levels widened inside the 7-bit expression
   of Y, and explicit size casts now give each term its width. In a hand run on the first cascade
   cases (from the ideal cascade), the DC case caught a dropped delay of q2 in only 4 of its 20
   words, because the sum of a first difference cancels over the window, while the tone case
   caught every word. With the cases from the model at tt, dec_bench reads 108 wrong words under
   that slip (fault_cancel).

6.9 p2 ahead of p2d at one crossing
   With the cascade stage on the phase lines, the time by which p2 falls ahead of p2d at ff, 1.9 V,
   -40 C with high passives fell from 1.65 ns to 1.41 ns (``make crossing_clkgen``, schematic),
   against the 1.5 ns that the clock generator's row holds at the sign-off corners (2.26 ns and
   more there in the CI run at 8e19353). kv_sc3's bottom-plate and summing switches load p2 and
   p2b, so p2 falls later against p2d. Note 7.8 gives the cause that the bench's step added and the
   longer p2d delay that now meets the bar there.

6.10 Faults in the new benches
   The first int3_gain deck measured ``v(y3p,y3n)``, a vector the run had not saved, so every
   measure failed and the figures were missing; the deck now forms y3 from the saved nodes first.
   The mode control bench loaded m3b with 5 fF, while in kv_mod it drives kv_sc3's mode gates
   (about 8 fF) over 10 fF of wire. The bench now carries 20 fF on m3b and 2 fF on m3, and its rows
   read the same at the four corners (``signoff sim`` modectl, schematic).

6.11 One run read on its waveforms
   The mod3_dc run at tt of the CI run at 8e19353 (chop = 1, ord3 = 1, +0.45 V, schematic with
   kv_ota1 extracted) was read on y1, y2 and y3. Over the run y3 stays within -0.59 and +0.59 V
   differential, y2 within -0.26 and +0.36 V and y1 within -0.82 and +0.69 V. In cycles 100 to 105
   y2 holds its value for the first 30 ns of p1, where comp1 decides, then dips by about a third
   when p1y connects Cy3 (0.187 to 0.123 V in cycle 100), and is back within 0.1 mV of its held
   value by 250 ns. The common mode of y3 sits at 0.895 to 0.896 V at the end of each phase, and
   moves down by up to 73 mV within a cycle of the window (0.16 V in cycle 0, just after reset)
   before the CMFB restores it. The comparator's input, p1y and the summing nodes were not saved in
   that run, so the decision itself was not read there.

6.12 Loads of the open-loop integrator benches
   The open-loop integrator benches (``benches/int_tb.inc``) keep the base netlist's loads on y2:
   10 fF of wire and no kv_int3. In kv_mod y2 now carries 15 fF of wire and the junctions of Cy3's
   open switches in the base mode. The first integrator's rows do not read y2, and the model's step
   of the second integrator is taken in p2, when Cy3 is off y2, so the benches were not changed.

7. Run time of the sign-off
---------------------------

7.1 Offset from the first integrator's charge balance
   mod_offset read the specification's offset through the triangular window over cycles 40 to 240,
   which resolves only about 0.4 mV at zero input and took 464 to 534 s of CPU a seed. It now runs
   the 8 reset cycles and cycles 0 to 24 (``cycles = 24.7``) with chop = 0, then ``alterparam chop
   = 1``, ``reset`` and the same run again on the same mismatch sample, and reads the charge balance
   of the architecture, section 9, over cycles 8 to 24 (N = 16). y1 and the summing nodes are read
   5 ns before p1 falls. In kv_sc1 Cint1's p unit lies between xn and outp, so x1 is
   v(xint1.xn) - v(xint1.xp). Cint1/Cs1 = 5 is counted in the netlist that ran, and Vref is the
   reference difference at the cell's pins over the window (0.89974 V through the bench's 50 ohm).

   The sign and scale were checked on the circuit at tt (``signoff sim`` with 1 mV of input, seeds
   1 and 2, schematic with kv_ota1 extracted): the figures moved by +1.008 mV with chop = 0 and by
   +1.015 and +1.016 mV with chop = 1. Reading 2 ns or 300 ns before the fall of p1 changed them by
   less than 0.1 uV, and windows from cycle 4 to 10, 8 to 16 cycles long, agreed within 17 uV.

   Five seeds were read both ways at tt (``signoff sim --samples 5``, schematic with kv_ota1
   extracted). The old figure is the 264-cycle deck of the release before, with its triangular
   post. The two runs of a seed share one draw: y1 at cycles 0, 8 and 24 and the first 24 bits are
   identical in the old record and the new chop = 0 record.

   ====  ======================  =====================  ==========  ================
   seed  old, triangular 40-240  new, balance 8 to 24   difference  new, chop = 1
   ====  ======================  =====================  ==========  ================
   1     -0.618 mV               -0.586 mV              +0.031 mV   +0.277 mV
   2     +1.500 mV               +1.404 mV              -0.096 mV   +0.112 mV
   3     -1.147 mV               -1.054 mV              +0.093 mV   -0.212 mV
   4     +0.441 mV               +0.532 mV              +0.091 mV   -0.264 mV
   5     -0.088 mV               +0.021 mV              +0.109 mV   -0.200 mV
   ====  ======================  =====================  ==========  ================

   Every pair agrees within the triangular window's 0.4 mV. A sample of the new deck took 121 to
   133 s of CPU, of which the chop = 1 run took 60 to 62 s, against 464 to 534 s for the old deck
   (load of 4 to 7 on the 8 cores). The chopped figures of these five seeds already give 0.774 mV
   (|mean| + 3 sigma), against the project's 0.2 mV, as expected while kv_sc1's gates stay outside
   the chopper (design review, section 5, B1).

   The old deck's post failed when run inside ``signoff sim`` from a configuration outside the tree,
   because ``python3 -m`` puts the working folder ahead of PYTHONPATH, so the old post line met the
   new package. The old figures above were read from the same records by the old package, run by
   hand.

7.2 One modulator transient a corner
   mod_dc and mod3_dc are command benches (``python3 -m kurvane.modelbench``). Each runs its
   transient once, with the model's block decks beside it on a second thread, and prints the DC
   error, the power and the model's agreement from that one run. The agreement benches, which ran a
   second transient of each, are gone. At tt (``signoff sim``, schematic with kv_ota1 extracted,
   before the stage's power-down of note 7.7) mod_dc took 484 s for its transient and 93 s for the
   blocks, and mod3_dc 598 s and 172 s. mod_dc read 0.0049% of full scale and 0.0196% against the
   model, mod3_dc 0.098% and 0.103%.

   Before the rest was built, the chopped cascade's mod3_dc was timed at ss_cold on the full netlist
   (``signoff sim``, 256 cycles after reset, three other runs on the machine): 596 s of CPU, with
   0.088% of full scale and 153.3 uW. Every modulator deck now stops once cycle 241's p1 is over
   (``cycles = 241.7``), 6.5 periods earlier than before, since the window ends at cycle 240.

7.3 int3's charge balance
   The boxcars take q2's term out of Y, so no DC row sees the second stage. mod3_dc and mod_ord3_dc
   print its charge balance over cycles 40 to 240 in units of 0.9 V:

   ``r = (y3[241] - y3[40]) / 0.9 V - b3 sum (s q1 - 10 s y2 / 0.9 V - q2)``

   with y2 and y3 read 5 ns before p1 falls, where Cy3 ends its sample, and b3 = Cr3/Cint3 = 0.4 and
   s = Cq3/Cr3 = 1/8 counted in kv_sc3. The architecture, section 12.4, writes the y3 term divided by
   b3 instead, but the figures it gives for that row are those of the form above: in the ideal
   model a stage held off reads 82.95 here (207.4 in the written form), a Cq3 on chopped levels -5.0
   (-12.5), and the worst of 200 draws with 2% ratio errors and a leak of 5e-4 reads 0.31 (0.77,
   past the 0.5 bar). The bench follows the form that its bar was set for.

   At tt (schematic, kv_ota1 extracted) mod3_dc read 0.00047 and mod_ord3_dc 0.00048. In a copy of
   the tree with m3 and m3b swapped at kv_modectl's outputs in kv_mod, mod_ord3_dc at tt read
   r = 83.54, with q2 stuck at +1 and y3 at 0, while its DC error (0.024% of full scale) and power
   (167.9 uW) passed. That run is recorded here and is not a planted fault, since a fault on a
   modulator transient would cost the fault stage about nine minutes.

7.4 Block decks of the model side by side
   The planted model fault reruns the model bench at four corners in series. Its block decks now run
   three at a time: at tt the bench took 81.9 s against 187.8 s before, for 187 s of CPU against
   185 s and the same 167 figures (``signoff sim``). The SNDR runs take 10 s of it.

7.5 Comparator and step benches
   The comparator bench ran 66 cycles at reltol 1e-6, and its up and down ramps gave trip points
   that the model bench reads again from its own ramp deck at every corner, while its rows read only
   the decisions of cycles 2 to 5. It now stops after cycle 5: 14 s at tt against 164 s, with a
   decision of 1.09 ns (``signoff sim``, schematic).

   int1_step_chop's straight cycle repeated int1_step's step, since cycle 0 of chop = 1 runs with
   every switch of the base mode. One int1_step run with chop = 1 now reads both: 152.7 ns
   straight and 153.9 ns crossed at ss_hot, as the two benches did in the CI run at 8e19353.

7.6 Device bypass on the DC runs
   ``.options bypass=1`` lets ngspice skip the evaluation of devices whose terminals have not moved.
   Each DC bench was run at tt with and without it, side by side, all ten runs at once on the 8 cores
   (``signoff sim``, schematic with kv_ota1 extracted, the tree with the stage's power-down of
   note 7.7). Times are the transient's wall time in the command benches and the run's CPU time in
   the plain decks.

   ===========  ==============  ======================================  ======================================
   bench        time, default   default: error / power / other          bypass: error / power / other
                / bypass
   ===========  ==============  ======================================  ======================================
   mod_dc       745 / 619 s     0.0049% / 153.85 uW / diff 0.0196%      0.0049% / 153.86 uW / diff 0.0196%
   mod_neg      550 / 412 s     0.0049% / 153.85 uW                     0.0147% / 153.86 uW
   mod_chop_dc  613 / 445 s     0.0833% / 155.14 uW                     0.0833% / 155.14 uW
   mod_ord3_dc  650 / 483 s     0.0071% / 169.39 uW / r 3.0e-6          0.0091% / 169.51 uW / r 0.0015
   mod3_dc      805 / 658 s     0.0998% / 170.65 uW / diff 0.110%,      0.1047% / 171.04 uW / diff 0.112%,
                                r 0.00059                               r -0.00089
   ===========  ==============  ======================================  ======================================

   Bypass takes 17 to 27% off each run. As in the earlier run of the tool notes, the states drift
   apart by tenths of a millivolt in y1 and a few millivolts in y2 by cycle 40, and the bits part
   after about a hundred cycles (at cycle 119 in mod_dc, in a run before note 7.7), so the
   trajectories differ while their means do not. Every change above is within what the window
   resolves at half scale (a random start within half of full scale moves the ideal loop's
   triangular mean by up to 0.07%, the architecture, section 2), and power moves by 0.23% at most.
   The five DC benches therefore run with bypass (benches/mod_run.inc). The CI run at 1a065ae read
   the same DC, power and agreement figures at tt as the bypass runs above.

   mod_offset was tried the same way on its first five seeds (``signoff sim --samples 5``, bypass in
   a scratch copy of the deck), against the CI run at 1a065ae. Seed 1 read -0.547 mV against
   -0.584 mV, seed 2's chopped figure 0.073 mV against 0.123 mV and seed 5's -0.148 mV against
   -0.205 mV. Moves of 30 to 60 uV are far beyond the charge balance's resolution of about 10 uV,
   so mod_offset and every block bench keep the default. The DC runs later dropped bypass as well
   (note 8.4).

7.7 The idle stage powered down
   With ord3 = 0 the held OTA2 of kv_int3 drew about 15 uW. kv_sc3 now passes the OTA's NMOS
   cascode, PMOS cascode and load lines (vcn3, vcp3, vbp3) through switches that m3b opens in the
   base mode, and pulls them to vss, vdd and vdd, so no branch of that OTA conducts and the reset
   gates and CMFB capacitors hold its outputs. mod_dc at tt read 153.85 uW against 167.91 uW, with
   the same bits and DC error (``signoff sim``, schematic with kv_ota1 extracted).

   The tail line was first pulled to vss as well. The CMFB then refreshed its capacitors to 0 V
   through the base mode, and at the reset that enables the stage y3's common mode jumped to 1.63 V
   and was still 96 mV high at cycle 0 at tt, falling by only a fifth a cycle. The tail now stays on
   vbn, where it carries no current because the cascodes are off, and the CMFB keeps its charge:
   y3's common mode at cycle 0 reads 0.896 V (tt, ss_cold) and 0.902 V (ff_hot), against 0.898 V
   with an OTA that is never off. The idle current is the same in both versions within about
   0.1 uA. In scratch decks built from int3_gain's circuit (plain ngspice, not kept) the switched
   lines were within 6.2 mV of their final values a quarter cycle after m3b fell and within 0.8 mV
   after 1.25 cycles, at tt, ss_cold and ff_hot, well inside the 8 reset cycles.

   A minimum switch on vcn let the cascode gates follow the common mode, and int3's CMFB margin at
   ss_cold fell from 56.3 to 54.6 deg. The PMOS half of that switch is 2 um wide, and the margin
   reads 56.3 deg again (int3_loop, ``signoff sim``). With the minimum switch one mod_ord3_dc run at
   tt failed its post: the second comparator decided 0 on y3 = -255 mV in cycle 205, turned to 1
   about 70 ns later as p1y closed, after an 8 ns time step, and back before p1 fell. An input of
   that size cannot be decided both ways, so this reads as the SR latch losing its state in the
   integration, as in note 2.5, but it was not proven. The final cell passed at tt (0.0071% of full
   scale, 169.4 uW). The bitstream measure fails on such a bit, so a recurrence would show as a
   failed run, not a wrong figure.

7.8 p2 ahead of p2d
   The clock bench steps at most 1 ns, so around the p2 and p2d edges its points lie up to 0.45 ns
   apart, and linear interpolation between them makes the edges look slower and p2's head start
   shorter. In a scratch copy of the bench with a 0.1 ns step, the circuit of note 6.9 read 1.88 ns
   at ff, 1.9 V, -40 C with high passives (1.41 to 1.61 ns with the bench's step), and its p2 and p2b
   edges took 0.2 ns, so stronger p2 drivers could gain about 0.1 ns at most. XM55, the long device
   that delays only the fall of p2d, is now 18 um long instead of 13 um. The head start reads
   2.35 ns at that crossing with the bench's step (2.62 ns with the fine step) and 3.1 to 5.1 ns at
   the four sign-off corners, and every other clock row holds at the corners and the eight crossings
   (``signoff sim`` of signoff/kurvane.toml and of review/crossings.toml, schematic). The fine step
   would take the clock bench from about 1 to 7.6 minutes a corner, so the bench keeps its step, and
   the 1.48 ns edge time that several rows quote is the bench's reading, about three times the edge
   that the fine step shows.

7.9 Two runs read on their waveforms
   The mod_dc run at tt of the CI run at 1a065ae (base mode, schematic with kv_ota1 extracted) was
   read on the held stage. With the OTA's bias off, y3's common mode moves between 0.79 and 0.89 V
   within a cycle and its difference between -37 and +10 mV at the switch edges, from cycle 0 to
   cycle 240, while the reset gates short the pair. The second comparator's clock is stopped and
   dout2 stays at 0 V, so neither reaches the loop, and Cy3's switches stay open on y2.

   The chop = 1 run of mod_offset's seed 1 in the same CI run was read where the charge balance
   reads it, 5 ns before p1 falls. At zero input the bits alternate, so y1 sits near zero at the
   end of every even cycle: -0.98, -0.54, -0.09 and +0.33 mV at cycles 0, 8, 16 and 24, while x1
   moves from -0.551 to -0.538 mV between cycles 8 and 24 and the summing nodes' common mode sits
   at 0.853 V. The drift of d over the window is what the measure turns into the 0.27 mV of that
   seed.

7.10 A meter of its own on kv_modectl
   The power-by-block deck (``make power_blocks``, scripts/power_deck.py) had lost its ord3 pin
   when the cascade joined kv_mod, and it now sets ord3 and the run length. On a fresh clone it then
   ran at tt and gave 153.9 uW in all, 0.42 uW for the held kv_int3. Its meters group every
   instance whose name starts with XMo with the output buffers, so kv_modectl (XMODE) shares their
   meter. A meter of its own for XMODE stopped the same run at 1.19 us, during the supply ramp,
   with "Timestep too small", although it adds only a 0 V source in series with that cell's vdd.
   That was not followed further. The meter stays shared, and the datasheet's table names both
   cells on that line.

8. Modes completed
------------------

8.1 The sampling branch inside the chopper
   Each Cs1's p2 gate now joins its plate to the OTA's own input (gp or gn, on the OTA side of the
   input quad) instead of the summing node, and a second p1d gate on each Cs1 samples the other
   input while the quads are crossed. kv_modectl gates p1d with the chopper lines into p1d1 (straight)
   and p1d2 (crossed) with their complements, and forms Cs1's own select lines (selcp, selcn) from
   the first kv_dacdrv's selp and seln, so that they take the other bit in the crossed state. Both sets change only while p1d or p2d is
   low, since ch1 and ch2 move only between the fall of p2d and the rise of p1, and with chop = 0
   ch2 stays low, so the crossed gates stay off. Gating in kv_modectl needs only the chopper lines
   and p1d, which it already holds. kv_sc2's Cr2 and kv_sc3's Cq3 stay on the first kv_dacdrv.

   The p2 path now holds the DAC switch, the p2 gate and the input quad in series. At the old gate
   size it read 5.19 ns at ss_cold against 5 ns, so the p2 gates are half as wide again (9 and
   24 um), and the path reads 4.27 ns at ss_cold and 3.37 ns at ss_hot in both states and both bits
   (switch_r, schematic). The gating takes 12 devices in kv_modectl against 16 in kv_clkgen and lags
   p1d by 0.3 to 0.56 ns. The select lines are an AOI22 and an inverter each (selcp = ch1 selp +
   ch2 seln). kv_modectl gained 32 MOSFETs, kv_sc1 4 and kv_chop1 26 with attempts 2 and 3 below.
   The wider p2 gate loads p2 and p2b more, so the comparator bench's lumped loads rose to 70 and
   120 fF, and the clock bench reads 54.6 and 95.3 fF on them at ff_hot. A copy with the crossed p1d gate on the same input as
   the straight one (tests/faults/cs1_crossed_input.patch) reads the crossed p1 path open and fails
   cs1_path_p1_crossed.

8.2 Chopped offset, three attempts
   Each attempt ran mod_offset over the 30 seeds at tt (``signoff sim --samples 30``, schematic with
   kv_ota1 extracted). The figure is abs(mean) + 3 sigma.

   ==========================================  ==================  ===================  ================
   attempt                                     chop = 1: mean,     chop = 1, figure     chop = 0, figure
                                               sigma
   ==========================================  ==================  ===================  ================
   CI at 1a065ae, branch outside the chopper   -0.026, 0.18 mV     0.576 mV             1.89 mV
   1. Sampling branch inside the chopper       -0.051, 0.130 mV    0.442 mV             1.44 mV
   2. Input quad split, wide gates gated       0.003, 0.075 mV     0.228 mV             2.13 mV
   3. Narrow gates at a tenth of the wide      0.003, 0.051 mV     0.157 mV             2.14 mV
   3 with the output quad of note 8.3          0.0004, 0.060 mV    0.179 mV             1.92 mV
   ==========================================  ==================  ===================  ================

   The first attempt took Cs1's own gate charge inside the chopper. Runs without mismatch with one
   device drawn 2% wider then moved the chopped figure by -0.151 mV (input quad PMOS) and +0.096 mV
   (input quad NMOS), against 0.003 to 0.024 mV for the p2 gate, the bottom-plate gate, the input
   gate and the output quad. What stayed outside was the input quad's own switching charge: the half of a quad gate's channel charge that stays on the OTA
   side is carried to the other summing node at every swap, so its mismatch keeps one sign. In the
   second attempt each input path became a wide gate on lines gated with p1 + p2 beside a narrow
   gate on the chopper lines. The wide gates open at the fall of p2 and close at the rise of p1, so
   only the narrow gates (a fifth of the width) break and make at the swap. The third made the
   narrow gates a tenth of the wide ones. The wide gates now switch in every cycle in the base mode
   as well, and the base offset grew from 1.44 to 2.14 mV, within the 5 mV row and the 3 mV stretch.
   The last line is the released circuit, read in the CI run at e08fe12 (the added devices draw
   other mismatch samples, so its seeds do not pair with the attempts'). The quads' lines and the
   wide gates' order are rows of the modectl bench.

8.3 Gain error of the chopped modes
   With chop = 1 the loop read about 0.18% more than its input at every level, with the input's
   sign (mod_chop_dc read 0.083% of full scale at +half scale through the window). The first
   integrator's charge balance over cycles 40 to 239 gave the error per cycle, in straight and
   crossed cycles alike, proportional to y1 (4.99 mV at the input per volt of y1 at +half scale),
   and arriving between the end of p2 and the end of p1. When the output quad opened, its channel
   charge, which depends on y1, lifted y1 by about 27 mV, and Cint1 moved the floating summing
   nodes with it. The input quad was still turning off at that moment, so the OTA's gates (about
   0.65 pF) took a share of that step and carried it to the other side at the swap. Since the mean
   of y1 follows the input in the loop, the charge read as a gain error.

   The output quad now runs on copies of the chopper lines two inverters late, so it opens only
   after the input quad is off (kv_chop1, 16 devices). The table gives the error before and after,
   from study decks built on mod_tb.inc (``signoff sim`` at tt, schematic with kv_ota1 extracted, on
   the tree before the sampling branch joined).

   ======  ==========================  ===========================
   vin     chop = 1 before: window,    after: window, balance
           balance (% FS)              (% FS)
   ======  ==========================  ===========================
   -0.45   -0.1225, -0.093             -0.0049, +0.0027
   -0.225  -0.0662, -0.045             -0.0074, +0.0003
   +0.225  +0.0466, +0.044             -0.0123, -0.0027
   +0.45   +0.0833, +0.091             +0.0049, -0.0023
   ======  ==========================  ===========================

   The same run without device bypass read the same error (0.821 against 0.820 mV at the input). The
   new row dc_tracking_chopped_negative runs mod_chop_neg at -half scale at tt.

8.4 Device bypass dropped
   After the output quad's change, mod3_dc at tt failed its post: 50 ns into p1 of cycle 106, with
   y3 steady at +85 mV, ngspice took a 5.2 ns step and the second comparator's SR latch came to rest
   at its midpoint (0.88 and 0.90 V), where the skipped device updates held it, so dout2 changed
   within its cycle. The same deck without bypass ran clean. An input of 85 mV cannot hold a latch
   at its midpoint, so this is the integration, as in notes 2.5 and 7.7. Every modulator DC run now
   runs without bypass (benches/mod_run.inc), at about a quarter more CPU time (note 7.6).

8.5 The cascade's droop filter
   kv_sinc3 ends its cascade path in the 5-tap filter of the architecture, section 12.3, built from
   adders and shifts on the sinc4's words (doc/decimator.rst). The reference decimator and the
   model carry the same filter bit for bit. The model bench at each corner (schematic block decks,
   on the tree before the sampling branch joined) read the chopped cascade's words at 88.47 dB
   (ff_hot) to 91.01 dB (ss_cold) against 86 dB, and the unchopped cascade's at 85.37 to 87.41 dB
   against 80 dB, at 3 kHz except the chopped cascade at ss_cold (1 kHz). At 1 kHz the chopped
   cascade's words fall from 91.65 to 89.66 dB at tt, since the filter lifts the noise folded near
   4 kHz. The filter adds two words of latency, 87 flip-flops and 29% of cell area, and the routed
   block's highest clock falls from 36.8 to 31.5 MHz, against 1.024 MHz (doc/decimator_flow.rst).

   Making the cascade cases through the filter (``make dec_cases``) re-exported
   tests/cases/model_tt.json from the circuit of the time, which had drifted since the cases were
   last made, and the bits of three cascade cases changed. The cases compare the RTL with the
   reference, so their bits need not follow the circuit.

8.6 Failures met while building the branch
   The first names of the gated lines (p1ds and the like) clashed with a node of the held sources,
   and switch_r's operating point failed. They are p1d1 and p1d2. In int1_net.inc a parameter
   written in braces inside a B-source expression ({1 - crossed} times a voltage) made the whole
   expression a constant 1 V, which moved the held int1 operating point to 1.015 V for one mod_dc
   run (agreement 0.059%). The expressions use bare parameters.

   The held operating points of int1_loop_cross and ota1_ac at ss_hot now read 4.21 mV from their
   transients against 5 mV (3.46 mV before), the thinnest margin of the first integrator's rows.
   Side by side on a quiet machine, one mod_offset transient took 87 s against 66 s before the
   branch and mod_chop_dc 601 s against 406 s. The iterations rose by 10% and the matrix load time
   by 23%, in step with the added devices and time points.
