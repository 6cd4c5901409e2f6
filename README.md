# Kurvane

Kurvane is the sensor ADC modulator of a low-power microcontroller. It is a second-order, fully
differential switched-capacitor delta-sigma modulator on SKY130 at 1.8 V (1.7 to 1.9 V, -40 to 85 C),
clocked at 1.024 MHz with an oversampling ratio of 128 for a 4 kHz band. Full scale is +-0.9 V
differential, set by the references vrefn = 0.45 V and vrefp = 1.35 V. Both integrators are built
around NMOS-input telescopic cascode OTAs with switched-capacitor common-mode feedback, biased from
one 10 uA reference. The circuits are SPICE subcircuits in `spice/`, one cell a file, sized from gm/ID
tables that `scripts/gmid.py` builds from ngspice sweeps of the kit's devices.

## 1. Block diagram

```
            +-------------------- kv_bias <-- iref (10 uA)
            |  vbn vcn vcp vbp vcmi vcm
            v
 vinp --> kv_int1 --y1--> kv_int2 --y2--> kv_comp --d/db--> buffers --> dout, doutb
 vinn --> (kv_sc1 +       (kv_sc2 +         |  (StrongARM,
           kv_ota1)        kv_ota2)         |   SR latch)
            ^                 ^             v
            |                 +------- kv_dacdrv (sel = p2d AND d)
            +------------------------------ selp/seln
 clk ---> kv_clkgen --> p1 p1d p2 p2d and complements, to every block
```

The loop is a Boser-Wooley structure with b1 = a1 = 0.2, c1 = 0.5 and a2 = 0.2. Each integrator is a
parent cell (`kv_int1`, `kv_int2`) that joins a switched-capacitor network (`kv_sc1`, `kv_sc2`) to its
OTA (`kv_ota1`, `kv_ota2`). The split lets the stability benches break each loop at the OTA inputs.
`kv_mod` is the top.

| port | direction | function |
|---|---|---|
| vinp, vinn | in | differential input, common mode 0.9 V |
| vrefp, vrefn | in | references, 1.35 V and 0.45 V |
| iref | in | 10 uA bias current, sunk by kv_bias |
| clk | in | 1.024 MHz clock, p1 while high |
| rst | in | active high, at least 8 cycles; shorts both integrators |
| dout, doutb | out | bitstream, 1 when the loop's input is positive |
| vdd, vss | supply | 1.7 to 1.9 V |

## 2. Results

The table gives each row of the specification with the run that made it: `signoff run
signoff/kurvane.toml` in CI on this machine, with its values in
`build/signoff/kurvane/spec/values.csv`. Every figure comes from the schematic (transistors with
junction areas and estimated wire loads, kit models at the corner). Nothing here is from an extracted
layout yet, and the model and the decimator do not exist yet.

| row | limit | result | bench, corners |
|---|---|---|---|
| DC tracking at +half scale, cycles 40 to 240 | <= 1% FS | 0.0049% (tt, ss_cold), 0.034% (ss_hot), 0.044% (ff_hot) | mod_dc, all |
| DC tracking at -half scale | <= 1% FS | 0.0049% | mod_neg, tt |
| Analog power, supply and references | <= 360 uW | 153 uW | mod_dc, tt |
| OTA1 DC gain in the p2 network | >= 60 dB | 71.9 dB (ff_hot) to 81.3 dB (ss_cold) | ota1_ac, all |
| int1 settling to 0.1% after the 0.675 V step | <= 300 ns | 139 ns (ss_cold), 148 ns (ss_hot) | int1_step |
| int1 phase margin, differential | >= 60 deg | 78.2 deg (ss_cold) | int1_loop, all |
| int1 phase margin, CMFB | >= 45 deg | 82.7 deg (ff_hot) | int1_loop, all |
| int2 phase margin, differential | >= 60 deg | 73.9 deg (ff_hot) | int2_loop, all |
| int2 phase margin, CMFB | >= 45 deg | 56.8 deg (ss_cold) | int2_loop, all |
| Offset, abs(mean) + 3 sigma, 30 seeds | <= 5 mV (stretch 3 mV) | 4.0 mV (stretch missed) | mod_offset, tt |
| Model SNDR, model agreement, decimator | see specification | not built | listed in signoff/pending |

