# Kurvane

Kurvane is the sensor ADC modulator of a low-power microcontroller. It is a second-order, fully
differential switched-capacitor delta-sigma modulator on SKY130 at 1.8 V (1.7 to 1.9 V, -40 to 85 C),
clocked at 1.024 MHz with an oversampling ratio of 128 for a 4 kHz band. Full scale is +-0.9 V
differential, set by the references vrefn = 0.45 V and vrefp = 1.35 V. Both integrators are built
around NMOS-input telescopic cascode OTAs with switched-capacitor common-mode feedback, biased from
one 10 uA reference. The circuits are SPICE subcircuits in `spice/`, one cell a file, sized from gm/ID
tables that `scripts/gmid.py` builds from ngspice sweeps of the kit's devices. A sinc3 decimator by
128 in SystemVerilog (`rtl/kv_sinc3.sv`) turns the bitstream into 22-bit words at 8 kS/s, and a
Python model of the modulator's errors and noise (`kurvane/model.py`) gives the SNDR from block
simulations at each corner. A mode pin chops the first integrator, so that its OTA's offset and
flicker noise move to half the clock frequency, and a second pin adds third-order noise shaping by
a 2-1 cascade, whose words a sinc4 path of the decimator filters and a 5-tap filter restores. The
datasheet is `doc/datasheet.rst`.

## 1. Block diagram

```
            +-------------------- kv_bias <-- iref (10 uA)
            |  vbn vcn vcp vbp vcmi vcm
            v
 vinp --> kv_int1 --y1--> kv_int2 --y2--+--> kv_comp -------d/db------> buffers --> dout, doutb
 vinn --> (kv_sc1 +       (kv_sc2 +     |    (StrongARM, SR latch)  |
           kv_chop1 +      kv_ota2)     |                           v
           kv_ota1)           ^         |              kv_dacdrv (sel = p2d AND d)
            ^  ^              |         |                           |
            |  +--------------+---------|-------- selp/seln --------+
            |                           v                           | crossed, onto Cq3
            |                        kv_int3 <----------------------+
            |                        (kv_sc3 + --y3--> kv_comp ---d2/d2b---> buffers --> dout2, dout2b
            |                         kv_ota2)         (second)     |
            |                           ^  ^                        v
            |                           |  +---- sel2p/sel2n --- kv_dacdrv (second)
            |                           +------- m3b: reset, p1y, p1c
            +-- ch1/ch2, p1d1/p1d2, selc <-- kv_modectl <-- chop, ord3, rst, p2d, p1, p1d, selp/seln
 clk ---> kv_clkgen --> p1 p1d p2 p2d and complements, to every block
```

The loop is a Boser-Wooley structure with b1 = a1 = 0.2, c1 = 0.5 and a2 = 0.2. Each integrator is a
parent cell (`kv_int1`, `kv_int2`) that joins a switched-capacitor network (`kv_sc1`, `kv_sc2`) to its
OTA (`kv_ota1`, `kv_ota2`). The split lets the stability benches break each loop at the OTA inputs.
In `kv_int1` the chopper quads of `kv_chop1` sit between kv_sc1's summing nodes and the OTA's
inputs, and between the OTA's outputs and the integrator outputs, so the drawn kv_ota1 is the same
cell in every mode. Cs1's sampling branch sits inside the chopper: its p2 gate joins the OTA's own
input, and in the crossed state each Cs1 samples the other input through a second p1d gate (p1d2)
and takes the other DAC level (selc lines). kv_modectl derives those lines from p1d, the chopper
lines and the first DAC driver's selects, which Cr2 and Cq3 keep. `kv_int3` is the cascade's second stage, a first-order loop on the first
stage's quantization error: `kv_sc3` samples y2 crossed on Cy3, takes q1 on Cq3 and its own bit q2
on Cr3, and a second kv_ota2, comparator and DAC driver close it. `kv_modectl` latches the mode
pins and drives the chopper lines and m3b, which holds kv_int3 in reset, keeps Cy3 off y2 and stops
the second comparator's clock in the base mode. `kv_mod` is the top.

| port | direction | function |
|---|---|---|
| vinp, vinn | in | differential input, common mode 0.9 V |
| vrefp, vrefn | in | references, 1.35 V and 0.45 V |
| iref | in | 10 uA bias current, sunk by kv_bias |
| clk | in | 1.024 MHz clock, p1 while high |
| rst | in | active high, at least 8 cycles; shorts both integrators and latches chop and ord3 |
| chop | in | mode pin, 1 for the chopped first integrator, taken while rst is high |
| ord3 | in | mode pin, 1 for third-order noise shaping by the 2-1 cascade, taken while rst is high |
| dout, doutb | out | bitstream, 1 when the loop's input is positive |
| dout2, dout2b | out | the second stage's bit q2, held at its reset value with ord3 = 0 |
| vdd, vss | supply | 1.7 to 1.9 V |

The mode pins are latched by kv_modectl while rst is high, so a change outside reset takes effect
at the next reset. The table below gives what each pin does.

| pin | 0 | 1 |
|---|---|---|
| chop | straight quads, ch1 held high and ch2 low (base mode) | the quads change between straight and crossed once a cycle, between the fall of p2d and the rise of p1, break before make; cycle 0 after reset is straight |
| ord3 | base mode, kv_int3 held in reset | the second stage runs, and the decimator forms Y[n] = q1[n-1] - 8 (q2[n] - 2 q2[n-1] + q2[n-2]) from dout and dout2 |

