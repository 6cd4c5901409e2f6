Kurvane sensor ADC modulator
============================

1. Description
--------------

Kurvane is the sensor ADC modulator of a low-power microcontroller: a second-order, fully
differential switched-capacitor delta-sigma modulator on SKY130 at 1.8 V, followed by a sinc3
decimator. It samples at 1.024 MHz with an oversampling ratio of 128, so the signal band is 4 kHz
and the decimator delivers 22-bit words at 8 kS/s. Full scale is +-0.9 V differential, set by the
references vrefn = 0.45 V and vrefp = 1.35 V. Both integrators are built around NMOS-input
telescopic cascode OTAs with switched-capacitor common-mode feedback, so the analog part draws
about 154 uW at 1.8 V in the base mode and 171 uW with the cascade running. All bias comes from one 10 uA reference current.

The loop is a Boser-Wooley structure with two delaying integrators and a 1-bit quantizer, with
b1 = a1 = 0.2, c1 = 0.5 and a2 = 0.2 as ratios of the drawn capacitors. The quantizer is a StrongARM
comparator with an SR latch, and a non-overlapping clock generator makes every phase from clk. Two
mode pins add a chopped first integrator (chop) and third-order noise shaping by a 2-1 cascade
(ord3), whose second stage converts the first stage's quantization error (section 9).

::

                +-------------------- kv_bias <-- iref (10 uA)
                |  vbn vcn vcp vbp vcmi vcm
                v
     vinp --> kv_int1 --y1--> kv_int2 --y2--+--> kv_comp -------d/db------> buffers --> dout
     vinn --> (Cs1, Cint1,    (Cs2, Cr2,    |    (StrongARM, SR latch)  |
               kv_chop1,       Cint2,       |                           v
               kv_ota1)        kv_ota2)     |              kv_dacdrv (sel = p2d AND d)
                ^  ^              ^         |                           |
                |  +--------------+---------|-------- selp/seln --------+
                |                           v                           | crossed, onto Cq3
                |                        kv_int3 <----------------------+
                |                        (Cy3, Cq3, --y3--> kv_comp ---d2/d2b---> buffers --> dout2
                |                         Cr3, Cint3,       (second)     |
                |                         kv_ota2)                       v
                |                           ^  ^    sel2p/sel2n <-- kv_dacdrv (second)
                |                           |  +--------+
                |                           +------- m3b: reset, p1y, p1c
                +------ chopper lines <-- kv_modectl <-- chop, ord3, rst
     clk ---> kv_clkgen --> p1 p1d p2 p2d and complements, to every block and to kv_sinc3
     dout, dout2 --> kv_sinc3 (sinc3, or Y and sinc4 with ord3 = 1) --> word, valid

2. Pins
-------

The modulator's pins are listed below. The decimator's are in section 10.

=============  =========  ==========================================================
Pin            Direction  Function
=============  =========  ==========================================================
vinp, vinn     in         differential input, common mode 0.9 V
vrefp, vrefn   in         references, 1.35 V and 0.45 V
iref           in         10 uA bias current, sunk by kv_bias
clk            in         1.024 MHz clock, p1 while high
rst            in         active high, at least 8 cycles; shorts every integrator, latches the mode pins
chop           in         1 chops the first integrator (section 9), taken while rst is high
ord3           in         1 adds the 2-1 cascade's second stage (section 9), taken while rst is high
dout, doutb    out        bitstream, 1 when the loop's input is positive
dout2, dout2b  out        the second stage's bit q2, held with ord3 = 0
vdd, vss       supply     1.7 to 1.9 V
=============  =========  ==========================================================

3. Operating conditions
-----------------------

Every figure of section 4 holds over the conditions below. The corners of the sign-off run combine
them as the table shows.

=========  =======  =====  =======  ===================  ==========================================
Corner     Process  vdd    Temp.    Resistors, MIM caps  Sets
=========  =======  =====  =======  ===================  ==========================================
tt         tt       1.8 V  27 C     typical
ss_cold    ss       1.7 V  -40 C    high                 headroom (threshold high, supply low)
ss_hot     ss       1.7 V  85 C     high                 speed and kT/C noise
ff_hot     ff       1.9 V  85 C     low                  DC gain and leakage
=========  =======  =====  =======  ===================  ==========================================

The clock is 1.024 MHz with 1 ns edges through 50 ohm, and the input, the references and iref are
fed through their source impedance in every testbench. The corner crossings of section 3 of the
README (slow transistors with fast passives, fast transistors at 1.7 V, the skewed processes) were
run once on the block testbenches, outside the sign-off run.

