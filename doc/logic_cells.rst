Kurvane logic cells
===================

1. Design
---------

Four transistor-level cells turn the master clock into switch drive and close the loop around the
second integrator. kv_clkgen makes the two non-overlapping phases with their delayed copies and
complements. kv_comp is a StrongARM latch comparator followed by an SR latch, clocked by p1. kv_dacdrv
gates the latched bit with p2d to select the reference for each DAC switch. kv_modectl latches the mode
pins in reset and drives the chopper quads of the first integrator (kv_chop1). The first three use
regular-threshold devices (nfet_01v8, pfet_01v8) and are static CMOS apart from the StrongARM latch.
kv_modectl adds low-threshold NMOS pass devices and readers (section 6). No cell holds resistors or
capacitors other than the estimated wire loads.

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
   * - kv_modectl
     - clk rst chop ord3 p2d p1 ch1 ch1b ch2 ch2b m3 m3b vdd vss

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
   * - ch1, ch1b, ch2, ch2b
     - Chopper lines. ch1 high with ch1b low closes the straight paths of kv_chop1, ch2 high with
       ch2b low the crossed ones.
   * - m3, m3b
     - ord3 as latched in reset, and its complement.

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

6. Mode control (kv_modectl)
----------------------------

6.1 Operation
~~~~~~~~~~~~~

kv_modectl holds the two mode pins and drives the four chopper lines of kv_chop1. It has 39 MOSFETs.
clk is not used, because p2d and p1 carry every edge that the cell needs.

The mode latches are NMOS pass devices gated by rst, each followed by an inverter and a weak keeper
(0.42/8 um). While rst is high the latch follows its pin, and while rst is low it holds, so a change of
chop or ord3 outside reset takes effect only at the next reset. The passed high reaches only about
0.8 V at fs_cold, so the pass devices are nfet_01v8_lvt and each reading inverter has a low-threshold
NMOS and a weak PMOS. The keeper then restores the node to vdd. m3 is the ord3 latch's node and m3b
its inverter.

The divider is a master and slave pair. The master (sw) is written while p2d is high. It is set when
the lines are straight (read from ch1), chop is latched high and rst was low at the last p1, and
cleared otherwise. The slave is the pair of line gates, each an OAI that turns its own pair off when
p2d is low and sw asks for the other state, and turns it on again only when the other pair's PMOS line
is at its off rail. The two gates therefore form a set-reset latch that changes only between the fall
of p2d and the rise of p1, with both pairs off in between. Each gate drives its NMOS line through an
inverter, and the NMOS line drives the PMOS line through a larger inverter (NMOS 5 um, PMOS 12 um), so
the PMOS line is the last of its pair to turn off and is the one the other gate watches.

rst reaches the master through rsp, a node that a pass device gated by p1 writes from rst in every
cycle. A reset that ends in p2 is therefore seen by the master only after the next p1, so cycle 0 (the
first p1 after rst falls) is straight and the first swap comes at the end of it. While rsp is high,
sw is held low and the lines are made straight at the next fall of p2d. rsp holds only from one p1 to
the next and needs no keeper. In operation it sits at 0 V, as does rst, so its pass device has no
voltage across it to leak through.

The delays come from the gates themselves. The series pull-up of each OAI (two PMOS of 0.42/1 um)
sets the time from the fall of p2d to the first line moving, and the pull-down from the watched line
(NMOS of 0.42/4 um) sets the gap between the pairs.

Note that in reset with chop high the write path of sw (XMn1, 0.42/1.5 um) fights the reset device
XMr2 while p2d is high. That current flows only in reset.

6.2 Ports
~~~~~~~~~

