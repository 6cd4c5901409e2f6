Kurvane sinc3 decimator
=======================

1. Design
---------

kv_sinc3 (``rtl/kv_sinc3.sv``) turns the modulator's bitstream into 22-bit words at 8 kS/s. In the
base mode it is a sinc3 decimator by 128 in the Hogenauer form: three integrators run at the
1.024 MHz modulator clock, and three combs with a delay of one output sample run once every 128
clocks. The bit is taken as +1 when din is 1 and as -1 when it is 0. The DC gain is 128^3 = 2^21, so
a full-scale input gives +-2^21, and +2^21 is one code beyond the largest 22-bit word. Every register
therefore wraps, and only the final result is clamped to 22 bits. Wrapping inside a Hogenauer
decimator is harmless because the true result always fits in the registers.

In the cascade mode (ord3 = 1 at reset) the decimator takes the second stage's bit on din2 and forms
the cascade's sample Y, which cancels the first stage's quantization noise (the architecture,
section 12.2). Y is odd and lies between -33 and 33, so it is a 7-bit signed input. A fourth
integrator and a fourth comb make a sinc4 by 128 with a gain of 2^28, and the result is shifted right
by 7 to the base mode's full scale of 2^21 before the same clamp. The shift rounds toward minus
infinity, which moves the mean by half a code (0.2 uV). The registers carry 35 bits, which hold
33 x 2^28, the largest result that any 7-bit input can give. The shifted result then passes a
droop filter at the output rate (section 1.1) before the clamp. With ord3 = 0 the fourth integrator,
the fourth comb's delay, the delayed bits and the filter's history stay at zero, and the words are
exactly those of the sinc3.

The recursions below are those of the RTL and of its reference model (``kurvane/sinc3.py``), with
x[n] the sample taken at clock edge n and k counting output words. In the base mode x[n] = q1[n], the
bit +-1 on din, and the combs end at c3. In the cascade mode x[n] = Y[n] from q1 on din and q2 on
din2, and the result is c4 shifted and filtered.

::

    Y[n]    = q1[n-1] - 8 (q2[n] - 2 q2[n-1] + q2[n-2])
    i1[n+1] = i1[n] + x[n]        c1[k] = iN[128k + 127] - iN[128k - 1]   (N = 3 or 4)
    i2[n+1] = i2[n] + i1[n]       c2[k] = c1[k] - c1[k-1]
    i3[n+1] = i3[n] + i2[n]       c3[k] = c2[k] - c2[k-1]      word[k] = clamp(c3[k])
    i4[n+1] = i4[n] + i3[n]       c4[k] = c3[k] - c3[k-1]      s[k]    = floor(c4[k] / 2^7)
    w[k]    = floor((s[k] - 4 s[k-1] + 14 s[k-2] - 4 s[k-3] + s[k-4]) / 8)    word[k] = clamp(w[k])

The same result is the convolution of the samples with three (or four) 128-tap boxcars, 382 taps
summing to 2^21 (or 509 taps summing to 2^28), which the tests of the reference check. Reset clears
every register and the decimation count, so the history before reset counts as zero input. The
delayed bits q1[n-1], q2[n-1] and q2[n-2] reset to zero as well, not to +-1, so the first two
samples of Y after reset are partial (Y[0] = -8 q2[0], Y[1] = q1[0] - 8 (q2[1] - 2 q2[0])).

1.1 Droop filter of the cascade words
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The sinc4 takes 8.4 dB off a 3 kHz tone but only about 3 dB off the first stage's white noise, so
the cascade's words lose SNDR at the top of the band. The cascade path therefore ends in a symmetric
5-tap FIR at 8 kS/s, with unity gain at DC and taps that are sums of powers of two:

::

    w[k] = (s[k] + s[k-4]) / 8 - (s[k-1] + s[k-3]) / 2 + 7 s[k-2] / 4

It needs no multiplier. The sum is formed in eighths with adders and shifts (14 s = 16 s - 2 s) and
shifted right by 3, which rounds toward minus infinity. The filter acts on the strobe's own sinc4
result s[k] and on four registers holding s[k-1] to s[k-4], so the words keep their strobe edges
and the filter adds two words (250 us) of group delay. The registers load only in the cascade mode,
and reset clears them, so the first words after a reset are filtered from zeros.