4. Electrical characteristics
-----------------------------

The table below is written by ``make datasheet`` (``scripts/datasheet.py``) from the values of the
last ``signoff run`` in the build folder, with the commit and time of that run. Each row gives its
limit, the typical figure at tt, the worst figure with its corner, the testbench and the source of
the figure. A source reads "model" for the Python model with parameters from block simulations at
the same corner, "schematic" for SPICE cells with junction areas and estimated wire loads, and
"kv_ota1 extracted" where the first OTA is its layout extracted by Magic (capacitance only). Kind
"specification" rows are the binding rows, "stretch" rows are printed and gate nothing, and
"project" rows are bars that the design review added. Noise figures in the model are estimates from
.noise, since ngspice has no periodic noise analysis.

.. include:: datasheet_tables.rst

The decimator rows come from the RTL in Icarus and from the routed block of the stock OpenROAD flow
on sky130hd, not from a corner of the modulator. Every binding row was met in that run. Of the
stretch rows, the 3 mV offset is met and the 86 dB SNDR is missed, since the quantization floor of
this second-order loop is 84 to 85 dB. Every project row is met. ``signoff/pending`` lists what is
still open: the run time of the sign-off run against its 30-minute aim, a labelling fault of the
sign-off tool, the architecture's port lists of the first integrator's cells, and the drawn kv_sc1
and kv_chop1, which are not built yet.

5. Typical performance
----------------------

The model's bitstream spectrum at -6 dBFS at ff_hot, the corner where the chopped cascade's words
read lowest, for the tone that reads lowest there, and its bitstream SNDR against input amplitude at
tt and ff_hot, in the base mode and with chop = 1 (dashed), are shown below. Both come from the
model with parameters from block simulations at those corners (``make sndr_plot``, run on the
release before this one and not rerun). Section 9 gives
the words of every mode.

.. image:: model_spectrum.png

.. image:: sndr_amplitude.png

The integrator outputs and the bitstream of the mod_dc run at tt (+0.45 V DC input, schematic with
kv_ota1 extracted, ``scripts/plot_mod.py``) are shown below.

.. image:: mod_dc_tt.png

The first OTA's gain and phase from its gates to its outputs in the first integrator's p2 network
at tt are shown below, schematic and extracted (``make ota1_bode``). The rise above 100 MHz is the
feed-forward path through the integrating capacitors.

.. image:: ota1_bode.png

6. Input range and overload
---------------------------

A second-order loop with a 1-bit quantizer overloads for DC inputs near full scale. The table below
gives the model's limits at tt in each mode (``make overload_model`` on the release before this
one, model with parameters from the tt block runs, schematic cells and kv_ota1 extracted). The usable range keeps every integrator
output within the swing over which the OTA gains were measured. The cascade's second stage runs
away a little below the first stage's limit, so the cascade modes have their own range.

===========================================  ==========  ==========  ==========  ==================
Figure, of full scale                        base        chop = 1    ord3 = 1    chop = 1, ord3 = 1
===========================================  ==========  ==========  ==========  ==================
loop bounded (states within the supply)      0.90        0.90        0.85        0.85
usable range                                 0.79        0.78        0.79        0.78
===========================================  ==========  ==========  ==========  ==================

An overloaded loop is restored by rst. In ``make overload_tran`` (run on the release before the
chopper and not rerun) the transistor modulator at tt ran 100 cycles at 0.95 of full scale, rst was asserted for 8 cycles while the input moved to +0.45 V,
and after its release the loop tracked the input to 0.0049% of full scale over cycles 40 to 240,
the same as mod_dc. Kurvane design notes, section 4.6, give the run in full. ``make overload_tran3``
runs the same sequence with ord3 = 1 (schematic, kv_ota1 extracted, tt): while overloaded y3 ran to
-1.55 V and y2 to 1.40 V, and after the reset Y tracked +0.45 V to 0.0061% of full scale over
cycles 40 to 240, through the four boxcars. The SNDR against amplitude
in section 5 falls at -2 dBFS, where the loop nears overload.

7. Power
--------

The analog power is the mean power delivered by the supply and the references over cycles 40 to 240
at the +half-scale input, decimator excluded. Section 4 gives it at tt. Its split by block
(``make power_blocks``) was not rerun on this release, whose run was stopped unfinished, so the table
of section 4 says it is missing.

8. Offset
---------