The ports of kv_modectl are listed below in netlist order.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - not used
   * - rst
     - in
     - active high; opens the mode latches and makes the lines straight
   * - chop, ord3
     - in
     - mode pins, latched while rst is high
   * - p2d, p1
     - in
     - phases from kv_clkgen; the lines move between the fall of p2d and the rise of p1
   * - ch1, ch1b
     - out
     - straight lines of kv_chop1, on when ch1 is high and ch1b low
   * - ch2, ch2b
     - out
     - crossed lines of kv_chop1, on when ch2 is high and ch2b low
   * - m3, m3b
     - out
     - latched ord3 and its complement; m3b holds kv_int3 in reset and gates its phases
   * - vdd, vss
     - supply
     - 1.7 to 1.9 V

With chop latched low the straight lines stay on in every cycle. With chop latched high the lines are
straight in even cycles and crossed in odd ones, counted from cycle 0.

6.3 Timing
~~~~~~~~~~

The next table gives the swap timing over corners. Figures are from the schematic, run with
``signoff sim signoff/kurvane.toml modectl --corner CORNER``. The bench drives kv_clkgen with the
comparator bench's lumped loads and the wire loads of kv_mod, and loads the lines with the first cut
of kv_chop1. Levels are taken at 10% of vdd from each rail, and each figure is the worst over six
swaps, three in each direction. The window is the time from p2d within 10% of its off rail to p1
leaving its off rail by 10%, the least over the same swaps.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Window from p2d to p1 (ns)
     - 7.23
     - 8.95
     - 10.29
     - 5.98
   * - Margin to the fall of p2d, to the first line moving (ns)
     - 1.79
     - 2.59
     - 2.27
     - 1.30
   * - Gap, straight to crossed (ns)
     - 1.36
     - 1.60
     - 2.16
     - 1.25
   * - Gap, crossed to straight (ns)
     - 1.35
     - 1.60
     - 2.13
     - 1.30
   * - Margin to the rise of p1, from the last line settled (ns)
     - 2.20
     - 2.58
     - 3.21
     - 1.72
   * - Slowest chopper-line edge, 10% to 90% (ns)
     - 0.97
     - 1.11
     - 1.55
     - 0.85
   * - Supply power, chop = 1 (µW)
     - 1.08
     - 0.90
     - 0.94
     - 2.83

The project's rows hold the margin to p2d at 1 ns or more, the gaps and the margin to p1
at 0.5 ns or more, and the counts exactly. At every corner cycle 0 was straight and the lines swapped
at every cycle after it, a change of the pins outside reset moved no latched bit, the reset after it
moved both, and with chop latched low the lines stayed straight in every cycle.

The same bench with the quads doubled (a second kv_chop1 on the lines, run once outside the
configuration) gave a margin to p2d of 1.86 / 2.42 ns, gaps of 1.45 / 2.08 ns and a margin to p1 of
1.74 / 2.66 ns at tt / ss_hot, so the drivers keep their timing as the quads grow. In reset with chop
high the cell draws 35 µW at tt through the fight described in section 6.1, and with chop = 0
outside reset it draws under 0.01 µW (both read from the supply current of the tt run above).

6.4 Corner crossings
~~~~~~~~~~~~~~~~~~~~

