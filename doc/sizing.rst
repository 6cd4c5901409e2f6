=====================================
Kurvane OTA and bias sizing
=====================================

1. Design
=========

Both integrators use the same fully differential telescopic cascode OTA. An NMOS input pair sits on a
split tail, NMOS cascodes (gate vcn) and low-threshold PMOS cascodes (gate vcp) stack the output, and
long PMOS loads (gate vbp) return half the tail current to each side. kv_ota1 carries 40 uA and
kv_ota2 is the same circuit with every current-carrying width divided by five, so both run at the same
current densities from one set of bias voltages.

The common-mode feedback is switched-capacitor and lives inside each cell. Cc couples each output to
the node ``cmfb``. The Cr pair is refreshed between vcm and vbn in p1 and placed in parallel with Cc in
p2, so at balance the output common mode sits at vcm plus the difference between ``cmfb`` and vbn.
``cmfb`` drives half the tail (XM10) and vbn drives the other half (XM9). The fixed half halves the
common-mode loop gain and the gate load on ``cmfb``, which keeps the CMFB phase margin in p1, where the
output load is lightest, and it bounds how far a CMFB upset can move the tail current. The sources of
the input pair form the node ``tail``.

kv_bias turns the 10 uA reference into every bias. The reference sinks into a diode at tail density,
and an RC filter (about 90 kohm and 1 pF) keeps the source's noise off the tail gates (vbn). vbp comes
from a quarter-size load and cascode replica, so the replica load sees the same Vds as the OTA loads.
vcp and vcn come from quarter-size cascode diodes whose sources sit on a res_high_po resistor that sets
the load Vds and the pair's drain voltage. vcmi is a replica of an input device at its density, on a
resistor that sets the tail Vds, buffered by a weak-inversion nfet_01v8_lvt follower with a 5 pF MIM
capacitor. vcm is the midpoint of two 300 kohm res_high_po resistors between vrefp and vrefn, with a
2 pF MIM capacitor.

2. Ports
========

The subcircuits have the ports below, in this order.

+---------+---------------------------------------------------------------------+
| cell    | ports                                                               |
+=========+=====================================================================+
| kv_bias | iref vrefp vrefn vbn vcn vcp vbp vcmi vcm vdd vss                   |
+---------+---------------------------------------------------------------------+
| kv_ota1 | inp inn outp outn vbn vcn vcp vbp vcm p1 p1b p2 p2b vdd vss         |
+---------+---------------------------------------------------------------------+
| kv_ota2 | inp inn outp outn vbn vcn vcp vbp vcm p1 p1b p2 p2b vdd vss         |
+---------+---------------------------------------------------------------------+

The input inp drives outn and inn drives outp, so the integrating capacitor of the inp side goes from
outn back to inp. Benches can reach the internal nodes ``xota.cmfb`` and ``xota.tail`` by name.

3. Sizing from the gm/ID tables
===============================

The tables come from scripts/gmid.py, which sweeps Vgs of 5 um wide devices at L of 0.15 (0.35 for
pfet_01v8_lvt), 0.5, 1, 2 and 4 um and \|Vds\| of 0.9 V and 0.3 V, at -40, 27 and 85 C, for the tt, ss
and ff models. scripts/gmid_lookup.py interpolates one point. Lengths were chosen from the 85 C tables
at \|Vds\| = 0.3 V, which is close to the Vds that the cascoded devices see. The table below gives, for
each kv_ota1 device, the table point (tt, 85 C, \|Vds\| = 0.3 V, 20 uA) and the size drawn from it.