Kurvane has no trim, so every offset figure is before trim. The offset of the whole modulator at zero
input is read from the first integrator's charge balance over cycles 8 to 24 in 30 mismatch seeds at
tt, and section 4 gives the spread. With chop = 1 the same samples read 0.179 mV (section 9.1).
The input pair is a common centroid in the drawn kv_ota1, but the mismatch run uses the extracted
kv_ota1 with the kit's mismatch models, so the layout's gradients are not in the figure.

9. Modes
--------

The mode pins chop and ord3 are latched by kv_modectl while rst is high, so a change outside reset
takes effect at the next reset, and the decimator takes ord3 in the same way. The four modes are
listed below with their main figures. The SNDR is that of the reference decimator's words for a
-6 dBFS tone, the worst of 0.5, 1, 2 and 3 kHz at the worst corner (model with parameters from block
simulations at each corner, model bench). The power and the DC tracking come from the transistor
runs at tt (schematic, kv_ota1 extracted), all from the sign-off run of section 4. The usable range
comes from ``make overload_model`` at tt (model, run on the release before this one) and is the DC input below which every state stays
within the swing over which the OTA gains were measured.

======================  ============  ============  ============  ==================================
Figure                  base          chop = 1      ord3 = 1      chop = 1, ord3 = 1
======================  ============  ============  ============  ==================================
Word SNDR, worst        79.09 dB      80.77 dB      85.49 dB      88.33 dB (ff_hot), 3 kHz
tone and corner         (ff_hot),     (ff_hot)      (ff_hot)
                        3 kHz
Stream SNDR, worst      81.56 dB      82.59 dB      85.51 dB      88.05 dB (ff_hot), on Y
corner                  (ff_hot)      (tt)          (ff_hot), Y
Analog power, tt        155.5 uW      156.9 uW      171.0 uW      172.6 uW
DC tracking at +half    0.015% FS     0.015% FS     0.0039% FS    0.0046 to 0.012% FS at the four
scale, tt               (mod_dc)      (mod_chop_dc) (mod_ord3_dc) corners (mod3_dc)
DC tracking at -half    0.015% FS     0.015% FS     not run       not run
scale, tt               (mod_neg)     (mod_chop_neg)
Usable DC input         0.79 FS       0.78 FS       0.79 FS       0.78 FS
Loop bounded up to      0.90 FS       0.90 FS       0.85 FS       0.85 FS
Offset, abs(mean) + 3   1.92 mV       0.179 mV      the first     the first stage's, as with chop
sigma, 30 seeds, tt     (mod_offset)  (mod_offset)  stage's, as   = 1 alone
                                                    in the base
======================  ============  ============  ============  ==================================

The specification's SNDR row (section 4) is the modulator's, read on the bitstream with the band
integrated from 20 Hz to 4 kHz, and the base mode's words are those of the specified sinc3 beside
it. With chop = 1 the gain error is within the window's resolution (0.015% of full scale at both
half scales, against 0.18% of the input before the output quad's lines were delayed).

The cascade's stream Y carries the first stage's bit delayed by one cycle, plus the third difference
of the second stage's bit, whose mean over the four boxcars is zero, so its offset is that of the
first stage, which is the same circuit in both orders. It was not run on its own. The SNDR of every
mode against amplitude and the chopped cascade's word spectrum at ff_hot, its worst corner, are
shown below (model, ``make sndr_plot`` on the release before this one, whose cascade words had no
droop filter). The base mode's words read lowest at 3 kHz, where the sinc3 takes 6.3 dB off the
tone and only about 2.6 dB off the first stage's white noise. The specification's SNDR row is the
modulator's, read on its bitstream (section 4), and the words of the specified sinc3 are given
beside it.

.. image:: sndr_modes.png

.. image:: cascade_word_spectrum.png

9.1 Chopped first integrator
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With chop = 1 at reset, kv_chop1's two quads swap the first OTA's inputs and outputs once every
clock cycle, so the OTA's offset and flicker noise move to 512 kHz, where the sinc3 decimator has a
zero. Cycle 0 after reset runs straight and the quads change only between the fall of p2d and the
rise of p1, break before make, so no charge moves through them while they switch. The loop's
coefficients are those of the base mode. With chop = 0 the straight switches
stay closed, in series with the OTA, and every figure of section 4 is taken that way. The table
below gives the chopped mode's own figures, each with its source and run.

==========================================  ==============================  ========================================
Figure                                      Value                           Source and run
==========================================  ==============================  ========================================
SNDR on the decimator's words, -6 dBFS,     80.77 dB (ff_hot) to            model, model bench at every corner
worst of 0.5, 1, 2 and 3 kHz                81.91 dB (ss_cold)              (row sndr_chopped_words)
SNDR on the bitstream, same tones           82.59 dB (tt) to 83.29 dB       model, model bench (sndr_chop_db)
                                            (ss_cold)