The decimator kv_sinc3 carries both orders. With ord3 = 0 it is the base mode's sinc3 by 128, and
with ord3 = 1 it forms the cascade's sample Y from the two bits, filters it with a sinc4 by 128
scaled to the same full scale, and restores the sinc4's droop in band with a 5-tap filter at the
output rate, w[k] = (x[k] + x[k-4]) / 8 - (x[k-1] + x[k-3]) / 2 + 7 x[k-2] / 4. Its registers carry
35 bits and the result is saturated to a 22-bit word, so a full-scale run of ones reads 2^21 - 1
rather than wrapping (`doc/decimator.rst`).

| port | direction | function |
|---|---|---|
| clk | in | the modulator clock, 1.024 MHz, rising edge |
| rst | in | synchronous, active high, the same line as the modulator's rst |
| din | in | the bit (dout, q1), 1 for +1 and 0 for -1 |
| din2 | in | the second stage's bit (dout2, q2), 1 for +1; used only with ord3 = 1 |
| ord3 | in | mode, sampled only while rst is high; with 0 the words are exactly the sinc3's, with 1 they are the cascade's sinc4 words through the droop filter |
| word[21:0] | out | two's complement, saturated to -2^21 ... 2^21 - 1, held between strobes |
| valid | out | high for one cycle in 128 (8 kHz) when a new word is loaded |

## 2. Results

The table gives each row of the specification with the run that made it: `signoff run
signoff/kurvane.toml` in CI on this machine (`make test` on a clean clone with an empty HOME, at
commit e08fe12), with its values in
`build/signoff/kurvane/spec/values.csv`. The first OTA, kv_ota1, is drawn. Every bench that
instantiates it simulates its netlist extracted by Magic (capacitance only), and each run folder's
`cells.spice` says so. signoff's table labels those figures "schematic", since the other cells are
still schematics; `signoff/pending` lists that as a tool item, and `make extracted_check`, which
`make test` runs, confirms the extracted netlist in each run of ota1_ac, int1_step, int1_loop, model,
mod_dc and mod3_dc. Every other cell is a schematic with junction areas and estimated wire loads, and every
figure is at the kit's models for the corner. kv_chop1, kv_modectl and the cascade's second stage
are in the circuit of every row, with chop = 0 and ord3 = 0, so the straight switches of both quads
sit in series with OTA1 and kv_int3 is held in reset with its OTA's bias off. The datasheet's
tables (`doc/datasheet_tables.rst`) were written from the same run by `make datasheet`.

| row | limit | result | bench, corners |
|---|---|---|---|
| DC tracking at +half scale, cycles 40 to 240 | <= 1% FS | 0.0049% (ss_hot), 0.015% (tt, ss_cold), 0.025% (ff_hot) | mod_dc, all |
| DC tracking at -half scale | <= 1% FS | 0.015% | mod_neg, tt |
| Analog power, supply and references | <= 360 uW | 155.5 uW | mod_dc, tt |
| OTA1 DC gain in the p2 network | >= 60 dB | 75.0 dB (ss_hot) to 76.1 dB (ss_cold) | ota1_ac, all |
| int1 settling to 0.1% after the 0.675 V step | <= 300 ns | 136.3 ns (ss_cold), 153.3 ns (ss_hot) | int1_step |
| int1 phase margin, differential | >= 60 deg | 71.5 deg (ss_cold) | int1_loop, all |
| int1 phase margin, CMFB | >= 45 deg | 84.5 deg (tt) | int1_loop, all |
| int2 phase margin, differential | >= 60 deg | 74.2 deg (tt) | int2_loop, all |
| int2 phase margin, CMFB | >= 45 deg | 56.6 deg (ss_cold) | int2_loop, all |
| Offset, abs(mean) + 3 sigma, 30 seeds | <= 5 mV (stretch 3 mV) | 1.92 mV (stretch met) | mod_offset, tt |
| Model SNDR, -6 dBFS tone, worst of 0.5, 1, 2 and 3 kHz (model) | >= 80 dB (stretch 86 dB) | 81.56 dB (ff_hot) to 82.55 dB (ss_cold), stretch missed | model, all |
| Model against transistors, weighted mean at +half scale | <= 0.5% FS | 0 (ss_hot), 0.020% (tt, ss_cold), 0.078% (ff_hot) | mod_dc, all |
| Decimator words that differ from the reference (RTL, Icarus) | 0, over at least 64 words | 0 of 270 (164 in the cascade mode) | dec_bench |
| Decimator output bits X or Z after reset (RTL, Icarus) | 0 | 0 | dec_reset |
| Decimator route violations (stock OpenROAD flow, sky130hd) | 0 | 0 | dec_flow |
| Decimator worst slack, slow / fast Liberty corner, 5% derate | >= 0 ns | 0.468 / 0.135 ns (hold) | dec_flow |

The model's SNDR is an estimate, since its noise parameters come from .noise (ngspice has no
periodic noise analysis). The 86 dB stretch is under this loop's quantization floor of 84 to 85 dB,
as the architecture expects. Design notes 4 give the model's parameters and every figure.

The second configuration, `signoff run signoff/kv_ota1.toml`, signs off the drawn OTA on its own
with DRC (KLayout and Magic), LVS, extraction and the gain row at every corner. In the same run it
gave SIGNOFF PASS, with a gain of 75.0 dB (ss_hot) to 76.1 dB (ss_cold) on the extracted netlist.
The mod_dc bench runs the modulator's transient once a corner and prints the model's agreement from
the same run, with the model's block runs beside it.