+-----------+----------------+------------+----------------+-----------+-------------------------------------------+
| device    | type           | W/L (nf)   | table point    | W from    | reason                                    |
|           |                |            | gm/ID, ID/W    | table     |                                           |
+===========+================+============+================+===========+===========================================+
| XM1, XM2  | nfet_01v8      | 100/1 (10) | 19, 0.187 uA/um| 107 um    | 100 um^2 for flicker noise and offset     |
+-----------+----------------+------------+----------------+-----------+-------------------------------------------+
| XM3, XM4  | nfet_01v8      | 20/1 (2)   | 15, 1.01 uA/um | 19.7 um   | L = 1 um for the cascode's gm/gds         |
+-----------+----------------+------------+----------------+-----------+-------------------------------------------+
| XM5, XM6  | pfet_01v8_lvt  | 80/1 (8)   | 12, 0.264 uA/um| 75.8 um   | vcp stays above 0.5 V at ss_cold          |
+-----------+----------------+------------+----------------+-----------+-------------------------------------------+
| XM7, XM8  | pfet_01v8      | 30/4 (3)   | 6.5, 0.561     | 35.6 um   | 120 um^2, gm/ID at most 8 at 85 C         |
|           |                |            | uA/um          |           |                                           |
+-----------+----------------+------------+----------------+-----------+-------------------------------------------+
| XM9, XM10 | nfet_01v8      | 24/2 (2)   | 14, 0.741 uA/um| 27.0 um   | Vdsat near 0.12 V, two 12 um fingers      |
+-----------+----------------+------------+----------------+-----------+-------------------------------------------+
| switches  | nfet/pfet lvt  | 0.5/0.15,  | not applicable | not       | small, to limit charge injection          |
|           |                | 1/0.35     |                | applicable|                                           |
+-----------+----------------+------------+----------------+-----------+-------------------------------------------+

pfet_01v8 has \|Vth\| near 1.0 V at 85 C and 1.15 V at ss, -40 C, so a regular-threshold PMOS cascode
would need vcp near 0 V at ss_cold. The cascodes are therefore pfet_01v8_lvt. The loads stay
pfet_01v8 for their output resistance at low Vds. kv_ota2 keeps every density of kv_ota1, except that
its tail devices are 5.3 um wide instead of 4.8 um, because the single narrow finger carried 11% less
current than one fifth of kv_ota1's tail.

The MIM capacitors are drawn for 2 fF/um^2 on (w + 0.15)(l + 0.15). kv_ota1 has Cc = 0.2 pF
(9.85 x 9.85) and Cr = 0.05 pF (4.85 x 4.85). kv_ota2 has Cc = 0.1 pF and Cr = 0.025 pF.

The bias branches are listed below. Every branch runs at a quarter of one OTA1 side.

+----------------+---------+---------------------------------------------------------------+
| branch         | current | content                                                       |
+================+=========+===============================================================+
| reference      | 10 uA   | XMB0 (12/2) diode, RC filter to vbn                           |
+----------------+---------+---------------------------------------------------------------+
| vbp            | 5 uA    | XMB1 load replica (7.5/4), XMB2 cascode replica (20/1), sink  |
+----------------+---------+---------------------------------------------------------------+
| vcp            | 5 uA    | XRP (l = 72 um), XMB4 cascode diode (20/1), sink              |
+----------------+---------+---------------------------------------------------------------+
| vcn            | 5 uA    | source, XMB7 cascode diode (5/1), XRN (l = 81 um)             |
+----------------+---------+---------------------------------------------------------------+
| vcmi replica   | 5 uA    | source, XMB9 follower replica, XMB10 input replica (25/1),    |
|                |         | XRA (l = 50 um)                                               |
+----------------+---------+---------------------------------------------------------------+
| vcmi follower  | 6 uA    | XMB11 (48/0.5), sink                                          |
+----------------+---------+---------------------------------------------------------------+
| vcm divider    | 1.4 uA  | XR1, XR2 (300 kohm each), from vrefp                          |
+----------------+---------+---------------------------------------------------------------+

The replica sets vcmi to the Vgs of an input device plus the tail Vds, which XRA makes 0.24 V at tt.
That is the tail's Vdsat plus 0.13 V rather than plus 80 mV, because 80 mV left the tail below the
100 mV saturation margin at the centre and under 70 mV at ff_hot. The cost is about 25 mV of vcmi.
XMB9 and XMB11 run in weak inversion (about 0.12 uA/um) to keep the follower's gate low. At ss_cold
the gate still sits at 1.54 V, so the source XMB8 has 0.16 V of Vds against a Vdsat of 0.21 V and
carries 4.1 uA instead of 4.6 uA. vcmi and the tail Vds fall by about 20 mV there, and the tail keeps
0.12 V of margin.

4. Simulated figures
====================