DC tracking at +half / -half scale          0.015% / 0.015% of full scale   schematic, kv_ota1 extracted, mod_chop_dc
                                                                            and mod_chop_neg, tt
Analog power                                156.9 uW                        mod_chop_dc, tt
Usable DC input                             0.78 of full scale              model, ``make overload_model``, tt
Offset, abs(mean) + 3 sigma, 30 seeds       0.179 mV (mean 0.0004 mV,       schematic, kv_ota1 extracted, mod_offset
                                            sigma 0.060 mV)                 (charge balance), 30 seeds at tt
==========================================  ==============================  ========================================

Cs1's sampling branch sits inside the chopper: in the crossed state each Cs1 samples the other
input and takes the other DAC level, and its p2 gate joins the OTA's own input, so whatever its
gates leave on its plates changes sign every cycle. The input quad's swap is carried by narrow
gates beside wide ones that open only around it, and the output quad opens after the input quad,
so its y1-dependent charge no longer reaches the other side (Kurvane design notes, section 8).
mod_offset reads both offsets from the first integrator's charge balance over cycles 8 to 24 of one
mismatch sample, once with chop = 0 and once with chop = 1.

9.2 Third-order cascade
~~~~~~~~~~~~~~~~~~~~~~~

With ord3 = 1 at reset, a first-order second stage converts the first stage's quantization error.
kv_int3 samples y2 crossed on Cy3 (0.5 pF), takes q1 on Cq3 (50 fF) and its own bit q2 on Cr3
(0.4 pF), all into Cint3 (1 pF), so that

    y3[n+1] = y3[n] + 0.4 (q1[n] 0.9 V / 8 - 1.25 y2[n] - q2[n] 0.9 V)

A second comparator decides q2 on y3 at the rise of p1, and a second DAC driver feeds Cr3. The
decimator forms Y[n] = q1[n-1] - 8 (q2[n] - 2 q2[n-1] + q2[n-2]), which is the input delayed by three
cycles plus third-order shaped noise, and filters it with a sinc4 (section 10). Cy3 samples on its
own phase p1y, which rises 34.7 ns (ff_hot) to 65.9 ns (ss_cold) after p1, once comp1 has decided
on y2, and falls with p1d. With ord3 = 0, m3b holds kv_int3 in reset, keeps Cy3's switches open and
stops the second comparator's clock, so y2 sees only their junctions, and it opens the bias lines
of the stage's OTA, so the stage draws no bias current (0.42 uW of switching charge at tt, section 4).

The table below gives the cascade's own rows, each with its source and run.

==========================================  ==============================  ========================================
Figure                                      Value                           Source and run
==========================================  ==============================  ========================================
y3's step per volt of y2 / per q1 / per q2  -0.4996 / 44.98 mV / -359.9 mV  schematic, int3_gain, tt (-0.5, 45 mV and
                                            at tt, within 0.2% at every     -360 mV in the architecture)
                                            corner
int3 phase margin, differential / CMFB      74.1 / 56.3 deg (worst,         schematic, int3_loop at every corner
                                            ss_cold)
int2 phase margin with Cy3 on y2            88.8 / 73.8 deg (worst)         schematic, int2_loop_ord3, every corner
p1y after p1 / p1 before p1y falls /        34.7 / 2.93 / 4.73 ns (ff_hot)  schematic, clkgen, every corner
p1y before p2 rises
Word SNDR, chop = 1                         88.33 dB (ff_hot) to 90.74 dB   model, model bench, every corner
                                            (ss_cold), row 86 dB
Word SNDR, chop = 0                         85.49 dB (ff_hot) to 87.23 dB   model, model bench, every corner
                                            (ss_cold), row 80 dB
Model against transistors, chop = 1, Y      0.0019% (tt) to 0.013%          mod3_dc, every corner
through the four boxcars                    (ss_cold) of full scale
int3's charge balance r, cycles 40 to 240   0.0012 (ff_hot) at most /       schematic, mod3_dc every corner,
(of 0.9 V), chop = 1 / chop = 0             0.0002 (tt)                     mod_ord3_dc tt (row +-0.5)
Overload and recovery                       section 6                       ``make overload_tran3``, tt
==========================================  ==============================  ========================================

The cascade's words go through the sinc4 and the droop filter of section 10, which takes the 3 kHz
tone's loss from 8.4 dB to 0.6 dB, so both word rows are met at every corner (Kurvane design notes,
section 8.5).

10. Decimator
-------------