The table below sets the extracted kv_ota1 beside its schematic in the same benches. Both columns
come from the release before the chopper quads joined kv_int1 (the schematic column from
`signoff sim signoff/kurvane.toml BENCH --corner tt,ss_hot,ss_cold,ff_hot --schematic`, the other
from CI at commit e6a4578) and were not rerun with the quads in series. The schematic of kv_ota1
carries no wire loads, since the extraction replaced them.

| figure | schematic | extracted (CI) |
|---|---|---|
| OTA1 DC gain, worst corner | 74.8 dB (ss_hot) | 74.8 dB (ss_hot) |
| OTA1 gain over +-0.3 V per side, worst corner | 64.1 dB (ss_hot) | 64.0 dB (ss_hot) |
| int1 settling, ss_cold / ss_hot | 140.8 / 149.9 ns | 140.1 / 148.4 ns |
| int1 phase margin, differential, worst corner | 77.7 deg (ss_cold) | 72.1 deg (ss_cold) |
| int1 phase margin, CMFB, worst corner | 84.6 deg (tt) | 82.1 deg (tt) |

The project adds rows of its own from the design review, each at the corners that bear on it. They
hold the Cs1 switch paths (R x Cs1 of 4.27 ns in p2, through the DAC switch, the p2 gate and the
input quad in both chopper states, against 5 ns, and 14.9 ns in p1, straight and crossed, against
40 ns, worst at ss_cold), the OTA1 gain over +-0.3 V per side (64.1 dB at ss_hot against 60 dB),
the operating point of every held-phase bench (within 4.21 mV of its transient against 5 mV), the comparator's decision at 1 mV (1.59 ns at ss_cold against 20 ns, with at least 485 ns of
its window left), the clock generator's non-overlap gaps (5.28 ns and more) and the time by which p1 and
p2 fall ahead of their delayed copies (2.45 ns and more) against 1.5 ns, and the loads that the comparator
bench lumps (the clock bench carries kv_modectl and the cascade stage on the phase lines too).
Section 3 gives the rows of the modes and of the mode control.

The offset is read from the first integrator's charge balance over cycles 8 to 24 at zero input
(the architecture, section 9), in runs of 8 reset cycles and 25 more, and agrees with the triangular
window of the release before within 0.11 mV on five seeds (design notes 7.1). The spread is the
circuit's. Over the 30 seeds the mean is -0.13 mV and the sigma 0.59 mV, and every seed lies between
-1.12 and +1.42 mV. An earlier run read one seed at -5.9 mV. That was
the trapezoidal rule, which held the comparator's SR latch at its metastable point, so the bitstream
held a bit that the DAC never used. The modulator benches integrate with Gear's method, and the
bitstream measure fails on a bit that changes within its cycle inside the window (design notes 2.8).

Every binding row of the specification is met with the mode control, the chopper and the cascade
stage in the circuit, and so is every row of the modes. What is still open is listed with its
reason in `signoff/pending`, which CI prints: the run time of CI against its 30-minute aim
(section 7), the "schematic" label that signoff puts on figures from the extracted kv_ota1, the
86 dB SNDR stretch of the base mode, the architecture's port lists, and the drawn kv_sc1 and
kv_chop1, which are not built yet. These are the project's own rows, which signoff does not judge,
and both configurations end SIGNOFF PASS.

`doc/mod_dc_tt.png` shows y1, y2 and the bitstream of the mod_dc run at tt of the CI run above (schematic
cells with the extracted kv_ota1). scripts/plot_mod.py drew it from that run's `mod_tran.txt`; `make demo`
draws the same plot into `build/mod_dc_tt.png`.

## 3. Modes

The four modes of the two pins are listed below with their main figures: the model's SNDR on the
reference decimator's words for a -6 dBFS tone, the worst of 0.5, 1, 2 and 3 kHz at the worst corner
(model bench at every corner), the power and DC tracking from the transistor runs at tt, all from
the CI run of section 2, and the model's usable DC input (`make overload_model`, tt). The
datasheet's section 9 gives them in full.

| mode | word SNDR, worst corner | stream SNDR, worst corner | power, tt | DC tracking at +half scale | usable DC input |
|---|---|---|---|---|---|
| base | 79.09 dB (ff_hot) | 81.56 dB (ff_hot) | 155.5 uW (mod_dc) | 0.015% FS (mod_dc) | 0.79 FS |
| chop = 1 | 80.77 dB (ff_hot) | 82.59 dB (tt) | 156.9 uW (mod_chop_dc) | 0.015% FS (mod_chop_dc), 0.015% at -half scale (mod_chop_neg) | 0.78 FS |
| ord3 = 1 | 85.49 dB (ff_hot) | 85.51 dB on Y (ff_hot) | 171.0 uW (mod_ord3_dc) | 0.0039% FS (mod_ord3_dc) | 0.79 FS |
| chop = 1, ord3 = 1 | 88.33 dB (ff_hot) | 88.05 dB on Y (ff_hot) | 172.6 uW (mod3_dc) | 0.0046% (ff_hot) to 0.012% (ss_cold) FS (mod3_dc) | 0.78 FS |