Every figure in this section comes from the schematic (the cells as transistors with their estimated
wire loads) in ngspice 45 with the SKY130 tt, ss or ff models, the res_high and cap_high parameters at
the ss corners and the low ones at ff. The decks are design-time decks that are not kept in the
repository, and each row names the deck and corner that made it. ff_lowv below is ff, 1.7 V, 85 C.
These runs were made with XRP and XRN at 76 um and 89 um. Both were shortened afterwards (to 72 um and
81 um) to hold the OTA's gain over the output swing at ss_hot, so vcn and vcp now sit lower and the
figures of the sign-off benches supersede these. The design notes give the three settings tried.

4.1 Bias voltages
-----------------

The table gives the bias voltages of kv_bias and the tail node of kv_ota1 at each corner, with
kv_ota1 held in p2 at its operating point (schematic, deck ``ac_CORNER_kv_ota1_p2``).

+---------+--------+--------+--------+--------+--------+--------+--------+
| corner  | vbn    | vcn    | vcp    | vbp    | vcmi   | vcm    | tail   |
+=========+========+========+========+========+========+========+========+
| tt      | 0.660  | 1.178  | 0.808  | 0.494  | 0.870  | 0.900  | 0.243  |
+---------+--------+--------+--------+--------+--------+--------+--------+
| ss_cold | 0.713  | 1.239  | 0.505  | 0.313  | 0.895  | 0.900  | 0.212  |
+---------+--------+--------+--------+--------+--------+--------+--------+
| ss_hot  | 0.647  | 1.230  | 0.666  | 0.453  | 0.873  | 0.900  | 0.266  |
+---------+--------+--------+--------+--------+--------+--------+--------+
| ff_hot  | 0.616  | 1.108  | 1.109  | 0.670  | 0.808  | 0.900  | 0.237  |
+---------+--------+--------+--------+--------+--------+--------+--------+
| ff_lowv | 0.615  | 1.097  | 0.916  | 0.472  | 0.797  | 0.900  | 0.229  |
+---------+--------+--------+--------+--------+--------+--------+--------+

All values are in volts.

4.2 Operating point of kv_ota1 at tt
------------------------------------

The operating point below is kv_ota1 at tt with its outputs at 0.898 V, held in p2 in the
integrating-phase network (schematic, deck ``ac_tt_kv_ota1_p2``). The margin is Vds minus the model's
Vdsat.

+-----------+--------+--------+--------+--------+--------+--------+
| device    | Vds    | Vdsat  | margin | ID     | gm     | gm/ID  |
|           | (V)    | (V)    | (V)    | (uA)   | (uS)   | (1/V)  |
+===========+========+========+========+========+========+========+
| XM1, XM2  | 0.192  | 0.061  | 0.132  | 19.0   | 424    | 22.3   |
+-----------+--------+--------+--------+--------+--------+--------+
| XM3, XM4  | 0.462  | 0.097  | 0.365  | 19.0   | 336    | 17.7   |
+-----------+--------+--------+--------+--------+--------+--------+
| XM5, XM6  | 0.523  | 0.100  | 0.423  | 19.0   | 278    | 14.7   |
+-----------+--------+--------+--------+--------+--------+--------+
| XM7, XM8  | 0.379  | 0.239  | 0.140  | 19.0   | 133    | 7.0    |
+-----------+--------+--------+--------+--------+--------+--------+
| XM9       | 0.243  | 0.114  | 0.129  | 19.3   | 298    | 15.4   |
+-----------+--------+--------+--------+--------+--------+--------+
| XM10      | 0.243  | 0.113  | 0.130  | 18.7   | 291    | 15.6   |
+-----------+--------+--------+--------+--------+--------+--------+

The input pair's gate capacitance (cgg) is 0.46 pF per device at tt and 0.47 pF at ss_cold, which
leaves about 0.23 pF of the 0.7 pF Cp1 budget for switches and wiring. kv_ota2 at tt has the same
voltages within 5 mV and a smallest margin of 0.129 V (schematic, deck ``ac_tt_kv_ota2_p2``).

4.3 Gain and stability
----------------------