The widths follow from the largest result that any two bitstreams can give. The sinc4's taps sum to
2^28 on q1, and the absolute values of their second difference sum to 43692 on 8 q2, so s stays
within +-(2^21 + 2731) and is held in 23 bits. The sum in eighths is at most 24 times that, which
27 bits hold, so no word wraps for any input, and the reference works with unbounded integers and
agrees exactly. An in-band input stays well inside these widths: a step to 0.86 of full scale
peaks at 0.909 of full scale, and the filter's largest gain, 3 at 4 kHz, meets a tone that the sinc4
has already lowered by 15.7 dB.

The gain of the words at the model bench's tones is given below, from the reference's taps
(``make decimator_response``, which also draws ``doc/decimator_response.png`` over 0 to 4 kHz).

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Tone
     - sinc3, ord3 = 0
     - sinc4 alone
     - sinc4 and droop filter, ord3 = 1
   * - 500 Hz
     - -0.17 dB
     - -0.22 dB
     - -0.20 dB
   * - 1 kHz
     - -0.67 dB
     - -0.90 dB
     - -0.53 dB
   * - 2 kHz
     - -2.74 dB
     - -3.65 dB
     - -0.13 dB
   * - 3 kHz
     - -6.33 dB
     - -8.44 dB
     - -0.64 dB
   * - 4 kHz
     - -11.77 dB
     - -15.69 dB
     - -6.15 dB

The filter lifts the folded third-order noise near 4 kHz as well. Without circuit noise the
ideal cascade's words read 101.9 dB at -6 dBFS and 1 kHz in the model (2^16 cycles) against 109.8 dB
through the sinc4 alone, so the quantization noise stays well below the circuit's own noise. In
the model bench (``signoff sim signoff/kurvane.toml model`` at tt, ff_hot, ss_hot and ss_cold), the
worst words of the chopped cascade read 88.47 dB and those of the unchopped cascade 85.37 dB, both
at ff_hot and 3 kHz, where the sinc4 alone gave 82.65 dB and 79.27 dB.

2. Ports
--------

The ports of kv_sinc3 are listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 10 8 70

   * - Port
     - Direction
     - Width
     - Function
   * - clk
     - in
     - 1
     - Modulator clock, 1.024 MHz. Every register is clocked on its rising edge.
   * - rst
     - in
     - 1
     - Synchronous reset, active high, the same sense as the modulator's rst.
   * - din
     - in
     - 1
     - Modulator bit (dout of kv_mod, q1), 1 for +1 and 0 for -1.
   * - din2
     - in
     - 1
     - Second stage's bit (dout2 of kv_mod, q2), 1 for +1 and 0 for -1. Used only in the cascade
       mode.
   * - ord3
     - in
     - 1
     - Mode, sampled only while rst is high. 0 gives the sinc3 words of the base mode, exactly, and
       1 the cascade's sinc4 words through the droop filter. A change outside reset takes effect at
       the next reset.
   * - word
     - out
     - 22
     - Two's-complement result, clamped to -2^21 ... 2^21 - 1, so a full-scale run of ones reads
       2^21 - 1. Held between strobes.
   * - valid
     - out
     - 1
     - High for one clock cycle when a new word is loaded, once every 128 cycles (8 kHz).

The architecture (section 10) gives the decimator an active-low reset. kv_sinc3 takes rst active
high instead, so that one line resets the modulator and the decimator together.

3. Timing and word format
-------------------------

Counting the first rising edge with rst low as edge 0, the words are loaded at edges 127, 255,
383 and so on in both modes, and valid is high from each of those edges to the next. In the base
mode the word loaded at edge n covers the bits taken at edges n - 384 to n - 3, so the newest bit
reaches the output three clock cycles after it was taken. The first three words after a reset are
partial, because their window reaches back before the reset. The fourth word is the first that is
settled. A constant input gives +-2^21 from the fourth word on (2^21 - 1 after the clamp), and the
third word reads +-(2^21 - 1) since it lacks only the oldest tap.

