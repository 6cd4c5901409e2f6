Kurvane logic cells
===================

1. Design
---------

Three transistor-level cells turn the master clock into switch drive and close the loop around the
second integrator. kv_clkgen makes the two non-overlapping phases with their delayed copies and
complements. kv_comp is a StrongARM latch comparator followed by an SR latch, clocked by p1. kv_dacdrv
gates the latched bit with p2d to select the reference for each DAC switch. All three use
regular-threshold devices (nfet_01v8, pfet_01v8), are static CMOS apart from the StrongARM latch, and
hold no resistors or capacitors other than the estimated wire loads.

Every figure in this note comes from transient simulation of the schematic in ngspice, with junction
areas on every device and the wire-load estimates of each cell. Each table names the testbench deck and
corner that made its figures.

2. Ports
--------

The ports of the three cells are listed below in netlist order.

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports
   * - kv_clkgen
     - clk p1 p1b p1d p1db p2 p2b p2d p2db vdd vss
   * - kv_comp
     - inp inn clk d db vdd vss
   * - kv_dacdrv
     - d db p2d selp selpb seln selnb vdd vss

The function of each output is summarised in the next table.

.. list-table::
   :header-rows: 1

   * - Signal
     - Function
   * - p1, p1d
     - High while clk is high. p1 falls before p1d (bottom-plate lead).
   * - p2, p2d
     - High while clk is low. p2 falls before p2d.
   * - p1b, p1db, p2b, p2db
     - Complements for the PMOS gates of the transmission gates.
   * - d, db
     - d is 1 when v(inp) > v(inn) at the rising edge of clk, held until the next rising edge.
   * - selp, selpb
     - p2d AND d, and its complement.
   * - seln, selnb
     - p2d AND db, and its complement.

3. Phase generator (kv_clkgen)
------------------------------

3.1 Operation
~~~~~~~~~~~~~

The input clock is squared by two inverters into ck and its complement. Each phase has a NAND gate
that combines its clock with the other group's delayed complement line (p1 waits for p2db to rise,
p2 waits for p1db). The NAND feeds four long-channel inverters (0.42/1.8 um), which set the
non-overlap, then a restoring inverter and the drivers of the phase and its complement. The delayed
copy is taken from the same chain through an inverter whose NMOS is 0.42/13 um and whose PMOS is of
minimum length, so only the falling edge is delayed. p1d therefore rises within 0.4 ns of p1 but
falls about 3 ns after it.

Because the feedback is taken from the loaded output line itself, the non-overlap is counted from the
last switch to open and does not depend on how the line is loaded. The drivers are sized for about
1 ns edges at the slow corners (NMOS 3.5 um and PMOS 9 um on p1, p1b, p2, p2b; 2.75 um and 7 um on
the delayed lines). Each complement is one small inverter ahead of or behind its phase, so the skew
stays under 0.5 ns.

3.2 Timing
~~~~~~~~~~

The next table gives the phase timing over corners. Figures are from the schematic, testbench deck
clkgen_bench_<corner> (for example clkgen_bench_tt), loaded with 0.4 pF on p1, p1b, p2, p2b and
0.3 pF on p1d, p1db, p2d, p2db. Times are taken at half supply, edges from 10% to 90%, and each
figure is the worst over four clock cycles.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Non-overlap, p1d falls to p2 rises (ns)
     - 8.1
     - 9.9
     - 11.5
     - 6.9
   * - Non-overlap, p2d falls to p1 rises (ns)
     - 8.1
     - 10.3
     - 11.5
     - 6.8
   * - Non-overlap of the complements, p1db rises to p2b falls (ns)
     - 7.9
     - 9.4
     - 11.1
     - 6.5
   * - Non-overlap of the complements, p2db rises to p1b falls (ns)
     - 7.8
     - 9.6
     - 11.0
     - 6.5
   * - Bottom-plate lead, p1 falls to p1d falls (ns)
     - 3.05
     - 3.82
     - 4.30
     - 2.77
   * - Bottom-plate lead, p2 falls to p2d falls (ns)
     - 3.07
     - 3.90
     - 4.44
     - 2.59
   * - p1d rises after p1 (ns)
     - 0.19
     - 0.37
     - 0.29
     - 0.29
   * - p2d rises after p2 (ns)
     - 0.22
     - 0.38
     - 0.37
     - 0.30
   * - Shortest phase high time (ns)
     - 476.9
     - 474.3
     - 472.4
     - 478.7
   * - Largest skew, phase to complement (ns)
     - 0.29
     - 0.44
     - 0.39
     - 0.29
   * - Slowest edge on any phase or sel line (ns)
     - 0.89
     - 0.96
     - 0.99
     - 0.82

The two groups never overlap. From the end of the supply ramp on, at every time point one of the
groups had all four of its lines within 0.2 mV of their inactive level, at every corner (same decks).

4. DAC driver (kv_dacdrv)
-------------------------