The AC decks place the OTA in the integrating-phase network (Cint from each output to its summing
node, Cs and Cp from the summing node to AC ground, 100 Gohm across Cint and 1 Gohm from each summing
node to vcmi) or in the holding-phase network (Cint, Cp and the next stage's sampling capacitor). The
``cmfb`` node is held at DC by a bench servo through 10 Mohm and is free in AC. The differential loop
is broken at the pair's gates and the common-mode loop at the gate of XM10, each with a capacitor equal
to the gate's cgg left on the driving node. The gain is the ratio of the differential output to the
differential gate voltage at 1 Hz. The phase margins are the worst over both networks and both held
CMFB phases.

The figures of kv_ota1 are given below (schematic, decks ``ac_CORNER_kv_ota1_NETWORK`` with the CMFB held
in p1 and in p2).

+---------+---------+---------------+-----------+-----------+---------+---------+---------+--------+
| corner  | A0 (dB) | A0 at +-0.3 V | crossover | crossover | PM diff | PM CM   | gm XM1  | margin |
|         |         | per side (dB) | p2 (MHz)  | p1 (MHz)  | (deg)   | (deg)   | (uS)    | (V)    |
+=========+=========+===============+===========+===========+=========+=========+=========+========+
| tt      | 79.1    | 71.9          | 21.9      | 45.5      | 93.3    | 109.7   | 424     | 0.129  |
+---------+---------+---------------+-----------+-----------+---------+---------+---------+--------+
| ss_cold | 82.2    | 74.0          | 24.1      | 49.3      | 93.3    | 107.6   | 474     | 0.121  |
+---------+---------+---------------+-----------+-----------+---------+---------+---------+--------+
| ss_hot  | 78.3    | not run       | 18.9      | 39.3      | 93.2    | 107.8   | 370     | 0.131  |
+---------+---------+---------------+-----------+-----------+---------+---------+---------+--------+
| ff_hot  | 75.3    | not run       | 20.0      | 42.0      | 93.8    | 113.3   | 382     | 0.098  |
+---------+---------+---------------+-----------+-----------+---------+---------+---------+--------+
| ff_lowv | 74.5    | not run       | 19.6      | 41.2      | 93.5    | 114.4   | 375     | 0.093  |
+---------+---------+---------------+-----------+-----------+---------+---------+---------+--------+

The crossover is the differential loop gain's unity-gain frequency in the integrating (p2) and holding
(p1) networks. At tt the OTA's own open-loop gain falls to 0 dB near 28 MHz with the p2 load. Only the
positive swing was run at tt. At ff_lowv only the CMFB phase equal to the network phase was run.

The figures of kv_ota2, with Cint2 = 1 pF, 0.7 pF on each summing node and 50 fF of comparator load,
are given below (schematic, decks ``ac_CORNER_kv_ota2_NETWORK``).

+---------+---------+---------------+-----------+-----------+---------+---------+--------+
| corner  | A0 (dB) | A0 at +-0.3 V | crossover | crossover | PM diff | PM CM   | margin |
|         |         | per side (dB) | p2 (MHz)  | p1 (MHz)  | (deg)   | (deg)   | (V)    |
+=========+=========+===============+===========+===========+=========+=========+========+
| tt      | 77.7    | not run       | 11.8      | 46.3      | 92.3    | 99.7    | 0.129  |
+---------+---------+---------------+-----------+-----------+---------+---------+--------+
| ss_cold | 81.0    | 73.3          | 12.9      | 48.8      | 92.4    | 98.4    | 0.122  |
+---------+---------+---------------+-----------+-----------+---------+---------+--------+
| ss_hot  | 77.0    | not run       | 9.9       | 38.4      | 92.4    | 98.5    | 0.131  |
+---------+---------+---------------+-----------+-----------+---------+---------+--------+
| ff_hot  | 74.0    | not run       | 10.9      | 44.1      | 92.5    | 101.7   | 0.092  |
+---------+---------+---------------+-----------+-----------+---------+---------+--------+
| ff_lowv | 73.2    | not run       | 10.7      | not run   | 92.6    | 102.9   | 0.087  |
+---------+---------+---------------+-----------+-----------+---------+---------+--------+

Phase margins above 90 degrees come from the feed-forward zero of the capacitive feedback network and
from non-dominant poles above 200 MHz. They are single-break estimates, not the figures of the
integrator loop benches.

4.4 Common-mode feedback in transient
-------------------------------------

The transient deck ramps vdd from 0 in 2 us with both OTAs, kv_bias and the phases running from the
start. Each summing node has a bench sampling capacitor (2 pF for kv_ota1, 0.7 pF for kv_ota2) whose
far plate is switched by lvt transmission gates between vcmi in p1 and the summing node in p2, so the
summing-node common mode is set as in the integrator. The table gives the output common mode at the
end of p2 after 38 us (schematic, deck ``tran3_CORNER``).

+---------+----------------+----------------+-----------------------------------+
| corner  | kv_ota1 (V)    | kv_ota2 (V)    | kv_ota1 within 1 mV of final from |
+=========+================+================+===================================+
| tt      | 0.8974         | 0.8985         | 33 us                             |
+---------+----------------+----------------+-----------------------------------+
| ss_cold | 0.8919         | 0.8975         | still moving at 37 us             |
+---------+----------------+----------------+-----------------------------------+
| ss_hot  | 0.8959         | 0.8952         | 31 us                             |
+---------+----------------+----------------+-----------------------------------+
| ff_hot  | 0.9010         | 0.8970         | 32 us                             |
+---------+----------------+----------------+-----------------------------------+

The slow part of the approach is the summing-node common mode, which the sampling capacitor corrects
by about a sixth of its error each cycle. The residual error of the output common mode is the offset
between ``cmfb`` and vbn that the CMFB needs to absorb the mismatch between the load current and half
the tail current. The whole deck draws 81.0 uA from vdd at tt, iref included.

4.5 Bias start-up, current and vcmi load
----------------------------------------

The bias deck ramps vdd from 0 in 2 us and, from 10 us, switches a 2 pF capacitor at 1.024 MHz between
a source 0.45 V above vcmi and vcmi. The ripple is the change of vcmi at the end of each sharing
half-period against its value before switching. The results are given below (schematic, deck
``bias_CORNER_0.45``, and ``bias_CORNER_-0.45`` for a source 0.45 V below vcmi).

+---------+--------------+------------------+--------------+-------------------+-------------------+
| corner  | settled to   | current from vdd | from vrefp   | vcmi change at    | vcmi peak         |
|         | 1 mV (us)    | with iref (uA)   | (uA)         | end of phase (mV) | excursion (mV)    |
+=========+==============+==================+==============+===================+===================+
| tt      | 2.53         | 35.6             | 1.41         | 0.05              | 126 (124 below)   |
+---------+--------------+------------------+--------------+-------------------+-------------------+
| ss_cold | 2.64         | 34.1             | 1.32         | 0.02              | 116 (113 below)   |
+---------+--------------+------------------+--------------+-------------------+-------------------+
| ss_hot  | 2.68         | 35.3             | 1.24         | 0.04              | 116               |
+---------+--------------+------------------+--------------+-------------------+-------------------+
| ff_hot  | 2.44         | 36.5             | 1.55         | 0.04              | 138               |
+---------+--------------+------------------+--------------+-------------------+-------------------+

The peak is the charge sharing of 2 pF onto the 5 pF decoupling capacitor, which the follower
recovers well within the half-period. A peak under 2 mV would need about 450 pF.

4.6 Step response of the OTA alone
----------------------------------

A simpler step deck holds the OTA in p2 and steps the far plates of Cs by 0.675 V per side (kv_ota1,
2 pF through 2.2 kohm) or 0.45 V per side (kv_ota2, 0.7 pF through 5 kohm). It has no real switches,
clock generator or second integrator, so it is not the settling bench. The results are below
(schematic, deck ``step_CORNER_CELL``).

+---------+---------+----------------------+---------------------+--------------------+
| cell    | corner  | summing-node peak,   | wrong-way excursion | 0.1% settling (ns) |
|         |         | differential (mV)    | differential (mV)   |                    |
+=========+=========+======================+=====================+====================+
| kv_ota1 | tt      | 861                  | 831                 | 128                |
+---------+---------+----------------------+---------------------+--------------------+
| kv_ota1 | ss_cold | 848                  | 812                 | 127                |
+---------+---------+----------------------+---------------------+--------------------+
| kv_ota1 | ss_hot  | 837                  | 801                 | 136                |
+---------+---------+----------------------+---------------------+--------------------+
| kv_ota2 | ss_cold | 606                  | 480                 | 171                |
+---------+---------+----------------------+---------------------+--------------------+
| kv_ota2 | ss_hot  | 603                  | 480                 | 191                |
+---------+---------+----------------------+---------------------+--------------------+

5. Chopper quads
================

kv_chop1 holds the two chopper quads of the first integrator. The input quad sits between the
summing nodes of kv_sc1 and the gates of kv_ota1, and the output quad between the outputs of kv_ota1
and the integrator outputs (the plates of Cint1 and y1). Every path is a transmission gate of
low-threshold devices. The input quad is led by its PMOS half, like the bottom-plate switch of
kv_sc1, because the summing nodes reach 1.3 V at the start of p2. kv_int1 joins kv_sc1, kv_chop1 and
kv_ota1. The ports are given below, in this order.

+--------------+---------------------------------------------------------------------------+
| port         | function                                                                  |
+==============+===========================================================================+
| sp, sn       | summing nodes, kv_sc1's xp and xn                                         |
+--------------+---------------------------------------------------------------------------+
| ip, in       | inputs of kv_ota1                                                         |
+--------------+---------------------------------------------------------------------------+
| op, on       | outputs of kv_ota1                                                        |
+--------------+---------------------------------------------------------------------------+
| yp, yn       | integrator outputs, kv_sc1's outp and outn                                |
+--------------+---------------------------------------------------------------------------+
| ch1, ch1b    | high (low) closes the straight paths sp-ip, sn-in, op-yp and on-yn        |
+--------------+---------------------------------------------------------------------------+
| ch2, ch2b    | high (low) closes the crossed paths sp-in, sn-ip, op-yn and on-yp         |
+--------------+---------------------------------------------------------------------------+
| vdd, vss     | supply, with the PMOS bodies on vdd and the NMOS bodies on vss            |
+--------------+---------------------------------------------------------------------------+

5.1 Sizes
---------

Each input-quad path must stay under 500 ohm and each output-quad path under 1 kohm at ss_cold and
ss_hot (the architecture, sections 6 and 12.1). Both quads are held over 0.35 V to 1.35 V. That
covers the summing nodes' jump at the start of p2 and the wrong-way excursion of the OTA outputs,
which int1_step takes to 0.44 V at ss_cold and 0.38 V at ss_hot. A path is weakest near 0.93 V at
ss_cold, where the NMOS half has lost most of its overdrive to body effect and the PMOS half is
barely on. Below that point the NMOS half carries the path and above it the PMOS half. The table
gives the size of every path.

+------------------------------+-----------------+-----------+--------------------------------------+
| devices                      | type            | W/L (um)  | reason                               |
+==============================+=================+===========+======================================+
| XMis1, XMis3, XMic1, XMic3   | nfet_01v8_lvt   | 16/0.15   | low end and the 0.93 V crossover     |
+------------------------------+-----------------+-----------+--------------------------------------+
| XMis2, XMis4, XMic2, XMic4   | pfet_01v8_lvt   | 39/0.35   | top end, 444 ohm worst at ss_cold    |
+------------------------------+-----------------+-----------+--------------------------------------+
| XMos1, XMos3, XMoc1, XMoc3   | nfet_01v8_lvt   | 9/0.15    | low end and the 0.93 V crossover     |
+------------------------------+-----------------+-----------+--------------------------------------+
| XMos2, XMos4, XMoc2, XMoc4   | pfet_01v8_lvt   | 19/0.35   | top end, 890 ohm worst at ss_cold    |
+------------------------------+-----------------+-----------+--------------------------------------+

The widths were chosen for the least gate area with about 10% margin at ss_cold. A design-time sweep
of the conductance per micron of both devices over the range at ss_cold and ss_hot (schematic,
scratch deck, not kept) showed that area nearly flat against the split between the halves. For a
450 ohm input path it stays within 2% of its minimum for NMOS widths of 14 um to 28 um, and for a
900 ohm output path within 1% for 8 um to 12 um. A width near the narrow end of each range was
taken, because it puts the least junction area on the summing nodes. A path takes 16.05 um^2 of
gate in the input quad and 8.0 um^2 in the output quad, 96.2 um^2 for the cell.

5.2 Path resistance
-------------------

switch_r drives each path at 1 kHz from its summing-node or OTA end with the other nodes of its quad
held at the same level, in both chopper states, in steps of 25 mV over 0.35 V to 1.35 V. The figures
below are the worst path of each quad (schematic, ``signoff sim signoff/kurvane.toml switch_r
--corner CORNER`` and ``signoff sim review/crossings.toml switch_r --corner CORNER``). Where the two
quads peak at different levels, the input quad's comes first.

+-----------------+-----------------+------------------+---------------------------+
| corner          | input quad (ohm)| output quad (ohm)| worst level (V)           |
+=================+=================+==================+===========================+
| tt              | 197.8           | 400.3            | 1.1                       |
+-----------------+-----------------+------------------+---------------------------+
| ss_cold         | 443.6           | 889.6            | 0.925                     |
+-----------------+-----------------+------------------+---------------------------+
| ss_hot          | 293.3           | 594.1            | 1.0                       |
+-----------------+-----------------+------------------+---------------------------+
| ff_hot          | 148.5           | 301.1            | 1.275                     |
+-----------------+-----------------+------------------+---------------------------+
| ss_cold_low_rc  | 443.6           | 889.6            | 0.925                     |
+-----------------+-----------------+------------------+---------------------------+
| ss_hot_low_rc   | 293.3           | 594.1            | 1.0                       |
+-----------------+-----------------+------------------+---------------------------+
| ff_hot_low_vdd  | 186.9           | 378.0            | 1.075 / 1.1               |
+-----------------+-----------------+------------------+---------------------------+
| ff_cold_high_rc | 130.4           | 264.9            | 1.225                     |
+-----------------+-----------------+------------------+---------------------------+
| sf_cold         | 330.3           | 661.8            | 1.025                     |
+-----------------+-----------------+------------------+---------------------------+
| sf_hot          | 251.8           | 508.1            | 1.075 / 1.1               |
+-----------------+-----------------+------------------+---------------------------+
| fs_cold         | 224.8           | 456.0            | 0.925                     |
+-----------------+-----------------+------------------+---------------------------+
| fs_hot          | 216.9           | 440.0            | 0.975 / 1.0               |
+-----------------+-----------------+------------------+---------------------------+

The rows chop_in_path (500 ohm) and chop_out_path (1 kohm) hold these figures at ss_cold and ss_hot.
The straight and crossed paths read the same to the printed digits.

5.3 Summing-node load and line charge
-------------------------------------

The input quad adds junction and gate capacitance to each summing node, which counts in Cp1. The
capacitance was read at 1 MHz with the summing node and the OTA input that the closed path joins
driven together, and every other node held. The charge of a chopper line was read as the line rose
from 0 V to vdd in 1 ns. Its partner line held the same paths off, the other pair of lines held the
other paths off, and the input and output quads sat at 0.87 V and 0.9 V. Both include the cell's
estimated wiring (10 fF on each OTA input and 20 fF on each line). The figures below are the
schematic's, from scratch decks that are not kept.

+------------------------------------------------------+----------+----------+
| figure                                               | ss_cold  | ff_hot   |
+======================================================+==========+==========+
| capacitance added to a summing node at 0.87 V (fF)   | 195      | 243      |
+------------------------------------------------------+----------+----------+
| the same, over 0.35 V to 1.3 V (fF)                  | 137-258  | 141-253  |
+------------------------------------------------------+----------+----------+
| ch1 or ch2, rising-edge charge over vdd (fF)         | 60       | 68       |
+------------------------------------------------------+----------+----------+
| ch1b or ch2b, rising-edge charge over vdd (fF)       | 104      | 145      |
+------------------------------------------------------+----------+----------+

With the OTA's gates at about 0.56 pF, the input quad takes Cp1 past its 0.7 pF budget (the
architecture, section 7), so its cost was judged on the settling. A scratch copy of kv_int1 joined
kv_sc1, kv_chop1 and kv_ota1 (its extracted netlist), held the chopper lines by DC sources through
50 ohm, and ran the int1_step setup at the slow corners. The table sets it beside int1_step without
the chopper (schematic cells with the extracted kv_ota1, both runs).