The base and chopped modes' words read lowest for the 3 kHz tone, which the sinc3 lowers by 6.3 dB
while the first stage's white noise falls by only about 2.6 dB over the band. The cascade's words go
through the sinc4 and the droop filter, which leaves the 3 kHz tone 0.6 dB low. The specification's
SNDR row is read on the bitstream, and the base mode's words are those of the specified sinc3.
The usable inputs come from `make overload_model` on the release before this one (not rerun). With
ord3 = 0 the cascade stage's OTA draws no current, so the base and chopped modes draw about 14 uW
less than the cascade modes (design notes 7.7).

### 3.1 Chopped first integrator

With chop = 1 at reset, kv_modectl swaps kv_chop1's quads once a cycle, so OTA1's offset and flicker
noise move to 512 kHz, where the sinc3 has a zero. The rows below are the project's own, held at the
specification's limits where one applies. They come from the CI run of section 2 (schematic cells,
kv_ota1 extracted; the model rows from the model with parameters from block runs at each corner).

| row | limit | result | bench, corners |
|---|---|---|---|
| Input-quad path, worst over 0.35 to 1.35 V, both states | <= 500 ohm | 409.4 ohm (ss_cold), 269.0 ohm (ss_hot) | switch_r, slow corners |
| Output-quad path, worst over 0.35 to 1.35 V, both states | <= 1000 ohm | 889.6 ohm (ss_cold), 594.1 ohm (ss_hot) | switch_r, slow corners |
| Cs1's p2 path through the input quad, R x Cs1, both states and bits | <= 5 ns | 4.27 ns (ss_cold), 3.37 ns (ss_hot) | switch_r, slow corners |
| Cs1's crossed p1 path, R x Cs1 | <= 40 ns | 14.9 ns (ss_cold), 7.98 ns (ss_hot) | switch_r, slow corners |
| int1 settling with chop = 1, cycle 1 (crossed), after the straight cycle 0 of int1_settling | <= 300 ns | 136.5 ns (ss_cold), 154.3 ns (ss_hot) | int1_step |
| int1 phase margin with the quads crossed, differential / CMFB | >= 60 / 45 deg | 71.5 deg (ss_cold) / 84.5 deg (tt) | int1_loop_cross, all |
| Chopped offset, charge balance over cycles 8 to 24, abs(mean) + 3 sigma, 30 seeds | <= 0.2 mV | 0.179 mV | mod_offset, tt |
| DC tracking at +half / -half scale with chop = 1 | <= 1% FS | 0.015% / 0.015% | mod_chop_dc, mod_chop_neg, tt |
| Analog power with chop = 1 | <= 360 uW | 156.9 uW | mod_chop_dc, tt |
| Model SNDR with chop = 1, on the reference decimator's words (model) | >= 80 dB | 80.77 dB (ff_hot) to 81.91 dB (ss_cold) | model, all |
| Chopper lines: from the fall of p2d to the first line moving | >= 1 ns | 1.22 ns (ff_hot) | modectl, all |
| Chopper lines: break before make, both directions | >= 0.5 ns | 1.17 ns (ff_hot) | modectl, all |
| Chopper lines: from the last line settled to the rise of p1 | >= 0.5 ns | 2.10 ns (ff_hot) | modectl, all |
| Gated p1d lines and Cs1's select lines, least margin to the phases | >= 1.5 ns | 2.56 ns (gated p1d), 2.94 ns (select), ff_hot | modectl, all |
| Wide input gates: off before the chopper lines move / on after they settle | >= 0.5 ns | 4.13 / 2.46 ns (ff_hot) | modectl, all |
| Gated or select lines out of step, crossed gates on with chop = 0 | 0 | 0 | modectl, all |
| Swaps out of order, latched bits moved outside reset, crossed cycles with chop = 0 | 0 | 0 | modectl, all |
| Latched bits taken in reset after both pins changed | 2 | 2 | modectl, all |

The model bench also prints, without rows, the bitstream SNDR with chop = 1 (82.59 dB at tt to
83.29 dB at ss_cold, against 81.56 to 82.55 dB without chopping) and the base mode's SNDR on the
decimator's words (79.09 dB at ff_hot to 81.06 dB at ss_cold), lowest for the 3 kHz tone.

mod_offset reads the chopped offset from the first integrator's charge balance in the same samples
as the base offset, with chop = 1 after a second reset. Over 30 seeds it reads a mean of 0.0004 mV
and a sigma of 0.060 mV, against 1.92 mV with chop = 0. Cs1's branch inside the chopper took it
from 0.576 to 0.442 mV, and carrying the input quad's swap on narrow gates beside wide ones took it
to 0.179 mV (design notes 8.2). Delaying the output quad's lines removed a gain error of about
0.18% of the input that the chopped modes had shown (design notes 8.3).

### 3.2 Third-order cascade

With ord3 = 1 at reset, kv_int3 converts the first stage's quantization error and the decimator forms
Y[n] = q1[n-1] - 8 (q2[n] - 2 q2[n-1] + q2[n-2]) and filters it with a sinc4. The cascade's rows are
the project's own, held at the specification's limits where one applies. They come from the CI run
of section 2 (schematic cells, kv_ota1 extracted where it is in the bench; the model rows from the
model with parameters from block runs at each corner, int3 from its own held network). Y's DC
figures are read through four cascaded 51-cycle boxcars over cycles 40 to 240.