kv_sinc3 is a decimator by 128 on the modulator clock with 22-bit two's-complement words at
8 kS/s. In the base mode it is a sinc3: three integrators at 1.024 MHz, three combs at 8 kHz, and a
word clamped from the result, so a full-scale run of ones reads 2^21 - 1. One code is 0.43 uV
differential at the input, and a half-scale DC input reads 2^20 once settled. With ord3 = 1 at reset
it takes the cascade's second bit on din2, forms Y = q1[n-1] - 8 (q2[n] - 2 q2[n-1] + q2[n-2]), and
filters it with a sinc4 by 128 whose result is shifted down to the same full scale (rounding toward
minus infinity). A 5-tap filter at the output rate then restores the sinc4's droop,

    w[k] = (x[k] + x[k-4]) / 8 - (x[k-1] + x[k-3]) / 2 + 7 x[k-2] / 4

with unity gain at DC, built from adders and shifts, before the same clamp. Its registers carry 35
bits. With ord3 = 0 its words are exactly those of the sinc3. Its ports are listed below.

=====  =========  =====  =========================================================================
Port   Direction  Width  Function
=====  =========  =====  =========================================================================
clk    in         1      modulator clock, 1.024 MHz, rising edge
rst    in         1      synchronous reset, active high, the same sense as the modulator's rst
din    in         1      modulator bit (dout, q1), 1 for +1 and 0 for -1
din2   in         1      second stage's bit (dout2, q2), 1 for +1, used only with ord3 = 1
ord3   in         1      mode, sampled only while rst is high: 0 sinc3 (base), 1 cascade sinc4
word   out        22     two's-complement result, clamped to -2^21 to 2^21 - 1, held between strobes
valid  out        1      high for one clock cycle when a new word is loaded, every 128 cycles
=====  =========  =====  =========================================================================

Counting the first rising edge with rst low as edge 0, words load at edges 127, 255, 383 and on.
In the base mode the word loaded at edge n covers the bits taken at edges n - 384 to n - 3, the
first three words after reset are partial, and the fourth is the first settled word. In the cascade
mode the filter adds two words of delay: the word loaded at edge n covers Y at edges n - 1024 to
n - 4, and the ninth word is the first settled one. The delayed bits of Y and the filter's history
start from zero at reset. Kurvane sinc3 decimator gives its equations and testbenches, and Kurvane
decimator layout flow the routed block.

The response of the words to a tone is plotted below for both modes, from the filters' taps
(``make decimator_response``). At 3 kHz the sinc3 takes 6.33 dB off the tone and the sinc4 8.44 dB,
and the sinc4 with the filter 0.64 dB. The filter's gain peaks at 3 (+9.5 dB) at 4 kHz, where the
sinc4 has already taken 15.7 dB, so an in-band tone at full scale stays within the 22-bit word.

.. image:: decimator_response.png

The decimator goes through the stock OpenROAD flow on sky130hd at the 1.024 MHz clock
(``scripts/dec_flow.sh``), timed at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V)
Liberty corners with a 5% derate. Its route violations and slacks are rows of section 4. In the run
of the dec_flow bench on the tree with the droop filter (``signoff sim``, before the sign-off run of
section 4) the routed block is 276.1 um a side, with 3678 cells and 31659 um^2 of cell area, and
``scripts/dec_fmax.py`` on that run timed it at up to 31.5 MHz at the slow corner, limited by setup
from the mode register through the combs and the filter to the word (Kurvane decimator layout
flow, sections 4 and 5). Its inputs
din, din2, ord3 and rst have no synchroniser. The flow times them as changing between 0 and 20% of
the period after the rising edge of clk. dout changes only after that edge has turned p2 and p2d off
and p1 on, the comparator has decided at the rise of p1, and its SR latch and the output buffers
have switched; dout2 follows the second comparator, clocked by p1c behind p1. Of that path only the
comparator's decision to its latch's outputs is timed (row comp_decision_time in section 4). No
bench times p1's rise after clk or the output buffers, so this datasheet gives no delay from clk to
dout or dout2 and does not show them changing inside the flow's window. Logic that takes dout, or a
decimator clocked from a delayed branch of clk, has to be timed against the modulator on
transistors.

.. image:: kv_sinc3_routed.png

11. Layout
----------

The first OTA with its CMFB, kv_ota1, is drawn by ``layout/kv_ota1.py`` (gdstk) with a
common-centroid input pair, and signed off on its own in DRC, LVS and extraction by
``signoff run signoff/kv_ota1.toml``. The other cells are schematics.

.. image:: kv_ota1_layout.png