+-----------------------------+------------------+-----------------+
| int1 settling to 0.1%       | ss_cold (ns)     | ss_hot (ns)     |
+=============================+==================+=================+
| without the chopper         | 140.1            | 148.4           |
+-----------------------------+------------------+-----------------+
| straight (ch1)              | 141.2            | 152.9           |
+-----------------------------+------------------+-----------------+
| crossed (ch2)               | 141.2            | 153.0           |
+-----------------------------+------------------+-----------------+

Settling grows by at most 4.6 ns against the 300 ns row, so the switches were not narrowed to save
Cp1, whose 500 ohm bar leaves little room in any case. The wrong-way swing of y1 falls from 881 mV
to 792 mV at ss_cold, because the larger Cp1 takes part of the step at the summing nodes. int1_loop
with the chopper was not run.

6. Cascade stage
================

kv_int3 joins kv_sc3 and a second instance of kv_ota2. kv_sc3 follows kv_sc2 with 50 fF units
(cap_mim_m3_1, 4.85 um a side), so that its ratios are counts: Cq3 one unit, Cy3 ten, Cr3 eight and
Cint3 twenty a side. Cy3's switches take kv_sc2's Cs2 sizes, since both sample 0.5 pF in p1, and the
Cr3 DAC switches take Cr2's, which settle 0.4 pF within nanoseconds. Cq3 uses minimum devices.
switch_r holds the Cy3 path in p1 at 8.88 ns (R x C at ss_cold) against 40 ns (row cy3_path_p1,
CI run at 8e19353, schematic).