| row | limit | result | bench, corners |
|---|---|---|---|
| y3's step per volt of y2 (-b3 s 10 = -0.5) | -0.51 to -0.49 | -0.4996 (tt), -0.4995 to -0.4999 | int3_gain, all |
| y3's step per sign of q1 (45 mV) / of q2 (-360 mV) | within 5% / 2% | 44.98 / -359.9 mV (tt), 44.93 to 45.01 / -359.7 to -360.4 mV | int3_gain, all |
| int3 phase margin, differential / CMFB | >= 60 / 45 deg | 74.1 deg (tt) / 56.3 deg (ss_cold) | int3_loop, all |
| int2 phase margin with Cy3 on y2, differential / CMFB | >= 60 / 45 deg | 88.8 deg (ff_hot) / 73.8 deg (tt) | int2_loop_ord3, all |
| Cy3's sampling phase p1y after p1 | >= 20 ns | 34.4 ns (ff_hot) to 62.4 ns (ss_cold) | clkgen, all |
| p1 before p1y falls / p1y before p2 rises | >= 1.5 ns | 2.94 / 5.31 ns (ff_hot) | clkgen, all |
| Second comparator's clock p1c behind p1 | <= 5 ns | 0.84 ns (ss_cold) | clkgen, all |
| Lines wrong in the cascade mode / in the base mode | 0 | 0 | clkgen, all |
| Cy3's path in p1, R x C | <= 40 ns | 8.67 ns (ss_cold) | switch_r, slow corners |
| DC tracking of Y at +half scale, chop = 1 | <= 1% FS | 0.012% (ss_cold), 0.0046 to 0.0085% elsewhere | mod3_dc, all |
| Analog power, chop = 1 | <= 360 uW | 172.6 uW | mod3_dc, tt |
| int3's charge balance r over cycles 40 to 240, chop = 1 | within +-0.5 | 0.0012 (ff_hot) at most | mod3_dc, all |
| DC tracking of Y at +half scale, chop = 0 | <= 1% FS | 0.0039% | mod_ord3_dc, tt |
| Analog power, chop = 0 | <= 360 uW | 171.0 uW | mod_ord3_dc, tt |
| int3's charge balance r, chop = 0 | within +-0.5 | 0.0002 | mod_ord3_dc, tt |
| Model SNDR on the words, chop = 1 (model) | >= 86 dB | 88.33 dB (ff_hot) to 90.74 dB (ss_cold) | model, all |
| Model SNDR on the words, chop = 0 (model) | >= 80 dB | 85.49 dB (ff_hot) to 87.23 dB (ss_cold) | model, all |
| Model against transistors, chop = 1, Y through the boxcars | <= 0.5% FS | 0.0019% (tt) to 0.013% (ss_cold) | mod3_dc, all |
| Planted faults: Cy3 uncrossed / one delay of q2 dropped / a filter tap's sign | caught | caught by int3_coefficient_y2 / dec_bench / dec_bench | faults |

The charge balance r is the only row that sees the second stage work, since the boxcars take q2's
term out of Y. With m3 and m3b swapped in a copy of kv_mod it read 83.5 while Y's DC row passed
(design notes 7.3). The words go through the sinc4 and the droop filter, which meet both word rows
at every corner (design notes 8.5). In `make overload_tran3` (transistors, tt) the cascade ran 100 cycles at 0.95
of full scale, with y3 at its rail, and after 8 cycles of rst Y tracked +0.45 V to 0.0061% of full
scale.

## 4. Corner crossings

`make crossings` runs each block's shortest bench once at the crossings that the specification's
ranges allow, outside CI (configuration `review/crossings.toml`), and writes every printed figure to
`build/crossings.md`. It then runs mod_dc at the crossing where int1_step settles slowest. The sf
and fs crossings are at 1.7 V with typical passives. The table below gives the main figures. The
rows of clkgen (with kv_modectl and the cascade stage on the phase lines, and the longer p2d delay
of this release) come from this release (`signoff sim review/crossings.toml clkgen` at each
crossing, schematic), those of int3_loop, int2_loop_ord3 and comp from the release before it (the
stage's power-down moved int3_loop's margins by under 0.1 deg at tt, ss_cold and ff_hot, and comp
now stops after its decisions). Those of ota1_ac, int1_step (then with int1_step_chop beside it),
int1_loop, int1_loop_cross, switch_r and modectl come from the release before the cascade, with
kv_chop1 and kv_modectl in the circuit, and int2_loop's from the release before that. This release
moved Cs1's branch inside the chopper, split the input quad into wide and narrow gates and put the
output quad on delayed lines, so the rows of int1_step, int1_loop, int1_loop_cross, switch_r and
modectl below belong to the earlier first integrator and were not rerun at the crossings. The
cells of the other rows did not change since, and they were not rerun either. Every figure meets
its bar.