The project adds rows of its own from the design review. They hold the Cs1 switch paths (R x Cs1 of
3.52 ns and 3.15 ns in p2 against 5 ns, and 15.5 ns in p1 against 40 ns, worst at ss_cold), the OTA1
gain over +-0.3 V per side (61.1 dB at ss_hot against 60 dB) and the operating point of every
held-phase bench (within 1.8 mV of its transient against 5 mV).

The offset spread is the circuit's: 29 of the 30 seeds lie within 1.5 mV, one reads -5.9 mV, and
the mean is -0.19 mV with a sigma of 1.27 mV. An ideal loop resolves the same window to a sigma of
0.13 mV (numpy check, design notes 2.8).

Rows that are not met, and parts that are not built yet, are listed with their reasons in
`signoff/pending`, which CI prints.

`doc/mod_dc_tt.png` shows y1, y2 and the bitstream of the mod_dc run at tt (schematic). It was made
by `make demo` (scripts/plot_mod.py) and copied from `build/mod_dc_tt.png`.

## 3. Use

Two commands do all the set-up on a fresh machine (a Python virtual environment in `.venv` with the
pinned packages of `requirements.txt`). The first runs the main job: the modulator at tt with the
+half-scale input, printing its figures and writing `build/mod_dc_tt.png` (y1, y2 and the bitstream).
The second passes the tests.

    make demo
    make test

`make test` builds the gm/ID tables, runs the measurement tests (pytest) and then
`signoff run signoff/kurvane.toml`. The project needs the `signoff` command, its sign-off tool, on
PATH. Its last line is the verdict, and only SIGNOFF PASS is signed off. While the items of
`signoff/pending` stand, the verdict is SIGNOFF OPEN.

## 4. Run time

A whole-modulator transient must take at most 3 minutes on one thread. In the CI run above, mod_dc took 145 s
at tt and 161 s at ss_cold (wall time of the ngspice run on one thread, with other runs sharing this
machine's 8 cores), and each mismatch sample of mod_offset took 160 to 170 s. The whole of CI took 14
minutes 23 seconds.

## 5. Review runs

These runs answer the plan's review and are not rows of the specification. Every figure is from the
schematic.

| run | figure | result |
|---|---|---|
| `make ota1_ff_low` (ota1_ac at ff_hot with vdd = 1.7 V) | OTA1 DC gain, centre / over +-0.3 V per side | 71.2 dB / 62.6 dB |
| ota1_noise at ss_hot | OTA1 input noise, 20 Hz to 4 kHz, flicker / white (.noise estimate) | 8.9e-11 / 1.1e-12 V^2 |
| ota1_noise at ff_hot | the same | 8.9e-11 / 1.1e-12 V^2 |
| switch_r at ss_cold | R x Cs1, p2 path from vrefp / from vrefn / p1 path | 3.52 / 3.15 / 15.5 ns |
| switch_r at ss_hot | the same | 2.64 / 2.87 / 8.53 ns |

The noise figures are estimates from .noise on the OTA held in the integrating phase. ngspice has no
periodic noise analysis, and the white part is the in-band density, not the sampled noise that the
model will fold.

## 6. Layout of the tree

| path | content |
|---|---|
| spice/ | cells, one a file; kv_int1, kv_int2 and kv_mod are parents included by the benches |
| benches/ | ngspice testbenches and their shared pieces |
| kurvane/ | measurement code: bitstream mean, settling, loop gain, SNDR, ngspice data reader |
| scripts/ | gm/ID sweeps and lookup, plotting |
| tests/ | pytest tests; project-written inputs in tests/cases/ |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | sizing, logic cells, design review table and design notes |