The stage also holds its mode gates. A NOR of rst and m3b makes the stage's own reset, a NOR of p1b
and m3b clocks the second comparator, and a NOR of yd and m3b makes p1y, Cy3's sampling phase. yd
is precharged while p1d is low and run down by about 1.1 uA mirrored from vbn (w/l = 1.5/2) into
75 fF once p1d rises, so p1y rises 34.7 ns (ff_hot) to 65.9 ns (ss_cold) after p1 (clock bench in
the same run, schematic), past the first
comparator's decision, and falls with p1d. The current comes from the 10 uA reference, so the delay
follows the MIM capacitor and the NOR's threshold rather than the process corner of a long
channel. The ports of kv_sc3 are given below, in this order.

+----------------------------+-------------------------------------------------------------------+
| port                       | function                                                          |
+============================+===================================================================+
| inp, inn                   | y2, sampled crossed on Cy3                                        |
+----------------------------+-------------------------------------------------------------------+
| xp, xn, outp, outn         | summing nodes and outputs, to kv_ota2                             |
+----------------------------+-------------------------------------------------------------------+
| vrefp, vrefn, vcm, vcmi    | references, output and input common modes                         |
+----------------------------+-------------------------------------------------------------------+
| p1 ... p2db                | the clock generator's phases                                      |
+----------------------------+-------------------------------------------------------------------+
| selp, selpb, seln, selnb   | the first DAC driver's select lines, onto Cq3 crossed             |
+----------------------------+-------------------------------------------------------------------+
| sel2p ... sel2nb           | the second DAC driver's select lines, onto Cr3                    |
+----------------------------+-------------------------------------------------------------------+
| vbn                        | bias of the p1y ramp                                              |
+----------------------------+-------------------------------------------------------------------+
| rst, m3b                   | reset, and the latched ord3 inverted (high holds the stage)       |
+----------------------------+-------------------------------------------------------------------+
| p1c                        | output, the second comparator's clock                             |
+----------------------------+-------------------------------------------------------------------+
| vdd, vss                   | supply                                                            |
+----------------------------+-------------------------------------------------------------------+

int3_gain steps the stage once from reset with y2, q1 and q2 held and changed in turn. In the same
run (schematic), at tt y3
moves by -0.4996 V per volt of y2, 44.97 mV per sign of q1 and -359.9 mV per sign of q2, against
-0.5, 45 mV and -360 mV of the architecture, section 12.2, and every corner is within 0.2% of them.

7. Limits and open points
=========================

The saturation margin falls below 100 mV at the fast, hot corners, on the loads and the tail (0.098 V
at ff_hot and 0.093 V at ff_lowv for kv_ota1, 0.087 V for kv_ota2 at ff_lowv). The resistors that set
the load Vds and the tail Vds do not track Vdsat, which grows by 20 mV to 30 mV from tt to ff_hot.

The PMOS loads have gm/ID of 6.3 at 85 C, 7.0 at tt and 8.2 at ss_cold. The limit of 8 therefore holds
at the temperature of the noise budget but not at -40 C.

vcmi is 0.80 V to 0.90 V over the corners, above the 0.6 V to 0.8 V that the plan expected, because of
the larger tail Vds. The bottom-plate switches must pass it.

The output common mode settles 1 mV to 8 mV away from vcm, set by the current mismatch between the
loads and the tail. .noise, mismatch and the integrator benches were not run.