Each select line is a NAND of p2d with d (or db), followed by a driver for the line and, through one
small inverter, a driver for its complement. The drivers (NMOS 1.5 um, PMOS 3 um) are sized for
0.15 pF on each output. d and db settle early in p1, while p2d is low, so selp and seln are never high
together and both fall with p2d.

The next table gives the select timing against p2d. Figures are from the schematic, testbench deck
clkgen_bench_<corner>, in which kv_comp, clocked by p1, drives d and db.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - selp or seln rises after p2d (ns)
     - 0.45
     - 0.65
     - 0.58
     - 0.38
   * - selp or seln falls after p2d (ns)
     - 0.46
     - 0.66
     - 0.62
     - 0.38
   * - Highest voltage reached by selp and seln together (mV)
     - < 0.1
     - < 0.1
     - < 0.1
     - < 0.1

5. Comparator (kv_comp)
-----------------------

5.1 Operation
~~~~~~~~~~~~~

The StrongARM latch has an NMOS input pair of 2/0.5 um, a 2 um tail switch, cross-coupled NMOS and
PMOS pairs of 1 um, and four reset PMOS that precharge the latch and the input-pair drains to vdd
while clk is low. When clk rises the side with the higher input discharges first and the latch
regenerates. Each latch node drives two inverters in series before the cross-coupled NAND SR latch,
so the latch nodes see the same load whatever the state held in the SR latch. The SR latch keeps d
and db through the reset phase, and each NAND drives about 20 fF.

The input pair is kept at about 1 um² because the channel charge drawn at the rising clock edge sets
the kickback. At 2 um² the kickback with ±0.8 V differential input reached 12 mV at ff_hot. Offset is
not simulated here and is shaped by the loop.

5.2 Performance
~~~~~~~~~~~~~~~

The next table gives the comparator figures over corners. Figures are from the schematic, testbench
deck comp_bench_<corner>, with each input driven through 20 kohm with 1 pF to ground, 20 fF on d and
db, and clk entering through 50 ohm with 1 ns edges. Decision time runs from clk at half supply to
the later of the rising output reaching 90% and the falling output reaching 10%, and is taken only
where the output changes state.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Decision time, 1 mV differential (ns)
     - 1.28
     - 1.86
     - 1.62
     - 1.06
   * - Decision time, 100 mV differential (ns)
     - 0.98
     - 1.31
     - 1.26
     - 0.81
   * - Decision time, 800 mV differential (ns)
     - 0.71
     - 0.94
     - 0.97
     - 0.59
   * - Hysteresis (mV)
     - < 0.02
     - < 0.02
     - < 0.02
     - < 0.02
   * - Kickback, peak on either input (mV)
     - 5.6
     - 5.1
     - 5.6
     - 6.1
   * - Kickback, peak differential (mV)
     - 4.9
     - 4.6
     - 4.8
     - 5.1
   * - Supply power at 1.024 MHz (µW)
     - 0.19
     - 0.16
     - 0.18
     - 0.67

Hysteresis is bounded by deciding inputs of ±10 µV right after a 100 mV decision of the opposite
sign. Every such decision was correct, so the memory of the previous decision is under 0.02 mV.
Kickback is the largest difference between an input pin and its source over both clock edges of
every cycle, with inputs up to ±0.8 V differential (each input between 0.5 V and 1.3 V).

Note that the comparator's memory can only be read with tight solver tolerances. The comparator deck
sets reltol to 1e-6, abstol to 1e-15 and vntol to 1 nV. At the default reltol of 1e-3 the precharged
nodes settle only to within about a millivolt, and at tt a 1 mV input after an opposite decision was
resolved the wrong way, which looks like more than 1 mV of hysteresis but is a solver artefact.

6. Power
--------

The next table gives the supply power of the phase generator and the DAC driver, averaged over four
clock cycles with the loads of section 3.2. Figures are from the schematic, testbench deck
clkgen_bench_<corner>. Most of it is the C V² f of the phase lines.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - kv_clkgen (µW)
     - 11.2
     - 9.8
     - 10.0
     - 16.7
   * - kv_dacdrv (µW)
     - 1.1
     - 1.0
     - 1.0
     - 1.9
   * - kv_clkgen and kv_dacdrv (µW)
     - 12.3
     - 10.7
     - 11.0
     - 18.7

7. Test conditions
------------------

Every deck ramps vdd from 0 to its corner value in 2 µs and starts the 1.024 MHz clock at 2.5 µs,
through 50 ohm with 1 ns edges and 50% duty. The corners are tt (1.8 V, 27 C), ss_cold (1.7 V,
-40 C), ss_hot (1.7 V, 85 C) and ff_hot (1.9 V, 85 C). The cells hold no MIM or poly devices, so the
capacitor and resistor corners do not apply. Phase and power figures are read over cycles 4 to 7
after the clock starts. In clkgen_bench the comparator inputs alternate by ±100 mV so that d
toggles and both select lines switch.