In the cascade mode the fourth integrator adds one edge, and the droop filter four words. The word
loaded at edge n covers Y at edges n - 1024 to n - 4, that is q2 taken at edges n - 1026 to n - 4
and q1 at edges n - 1025 to n - 5, and its group delay is 256 edges longer than the sinc4's alone.
The sinc4 settles at the fifth word and the filter at the ninth, so the first eight words after a
reset are partial. With both bits held at 1 the sinc4 reads 77711, 1010304, 2000367, then 2^21, and
the words read 9713, 87432, -119112, 991137, 2218772, 2009688, 2085053, then 2^21. The fifth word and
those from the eighth on are clamped to 2^21 - 1.

The word is the weighted mean of the samples scaled by 2^21, in both modes. Full scale of the modulator (0.9 V
differential) is 2^21, so one code is 0.43 uV differential, and a half-scale DC input reads
2^20 = 1048576 once settled. The table below gives a few codes.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Input (bit density of ones)
     - Settled result
     - Word
   * - all ones (1.0)
     - 2^21
     - 2^21 - 1 = 2097151 (clamped)
   * - three ones in four (0.75)
     - 2^20
     - 1048576
   * - half ones (0.5)
     - 0
     - 0
   * - all zeros (0.0)
     - -2^21
     - -2097152

4. Verification
---------------

4.1 Self-checking bench (dec_bench)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``benches/dec_tb.sv`` drives kv_sinc3 in Icarus (``iverilog -g2012``) from a case file and writes
every strobe with its clock edge and the word in binary, followed by an end line with the number of
cycles it ran. ``python3 -m kurvane.decbench bench`` compiles the bench, runs each case, and
compares every word with the reference, which works with unbounded Python integers and applies the
same shifts, droop filter and clamp. A word counts as an error when it differs, holds an X or Z bit, is missing, or
is strobed at an edge where the reference has none. The command prints ``errors`` and ``words`` (the
number of reference words compared) and fails, printing no figures, when a simulation output is
missing, unreadable or ends early.

A case file holds one symbol for each rising clock edge, as the table below gives. Lines starting
with # are comments. The base mode's files hold only r, 0 and 1.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Symbol
     - Cycle
   * - r, R
     - rst high with ord3 = 0 or 1, din and din2 low
   * - 0, 1, 2, 3
     - rst low, din = the symbol's low bit, din2 = its high bit

The bench holds ord3 at the value of the last reset symbol while rst is high and drives it to the
other value between resets, so a mode taken outside reset shows as wrong words.

The cases are in ``tests/cases/`` and are written by ``scripts/dec_cases.py`` (``make dec_cases``).
The base mode's tone and DC bitstreams come from the ideal loop of the model
(``kurvane.model.modulate`` with the loop ``IDEAL``). The cascade cases take both bits from the
model of the cascade at tt without noise, with the parameters of the model bench's block runs at
tt, which ``make dec_cases`` exports to ``tests/cases/model_tt.json`` (``python3 -m
kurvane.modelbench export``) before it writes the cases. One function of the script,
``cascade_bits``, supplies them. Each case opens with four reset
cycles, as the table below lists.

.. list-table::
   :header-rows: 1
   :widths: 22 54 12 12

   * - Case
     - Content
     - Cycles
     - Words
   * - dec_tone
     - -6 dBFS tone at 1 kHz
     - 4100
     - 32
   * - dec_dc
     - +half-scale DC input (+0.45 V)
     - 2564
     - 20
   * - dec_runs
     - runs of ones and zeros of 6, 6, 5 and 5 words (the last two 60 cycles longer), so the
       result reaches +-2^21
     - 2940
     - 22
   * - dec_reset
     - tone and DC segments, each started by a reset pulse of 1 to 5 cycles at a different phase
       of the decimation count, the loop restarting from zero after each
     - 4413
     - 32
   * - dec_cascade_tone
     - -6 dBFS tone at 1 kHz, cascade mode
     - 4100
     - 32
   * - dec_cascade_dc
     - +half-scale DC input, cascade mode
     - 2564
     - 20
   * - dec_cascade_runs
     - runs of 9 words or more in both bits, in q1 with q2 alternating (Y = +-33), in q2 with q1
       alternating or random, and in q1 with q2 random, so the filtered result settles at +-2^21,
       overshoots it between runs, and reaches the clamp
     - 8602
     - 67
   * - dec_cascade_reset
     - tone and DC segments after resets of 1 to 5 cycles, in both modes, the mode set by the
       last reset cycle, and din2 carrying q2 in the base-mode segments
     - 6121
     - 45