| figure | bar | ss, -40 C, low RC | ss, 85 C, low RC | ff, 1.7 V, 85 C, low RC | ff, 1.9 V, -40 C, high RC | sf, -40 C | sf, 85 C | fs, -40 C | fs, 85 C |
|---|---|---|---|---|---|---|---|---|---|
| OTA1 gain, dB | >= 60 | 73.9 | 73.6 | 75.0 | 74.5 | 73.5 | 73.4 | 77.7 | 76.3 |
| OTA1 gain over the swing, dB | >= 60 | 71.5 | 64.7 | 63.6 | 72.6 | 71.0 | 64.0 | 73.9 | 63.5 |
| int1 settling, chop = 0, ns | <= 300 | 110.6 | 124.0 | 123.2 | 142.0 | 132.3 | 139.3 | 123.6 | 135.3 |
| int1 settling, chop = 1, straight / crossed, ns | <= 300 | 110.6 / 110.8 | 124.0 / 124.7 | 123.2 / 124.2 | 142.1 / 144.3 | 132.3 / 133.5 | 139.3 / 140.3 | 123.6 / 124.7 | 135.1 / 136.2 |
| int1 wrong-way swing of y1, chop = 0, mV | | 730 | 708 | 716 | 801 | 776 | 753 | 759 | 731 |
| int1 phase margin, differential / CMFB, straight, deg | >= 60 / 45 | 71.1 / 89.8 | 77.8 / 90.6 | 78.4 / 87.3 | 79.2 / 81.5 | 78.7 / 85.1 | 80.3 / 85.1 | 76.3 / 87.3 | 79.0 / 86.3 |
| int1 phase margin, differential / CMFB, crossed, deg | >= 60 / 45 | 71.1 / 89.8 | 77.8 / 90.6 | 78.4 / 87.2 | 79.2 / 81.5 | 78.7 / 85.1 | 80.3 / 85.1 | 76.3 / 87.3 | 79.0 / 86.3 |
| int2 phase margin, differential / CMFB, deg | >= 60 / 45 | 72.9 / 63.0 | 74.1 / 65.2 | 74.4 / 63.8 | 74.1 / 54.5 | 73.7 / 57.4 | 75.0 / 59.0 | 73.5 / 60.2 | 74.6 / 61.0 |
| int2 phase margin, ord3 = 1 (Cy3 on y2), differential / CMFB, deg | >= 60 / 45 | 102.5 / 76.8 | 94.3 / 77.3 | 90.1 / 75.9 | 90.2 / 72.0 | 94.9 / 73.5 | 92.3 / 74.0 | 96.5 / 74.8 | 93.2 / 74.9 |
| int3 phase margin, differential / CMFB, deg | >= 60 / 45 | 72.8 / 62.5 | 74.1 / 65.4 | 74.4 / 63.7 | 73.9 / 54.1 | 73.7 / 57.2 | 75.1 / 59.2 | 73.4 / 59.6 | 74.5 / 60.8 |
| R x Cs1, p2 from vrefp / vrefn / p1, ns | <= 5 / 5 / 40 | 2.91 / 2.63 / 10.4 | 2.05 / 2.23 / 6.05 | 1.42 / 1.53 / 3.96 | 1.69 / 1.25 / 3.71 | 2.86 / 2.26 / 6.48 | 2.14 / 2.12 / 5.21 | 1.93 / 1.91 / 7.45 | 1.81 / 2.15 / 5.65 |
| chopper paths, input / output quad, ohm | <= 500 / 1000 | 444 / 890 | 293 / 594 | 187 / 378 | 130 / 265 | 330 / 662 | 252 / 508 | 225 / 456 | 217 / 440 |
| chopper lines: p2d margin / gaps / p1 margin, ns | >= 1 / 0.5 / 0.5 | 2.63 / 1.59 / 2.53 | 2.27 / 2.14 / 3.05 | 1.70 / 1.44 / 2.23 | 1.38 / 0.83 / 1.41 | 2.64 / 1.18 / 2.83 | 2.21 / 1.74 / 3.27 | 1.97 / 1.38 / 2.13 | 1.83 / 1.87 / 2.35 |
| clock gaps p1-p2 / p2-p1, ns | >= 1.5 | 8.17 / 8.14 | 9.87 / 9.19 | 6.52 / 6.70 | 4.49 / 4.86 | 8.16 / 7.42 | 8.86 / 8.14 | 6.26 / 6.08 | 7.51 / 7.26 |
| p1 / p2 falling ahead of p1d / p2d, ns | >= 1.5 | 3.56 / 4.77 | 3.68 / 5.01 | 2.32 / 3.70 | 1.79 / 2.35 | 2.82 / 4.08 | 2.88 / 4.53 | 2.24 / 3.12 | 2.33 / 3.80 |
| Cy3 sampling phase p1y: delay after p1 / p1 falling first / gap, ns | >= 20 / 1.5 / 1.5 | 54.0 / 4.41 / 7.51 | 36.6 / 4.44 / 9.34 | 30.7 / 2.91 / 6.05 | 45.8 / 2.42 / 3.91 | 43.9 / 3.79 / 7.49 | 38.4 / 3.86 / 8.32 | 40.0 / 2.82 / 5.59 | 36.3 / 3.26 / 7.01 |
| second comparator's clock p1c behind p1, ns | <= 5 | 0.34 | 0.84 | 0.64 | 0.26 | 0.29 | 0.28 | 0.76 | 0.85 |
| gate load on p2d, fF | <= 15 | 9.24 | 9.70 | 10.5 | 10.6 | 9.56 | 10.1 | 9.73 | 9.95 |
| comparator decision at 1 mV, ns | <= 20 | 1.59 | 1.36 | 0.95 | 0.90 | 1.14 | 1.03 | 1.42 | 1.26 |

int1_step settles slowest at ff, 1.9 V, -40 C with high passives (142.0 ns, 144.3 ns crossed), where
the chopper lines are also tightest, with 0.83 ns between the two pairs against the 0.5 ns bar.
mod_dc at that crossing, under Gear's method, tracked the +half-scale input to 0.034% of full scale
at 162.0 uW (design notes 2.5, before kv_chop1 and kv_modectl joined the circuit; not rerun). The
thinnest other figures are p1's head start over p1d (1.79 ns) and the CMFB margins of int2
(54.5 deg) and int3 (54.1 deg) against 45 deg, all at that crossing, and the gain over the swing at the hot crossings (63.5 dB against 60 dB). The modectl crossings gave exact counts everywhere (no swap out of order, no
latched bit moved outside reset).

