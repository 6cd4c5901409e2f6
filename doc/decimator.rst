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
33 x 2^28, the largest result that any 7-bit input can give. With ord3 = 0 the fourth integrator, the
fourth comb's delay and the delayed bits stay at zero, and the words are exactly those of the sinc3.

The recursions below are those of the RTL and of its reference model (``kurvane/sinc3.py``), with
x[n] the sample taken at clock edge n and k counting output words. In the base mode x[n] = q1[n], the
bit +-1 on din, and the combs end at c3. In the cascade mode x[n] = Y[n] from q1 on din and q2 on
din2, and the result is c4 shifted.

::

    Y[n]    = q1[n-1] - 8 (q2[n] - 2 q2[n-1] + q2[n-2])
    i1[n+1] = i1[n] + x[n]        c1[k] = iN[128k + 127] - iN[128k - 1]   (N = 3 or 4)
    i2[n+1] = i2[n] + i1[n]       c2[k] = c1[k] - c1[k-1]
    i3[n+1] = i3[n] + i2[n]       c3[k] = c2[k] - c2[k-1]      word[k] = clamp(c3[k])
    i4[n+1] = i4[n] + i3[n]       c4[k] = c3[k] - c3[k-1]      word[k] = clamp(floor(c4[k] / 2^7))

The same result is the convolution of the samples with three (or four) 128-tap boxcars, 382 taps
summing to 2^21 (or 509 taps summing to 2^28), which the tests of the reference check. Reset clears
every register and the decimation count, so the history before reset counts as zero input. The
delayed bits q1[n-1], q2[n-1] and q2[n-2] reset to zero as well, not to +-1, so the first two
samples of Y after reset are partial (Y[0] = -8 q2[0], Y[1] = q1[0] - 8 (q2[1] - 2 q2[0])).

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
       1 the sinc4 words of the cascade. A change outside reset takes effect at the next reset.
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

In the cascade mode the fourth integrator adds one edge. The word loaded at edge n covers Y at edges
n - 512 to n - 4, that is q2 taken at edges n - 514 to n - 4 and q1 at edges n - 513 to n - 5. The
first four words are partial and the fifth is the first settled word. With both bits held at 1 the
words read 77711, 1010304, 2000367, then 2^21 (2^21 - 1 after the clamp).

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
same shift and clamp. A word counts as an error when it differs, holds an X or Z bit, is missing, or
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
     - runs of 5 words or more in both bits, in q1 with q2 alternating (Y = +-33), in q2 with q1
       alternating or random, and in q1 with q2 random, so the result passes +-2^21 and the clamp
     - 5018
     - 39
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

4.3 Planted fault
~~~~~~~~~~~~~~~~~

The fault fault_logic (``tests/faults/sinc3_wrap.patch``) cuts the result to its low 22 bits in
place of the clamp. Only a result at or beyond full scale shows it, where +2^21 wraps to -2^21, and
the dec_runs and dec_cascade_runs cases hold such runs.

5. Results
----------

The figures below come from ``signoff sim signoff/kurvane.toml dec_bench --corner tt`` and
``signoff sim signoff/kurvane.toml dec_reset --corner tt`` (Icarus Verilog 13.0 on the RTL), which
printed the rows decimator_bench, decimator_bench_words and decimator_reset as met. The planted
fault's change, with its patch taken onto this RTL, was run by hand on a patched copy through
``python3 -m kurvane.decbench bench`` on the eight cases, not through signoff's faults check.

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
     - 242 (106 base, 136 cascade)
     - at least 64 words
   * - dec_reset.unknown_bits
     - 0 (8214 samples, both modes)
     - 0 bits
   * - dec_bench.errors with fault_logic
     - 11 (5 in dec_runs, 6 in dec_cascade_runs)
     - must fail

The base mode's four cases gave the same 106 words as the sinc3 before the cascade mode was added.
Yosys (``synth -top kv_sinc3``, generic gates, no Liberty) reads the RTL with no warning and maps
it to 1998 cells, 316 of them flip-flops, and Verilator's lint (``--lint-only -Wall``) passes it
clean. The placed and routed figures come from the stock OpenROAD flow, not from this note.