4.2 Reset test (dec_reset)
~~~~~~~~~~~~~~~~~~~~~~~~~~

``benches/dec_reset_tb.sv`` starts with rst, din, din2 and ord3 unknown, asserts rst for four cycles
with ord3 still unknown, plays a case (which opens with its own four reset cycles), and asserts rst
again for three cycles at cycle 1000, which is not a multiple of 128. din and din2 are driven
unknown in every reset cycle, and ord3 in every cycle outside reset. After the first rising edge
with rst asserted, the bench samples word and valid once a cycle, at the falling edge, and counts
every bit that is X or Z. ``python3 -m kurvane.decbench reset`` runs it on dec_tone and on
dec_cascade_tone, prints the total count as ``unknown_bits``, and fails when a bench output lacks
its end line or sampled no cycle.

4.3 Planted faults
~~~~~~~~~~~~~~~~~~

Three planted faults aim at the decimator bench, as listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 34 48

   * - Fault
     - Patch
     - Slip
   * - fault_logic
     - ``tests/faults/sinc3_wrap.patch``
     - The result is cut to its low 22 bits in place of the clamp. Only a result at or beyond full
       scale shows it, where +2^21 wraps to -2^21, and the dec_runs and dec_cascade_runs cases hold
       such runs.
   * - fault_cancel
     - ``tests/faults/cascade_delay_dropped.patch``
     - Y takes q2[n-1] in place of q2[n-2], so the second stage's noise is no longer cancelled.
   * - fault_droop
     - ``tests/faults/droop_tap_sign.patch``
     - The droop filter subtracts its oldest tap, s[k-4] / 8, instead of adding it, so its gain at
       DC falls to 3/4.

5. Results
----------

The figures below come from ``signoff sim signoff/kurvane.toml dec_bench --corner tt`` and
``signoff sim signoff/kurvane.toml dec_reset --corner tt`` (Icarus Verilog 13.0 on the RTL at commit
69c63ee), which printed the rows decimator_bench, decimator_bench_words and decimator_reset as met.
Each planted fault's patch was applied to a copy of the project and run through the same
``signoff sim ... dec_bench`` command, not through signoff's faults check.

.. list-table::
   :header-rows: 1
   :widths: 40 25 35

   * - Figure
     - Result
     - Limit
   * - dec_bench.errors
     - 0
     - 0 words
   * - dec_bench.words
     - 270 (106 base, 164 cascade)
     - at least 64 words
   * - dec_reset.unknown_bits
     - 0 (8214 samples, both modes)
     - 0 bits
   * - dec_bench.errors with fault_logic
     - 16 (5 in dec_runs, 11 in dec_cascade_runs)
     - must fail
   * - dec_bench.errors with fault_cancel
     - 127, all in the cascade cases
     - must fail
   * - dec_bench.errors with fault_droop
     - 114, all in the cascade cases
     - must fail

The base mode's four cases gave the same 106 words as the sinc3 before the cascade mode was added.
Yosys (``synth -top kv_sinc3``, generic gates, no Liberty) reads the RTL with no warning and maps
it to 2660 cells, 403 of them flip-flops (1998 and 316 without the droop filter), and Verilator's
lint (``--lint-only -Wall``) passes it clean. That generic netlist, run in Icarus through
``benches/dec_tb.sv`` on dec_runs, dec_cascade_tone, dec_cascade_runs and dec_cascade_reset, gave
the reference's words with no error. The placed and routed figures come from the stock OpenROAD
flow, not from this note.