## 5. Layout

kv_ota1 is drawn by `layout/kv_ota1.py` (gdstk), which `make layout` runs to write
`build/gds/kv_ota1.gds`. The input pair is a common centroid over two rows with dummies at the
row ends, the tail and the NMOS cascodes are interdigitated in ABBA order, the lvt PMOS cascodes
in ABBAABBA and the loads in ABBAAB. The CMFB capacitors and switches sit beside the core. The
cell is 5211 um^2 and Magic extracts 380 fF of wiring capacitance (signoff run of
signoff/kv_ota1.toml). `doc/kv_ota1_layout.png` is rendered by `make layout_png`
(scripts/render_layout.py, KLayout's Python module).

## 6. Use

Two commands do all the set-up on a fresh machine (a Python virtual environment in `.venv` with the
pinned packages of `requirements.txt`). The first runs the main job: the modulator at tt with the
+half-scale input, printing its figures and writing `build/mod_dc_tt.png` (y1, y2 and the bitstream).
The second passes the tests.

    make demo
    make test

`make test` builds the gm/ID tables, runs the measurement tests (pytest), draws kv_ota1 and then
runs `signoff run signoff/kv_ota1.toml` and `signoff run signoff/kurvane.toml`. The project needs
the `signoff` command, its sign-off tool, on PATH, with ngspice, Magic, Netgen, KLayout, Icarus
Verilog, Yosys, and OpenROAD with its flow scripts in `$FLOW_HOME`. Its last line
is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is listed in `signoff/pending`, and no release is cut while such an item stands.

Other targets run what CI does not, and record it.

| target | run |
|---|---|
| `make datasheet` | writes `doc/datasheet_tables.rst` from the values of the last `signoff run` in `build/` |
| `make ota1_bode` | OTA1 gain and phase at tt, schematic and extracted, to `doc/ota1_bode.png` |
| `make power_blocks` | mod_dc at tt with a supply meter on every block (`review/power.toml`) |
| `make sndr_plot` | the model's SNDR against amplitude in the four modes and its spectra, to `doc/` |
| `make overload_model`, `make overload_tran`, `make overload_tran3` | the model's largest stable input in each mode; transistor runs that overload and recover after rst, in the base mode and the cascade |
| `make flow`, `make flow_fmax`, `make flow_png` | the decimator through the stock OpenROAD flow, its highest clock, its picture |
| `make dec_cases` | the decimator's bitstream cases in `tests/cases/`: the base mode's from the model's ideal loop, the cascade's from the model at tt with its block parameters (`tests/cases/model_tt.json`) |
| `make crossings` | the block benches at the corner crossings (section 4) |

## 7. Run time

CI aims at 30 minutes on eight cores, about 14,400 CPU-seconds in all. The CI run of section 2
(`.ci/run` on a clean clone of commit e08fe12 with an empty HOME, on this machine's 8 cores) took
60 min 0 s: about 2.5 min of set-up and tests (virtual environment, gm/ID tables, pytest, kv_ota1
drawn), about 35 s for kv_ota1's configuration, 49 min 42 s for the specification's checks of
kurvane and 7 min 16 s for its eight planted faults. The aim is missed by 30 minutes. The table
gives the CPU-seconds of every process that worked in the clone, by run folder, as
`scripts/cpu_time.py` sampled them from /proc once a second while CI ran (`cpu_time.py watch`, then
`cpu_time.py table`). A process that lived under a second is not counted, so the decimator's Icarus
runs read zero. A fault's line holds all of its corners.

| bench | runs | CPU-s a run | CPU-s |
|---|---|---|---|
| mod_offset (30 seeds, chop = 0 and chop = 1 in each) | 30 | 172 to 213 | 5924 |
| mod3_dc (transient and the model's block runs) | 4 | 1147 to 1255 | 4798 |
| mod_dc (transient and the model's block runs) | 4 | 802 to 855 | 3298 |
| mod_chop_dc, mod_chop_neg, mod_ord3_dc, mod_neg | 4 | 697 to 880 | 3276 |
| model | 4 | 257 to 286 | 1085 |
| int1_step | 2 | 296 to 305 | 601 |
| dec_flow (stock OpenROAD flow) | 1 | 546 | 546 |
| clkgen, int3_gain, modectl | 12 | 52 to 99 | 824 |
| int1_loop_cross, switch_r, ota1_ac, int1_loop, int2_loop_ord3, int3_loop, comp, int2_loop | 30 | 11 to 68 | 773 |
| kv_ota1's configuration (ota1_ac at four corners, DRC, LVS, extraction, its fault) | 7 | 0 to 31 | 120 |
| fault_circuit_model (model bench at four corners) | 1 | 887 | 887 |
| fault_cascade, fault_chopper, fault_branch, fault_circuit (int3_gain, switch_r, switch_r, ota1_ac) | 4 | 92 to 200 | 530 |
| set-up and pytest (gm/ID sweeps, tests) | | | 170 |
| total | | | 22832 |

The specification's checks kept the eight cores busy, so their time follows the CPU total. Against
the run of the release before (36 min 50 s, 14,652 CPU-seconds), each modulator transient grew by
32 to 48% with the sampling branch inside the chopper, the split input quad and the delayed
output-quad lines (design notes 8.6), the DC runs dropped device bypass after it held a latch at
its midpoint (design notes 8.4), and mod_chop_neg adds one transient. `signoff/pending` lists the
overrun (ci_run_time).

A later CI run, on a clean clone of commit 66a220c (which changed only the datasheet's text), took
61 min 52 s with the same stages: 3015 s for the specification's checks and 550 s for the faults.
bash's `time` gave 25,233 CPU-seconds of user time and 182 of system time for the whole `.ci/run`,
set-up included; that run was not sampled by bench. `make datasheet` on its build folder wrote the
same figures in every row of the datasheet's section 4 as the run of section 2.

The modulator benches keep Gear's method. The trapezoidal rule damped by xmu halved the time of a
mod_dc run at tt, but the comparator's SR latch lost its state at every damping tried, as the table
below shows (design notes 2.5, runs through `signoff sim` at tt, side by side on one thread each).

| method | steps, accepted / rejected | time | mod_dc at tt | bits changed within their cycle |
|---|---|---|---|---|
| Gear, KLU (kept) | 76247 / 29353 | 233 s | 0.0049% FS, 152.8 uW | none |
| trapezoidal, xmu = 0.4 | 37402 / 7472 | 105 s | 0.034% FS, 153.1 uW | cycles 0 and 27 |
| trapezoidal, xmu = 0.45 | 38828 / 8141 | 114 s | failed in cycle 56 | 2 cycles |
| trapezoidal, xmu = 0.3 | 38872 / 11811 | 130 s | failed in cycle 92 | 13 cycles |
| trapezoidal, xmu = 0.2 | 39660 / 13933 | 137 s | failed in cycle 40 | 59 cycles |

At xmu = 0.4, 26 of the 30 mod_offset seeds (then 264-cycle runs) and the agreement bench of that
release at ss_cold, ss_hot and ff_hot failed on such a bit, and the comparator bench ran 9% slower
for the same figures. mod_dc at the crossing ff, 1.9 V, -40 C with high passives, under Gear, read
0.034% FS at 162.0 uW. The chopped offset runs also keep Gear's method, since the damped rule lost a
latch of kv_modectl in one seed of the open-loop offset bench of that release (design notes 5.2).

## 8. Review runs

These runs answer the design review and are not rows of the specification. The kv_ota1 in them is
the extracted one. They ran on the release before the chopper quads joined kv_int1 and were not
rerun, except those marked as the cascade's release (the release before this one, whose blocks
differ from this one's in the idle stage's bias switches and the p2d delay) and switch_r, whose
figures are those of the CI run of section 2. None of the others was rerun on this release.

| run | figure | result |
|---|---|---|
| `make ota1_ff_low` (ota1_ac at ff_hot with vdd = 1.7 V) | OTA1 DC gain, centre / over +-0.3 V per side | 74.8 dB / 63.5 dB |
| ota1_noise at ss_hot | OTA1 input noise, 20 Hz to 4 kHz, flicker / white (.noise estimate) | 8.9e-11 / 1.1e-12 V^2 |
| ota1_noise at ff_hot | the same | 9.1e-11 / 1.1e-12 V^2 |
| switch_r at ss_cold | R x Cs1, p2 path through the input quad from vrefp / from vrefn / p1 path | 4.27 / 4.27 / 14.9 ns |
| switch_r at ss_hot | the same | 3.37 / 3.37 / 7.98 ns |
| `make overload_model` (model, tt, cascade's release) | largest DC input with the states bounded / within the measured OTA swing, base / chop = 1 / ord3 = 1 / both | 0.90 / 0.79, 0.90 / 0.78, 0.85 / 0.79, 0.85 / 0.78 of full scale |
| `make overload_tran` (transistors, tt) | error over cycles 40 to 240 after 100 cycles at 0.95 FS and an 8-cycle rst | 0.0049% FS |
| `make overload_tran3` (transistors, tt, ord3 = 1, cascade's release) | the same on Y through the four boxcars; y3 during the overload | 0.0061% FS; y3 down to -1.55 V |
| `make sndr_plot` (model, tt and ff_hot, cascade's release) | peak SNDR of the bitstream, 1 kHz tone, chop = 0 / chop = 1; peak word SNDR of the chopped cascade | tt: 82.1 / 83.1 dB, 95.7 dB; ff_hot: 82.6 / 83.1 dB, 94.5 dB |

The noise figures are estimates from .noise on the OTA held in the integrating phase. ngspice has no
periodic noise analysis, and the white part is the in-band density, not the sampled noise that the
model folds (design notes 4).

## 9. Layout of the tree

| path | content |
|---|---|
| spice/ | cells, one a file; kv_int1, kv_int2, kv_int3 and kv_mod are parents included by the benches |
| layout/ | the gdstk script that draws kv_ota1 |
| benches/ | ngspice testbenches and their shared pieces |
| kurvane/ | measurement code (bitstream mean, settling, loop gain, comparator and clock timing, SNDR, ngspice data reader), the modulator model and its benches |
| scripts/ | gm/ID sweeps and lookup, plotting, layout rendering, the crossings table, the decimator's cases and flow, the datasheet tables, the CPU table of a sign-off run |
| rtl/ | the decimator, kv_sinc3.sv (sinc3, and sinc4 and droop filter of the cascade's Y) |
| flow/ | the decimator's configuration and constraints for the stock OpenROAD flow |
| review/ | configurations outside CI: corner crossings, power by block, model sweeps |
| tests/ | pytest tests; project-written inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| doc/ | datasheet, sizing, logic cells, decimator and its flow, design review table, design notes, plots |