The next table gives the same figures at the crossings of the architecture's corner ranges, run with
``signoff sim review/crossings.toml modectl --corner NAME`` (schematic), one crossing after the other.
The figures are thinnest at ff, 1.9 V, -40 C with high passives, where the window is shortest.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, -40 C, low RC
     - ss, 85 C, low RC
     - ff, 1.7 V, 85 C, low RC
     - ff, 1.9 V, -40 C, high RC
     - sf, -40 C
     - sf, 85 C
     - fs, -40 C
     - fs, 85 C
   * - Window from p2d to p1 (ns)
     - 8.95
     - 10.29
     - 7.76
     - 5.04
     - 8.46
     - 9.32
     - 7.47
     - 8.61
   * - Margin to the fall of p2d (ns)
     - 2.59
     - 2.27
     - 1.70
     - 1.37
     - 2.62
     - 2.20
     - 1.96
     - 1.82
   * - Gap, straight to crossed (ns)
     - 1.60
     - 2.16
     - 1.42
     - 0.80
     - 1.15
     - 1.69
     - 1.38
     - 1.85
   * - Gap, crossed to straight (ns)
     - 1.60
     - 2.13
     - 1.44
     - 0.81
     - 1.15
     - 1.71
     - 1.39
     - 1.83
   * - Margin to the rise of p1 (ns)
     - 2.58
     - 3.21
     - 2.55
     - 1.50
     - 2.66
     - 3.27
     - 2.38
     - 2.72
   * - Slowest chopper-line edge (ns)
     - 1.11
     - 1.55
     - 1.10
     - 0.73
     - 0.95
     - 1.09
     - 0.88
     - 1.13
   * - Supply power, chop = 1 (µW)
     - 0.90
     - 0.94
     - 1.96
     - 1.20
     - 0.82
     - 1.02
     - 1.52
     - 1.34

Every crossing also read cycle 0 straight, no latched bit moved outside reset, both moved in the
second reset, and the lines stayed straight with chop latched low.

6.5 Schematic
~~~~~~~~~~~~~

The schematic below labels each device group by its instance names in ``spice/kv_modectl.spice``.

.. code-block:: text

            rst                          p1
             |                            |
   chop --[XMc1]--+-- chl --[XMc2,3>o]-- chlb       rst --[XMr1]-- rsp
                  +--<o XMc4,5 (keeper)--+                           |
   ord3 --[XMo1]--+-- m3  --[XMo2,3>o]-- m3b                      [XMr2] sw to vss
                  +--<o XMo4,5 (keeper)--+

                   chl                p2d
                    |                  |
   ch1 ---------[XMn1]--+-- nxt ---[XMn3]--+-- sw --[XMn4,5>o]-- swb
                        |                  +--<o XMn6,7 (keeper)--+
          chlb --[XMn2] to vss

   p2d, swb, ch2b --> OAI XMs1-6 -- as --[XMs7,8>o]-- ch1 --[XMs9,10>o]-- ch1b --+
                                                                                  |
   p2d, sw,  ch1b --> OAI XMx1-6 -- ac --[XMx7,8>o]-- ch2 --[XMx9,10>o]-- ch2b --+

   as = NOT((p2d OR swb) AND ch2b)      ac = NOT((p2d OR sw) AND ch1b)

7. Power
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

8. Test conditions
------------------

Every deck ramps vdd from 0 to its corner value in 2 µs and starts the 1.024 MHz clock at 2.5 µs,
through 50 ohm with 1 ns edges and 50% duty. The corners are tt (1.8 V, 27 C), ss_cold (1.7 V,
-40 C), ss_hot (1.7 V, 85 C) and ff_hot (1.9 V, 85 C). The cells hold no MIM or poly devices, so the
capacitor and resistor corners do not apply. Phase and power figures are read over cycles 4 to 7
after the clock starts. In clkgen_bench the comparator inputs alternate by ±100 mV so that d
toggles and both select lines switch.

The modectl testbench (``benches/modectl.sp``) starts its clock at 3 µs and holds rst high for the
first four cycles, with chop = 1 and ord3 = 0. Cycles 0 to 7 follow with chop latched high. In cycle
4 the pins flip to chop = 0 and ord3 = 1 while rst is low, and rst is then asserted for three cycles
from the middle of cycle 7's p2, before five more cycles run with the new values. rst enters through
50 ohm and the mode pins through 1 kohm, each with 1 ns edges. kv_modectl has a supply source of its
own, whose current gives its power over the first four chopping cycles. The signal ports of kv_chop1
are held at 0.85 V (sp, sn through 2 kohm, ip, in through 20 kohm) and 0.9 V (yp, yn through 2 kohm,
op, on through 20 kohm), and m3 carries 2 fF and m3b 20 fF, the cascade stage's mode gates and their
wire.
