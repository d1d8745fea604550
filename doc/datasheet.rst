=====================================
BUDSET Datasheet
=====================================

1. Description
==============

BUDSET is the first stage of a 10-bit, 10 MS/s pipeline ADC on IHP SG13G2 at
1.2 V. It samples a differential input, resolves 2.5 bits with six dynamic
latch comparators on an rppd threshold ladder, and amplifies the residue by
four in a flip-around MDAC (m = 3). The MDAC has four 125 fF cap_cmim units a
side and a two-stage Miller OTA with a telescopic first stage and a
switched-capacitor CMFB. The residue settles to 0.1% of its final value
within 40 ns of the start of the amplify phase.

The feedback switch of the MDAC is a 3-bit trimmed array. Its resistance r_f
places a zero that cancels the doublet formed by the DAC switch resistance
r_s, the sampling capacitors and the OTA, after *The Effects of Switch
Resistances on Pipelined ADC Performances and the Optimization for the
Settling Time* (Miyahara and Matsuzawa, Sect. 3 and 4). One code is picked
for each process at 1.2 V and 27 C and held over supply and temperature.
Every amplify-phase branch is a transmission gate in series with an rppd
ballast, so r_f and r_s track each other.

The sampling phase ph1 is clk high. During ph1 all four units of a side
sample the input, their top plates are held at vcmi, and both OTA stages are
equalised. The top-plate switches open on ph1e, ahead of the input switches,
to fix the sampling instant, and the comparators decide at the same edge.
During ph2 the feedback unit is closed around the OTA through the trim
switch, and the bottom plate of each DAC unit goes to refp, refn or vcm. The
residue is 4 vin - D VR, with D from -3 to +3 and VR = refp - refn. The next
stage samples on ph2e, which falls before ph2.

The block diagram below shows the stage as it is built in ``cells/``.

::

    clk --> clkgen --- ph1, ph1e, ph2, ph2e and complements -----------+
               |                                                       |
               +-- latch --+                                           v
                           v                                  +------------------+
    inp, inn --+--> subadc -------> declogic -- sel[8:0] ---> |       mdac       | --> outp, outn
               |  (ladder and six     |   (ph2 gated)         | 4 x 125 fF/side  |     next stage
               |   comparators)       |                       | DAC and zero     |     (0.25 pF/side,
               |                      +-- therm[5:0] --+      | branches, trim   |      sampled on ph2e)
               |                                       |      | switch, ota, CMFB|
               +---------------------------------------|----> +------------------+
                                                       v                ^ trim[2:0]
                                      encoder (clk, rst_n) --> code[2:0], over_range

2. Pins
=======

The stage top (subcircuit ``budset``) has the pins below. Digital pins swing
from vss to vdd.

=================  ==========  ====================  ===============================================
Pin                Direction   Level                 Function
=================  ==========  ====================  ===============================================
vdd, vss           supply      1.2 V, 0 V            supply and ground
inp, inn           in          vcm +/-0.25 V a side  differential input, +/-0.5 V full scale
outp, outn         out         about vcm             residue to the next stage, outp follows inp
refp, refn         in          0.85 V, 0.35 V        ladder and DAC references
vcm                in          0.6 V                 input and output common mode, zero-state level
vcmi               in          0.35 V                OTA input common mode, top-plate reset level
ibias              in          20 uA into the pin    the only bias current
clk                in          digital, 10 MHz       sample clock, ph1 is clk high
trim2 to trim0     in, static  digital               feedback switch code, trim2 is the MSB
therm5 to therm0   out         digital               decisions, held from the fall of clk to the next
ph2, ph2b          out         digital               amplify phase and complement
ph2e, ph2eb        out         digital               early amplify phase, the next stage samples on it
=================  ==========  ====================  ===============================================

The MDAC core (subcircuit ``mdac``) is the drawn cell. It shares vdd, vss,
inp, inn, outp, outn, refp, refn, vcm, vcmi, ibias and trim2 to trim0 with the
stage top and adds the clock and select inputs below.

=================  ==========  =====================================================
Pin                Direction   Function
=================  ==========  =====================================================
ph1, ph1b          in          sampling phase and complement
ph1e, ph1eb        in          early sampling phase, opens the top-plate reset
ph2, ph2b          in          amplify phase and complement, enables the trim switch
selp2 to selp0     in          unit i to refp on the P side, to refn on the N side
seln2 to seln0     in          unit i to refn on the P side, to refp on the N side
selz2 to selz0     in          unit i to vcm on both sides (zero state)
=================  ==========  =====================================================

The encoder (``rtl/stage_encoder.sv``) takes therm5 to therm0 and clk of the
stage top, and its ports are listed in section 8.

Unit i is selected by selp when comparators i and i+3 both decide high, by
seln when both decide low, and by selz otherwise. A bubble therefore gives
the zero state and never both references. The selects are gated by ph2.

3. Operating Conditions
=======================

The stage is specified for the conditions below. The clock, references and
bias come from the testbench.

======================  ============================================  ================================================
Quantity                Value                                         Note
======================  ============================================  ================================================
Supply vdd              1.2 V (1.08 to 1.32 V)                        one supply
Temperature             -40 to 105 C
Clock clk               10 MHz, 0.2 ns edges                          through 50 ohm in the whole-stage bench
refp, refn, vcm, vcmi   0.85, 0.35, 0.6, 0.35 V                       driven as in section 3.1
ibias                   20 uA                                         into the pin
Next-stage load         0.25 pF a side of cap_cmim with its switches  bottom-plate sampled, top plates open on ph2e
Trim code               0 to 7, static                                picked per process at 1.2 V and 27 C
======================  ============================================  ================================================

3.1 Reference and Common-Mode Pins
----------------------------------

The DAC branches draw their charge from refp and refn in the first
nanoseconds of every amplify phase, the zero-state branches and the CMFB
draw theirs from vcm, and the ladder draws 60 uA from refp to refn all the
time. Each pin must be driven as below, which an on-chip buffer with its
decoupling next to the stage can give. The DC limit keeps the ladder's drop
under 0.01% of VR, because each unit of D multiplies an error of VR into the
residue. The residue, loop, noise and whole-stage testbenches drive the pins
exactly so (``benches/references.spice``).

=========  ===========  ======================  ==========================
Pin        At DC        Up to 100 MHz           Decoupling to vss
=========  ===========  ======================  ==========================
refp       0.1 ohm      5 ohm                   20 pF, next to the stage
refn       0.1 ohm      5 ohm                   20 pF, next to the stage
vcm        0.1 ohm      10 ohm                  20 pF, next to the stage
vcmi       0.1 ohm      10 ohm                  20 pF, next to the stage
=========  ===========  ======================  ==========================

Results are given at the four corners below.

=========  =========  =========  ===============  =====================
Corner     Process    vdd (V)    Temperature (C)  Resistors, capacitors
=========  =========  =========  ===============  =====================
tt         tt         1.2        27               typical
ss_cold    ss         1.08       -40              wcs
ss_hot     ss         1.08       105              wcs
ff_hot     ff         1.32       105              bcs
=========  =========  =========  ===============  =====================

4. Electrical Characteristics
=============================

The extracted figures come from ``signoff run signoff/budset.toml`` in CI on
a clean clone, with the drawn MDAC extracted by Magic (wiring capacitance,
no wire resistance). The schematic figures come from ``signoff sim
signoff/budset.toml BENCH --corner CORNER --schematic`` runs of the
referenced CMFB (design notes, 1.35). The whole-stage rows (reconstruction,
power, start-up) run the extracted MDAC with the other blocks as schematics,
because those blocks have no layout, and take each process's code from
``benches/trim_codes.spice``. Limits are the specification's.

4.1 Residue Settling
--------------------

The residue settling to 0.1%, worst of both full-scale steps and two entries
into every D region at the picked code, is given below against the limit of
at most 40 ns. It is read on an 80 ns amplify phase.

=======  =========  ====  ======================================
Corner   Ext. (ns)  Code  Worst step
=======  =========  ====  ======================================
tt       17.19      3     d+1lo, entry into D = +1 from -0.5 V
ss_cold  20.42      2     d-3hi, entry into D = -3 from +0.5 V
ss_hot   26.33      2     d-3hi
ff_hot   24.32      5     d-3hi
=======  =========  ====  ======================================

4.2 Transistor Rows
-------------------

The other rows on transistors are given below, on the extracted core. The
output common mode and the stretched-phase figure are printed by the
residue and stage benches and bounded by the design plan, not by a row of
the specification.

=============================================  =======  ======  =======  ======  ======
Row                                            Limit    tt      ss_cold  ss_hot  ff_hot
=============================================  =======  ======  =======  ======  ======
Gain-of-4 error, worst of D = -1, 0, +1 (%)    <= 0.15  0.029   0.003    0.032   0.050
Loop phase margin, worst of 8 codes (deg)      >= 60    65.95   64.18    66.43   64.34
CMFB phase margin, every D and sampling (deg)  >= 45    83.1    91.9     88.6    87.3
OTA DC gain (dB), design budget, not a row     78       83.9    84.4     78.4    79.7
Output common mode from vcm, both phases (mV)  15       5.2     7.7      5.3     5.1
Threshold error, 20 mismatch samples (mV)      <= 60    11.25
Reconstruction error, every corner (LSB)       <= 1     0.071   0.063    0.065   0.074
Stretched against normal amplify phase (%)     0.1      0.0003  0.0031   0.0006  0.0010
Power at 10 MS/s, judged at tt (mW)            <= 2.5   1.47    1.18     1.29    1.81
Start-up (cycles)                              <= 5     2       3        4       2
Noise at 105 C, stretch row (uVrms)            <= 200   286     285      285     296
=============================================  =======  ======  =======  ======  ======

Every transistor row is met where it is judged, which is the extracted MDAC
for the MDAC and whole-stage rows and the schematic at tt for the threshold
row. On the schematic the output common mode is 0.600 to 0.608 V in both
phases and the start-up bench counts 2, 3, 2 and 2 cycles (design notes,
1.35). The model's agreement row is not met (section 4.3).

The noise row is a stretch row and is not met at any corner. It is an
estimate, the sampling kT/C added to the amplify-phase ``.noise``, because
ngspice has no periodic noise analysis. It is taken at 105 C, so ss_cold and
ss_hot run the same point. On the extracted core the sampling kT/C is 161
uVrms and the amplify-phase ``.noise`` 235 to 248 uVrms, so the
amplify-phase noise would have to fall by half to meet the row.

4.3 Model and Logic Rows
------------------------

The model and logic rows are judged once, at tt, as the table below gives.
The model row compares the settling model with the transistors of the
extracted core (section 7). The logic rows come from the encoder's Icarus
testbenches and its OpenROAD flow (section 8).

======================================  =======  ==========  ===============================================
Row                                     Limit    Figure      Run
======================================  =======  ==========  ===============================================
Model settling against transistors (%)  <= 10    36.0        model bench, ``signoff run``, not met
Logic bench failures                    0        0           logic bench, 4274 vectors
Unknown outputs after reset             0        0           logic bench, reset test
Setup slack, 5% derate (ns)             >= 0     47.93       flow bench, slow and fast corners
Hold slack, 5% derate (ns)              >= 0     0.22        flow bench, slow and fast corners
Route violations                        0        0           flow bench, detailed route
======================================  =======  ==========  ===============================================

5. Trim
=======

5.1 Feedback Switch
-------------------

Each side has one ``trim_switch`` between the bottom plate of its feedback
unit and its output. The switch is a base branch, always on in ph2, in
parallel with a 4x, 2x and 1x branch enabled by trim2, trim1 and trim0. Each
branch is a transmission gate in series with an rppd ballast that carries
80% of the branch resistance at tt (85% in the 1x branch). The PMOS is five
times the NMOS width, because the NMOS alone loses most of its overdrive at
mid-rail at ss_cold. The branches are sized as below
(``cells/trim_switch.spice``).

======  ==========  ==========  ==========  ===================  ===============
Branch  R at tt     Gate at tt  Ballast     NMOS / PMOS W (um)   rppd W x L (um)
======  ==========  ==========  ==========  ===================  ===============
base    9.3 kohm    1.9 kohm    7.4 kohm    1.53 / 7.7           0.5 x 14.2
4x      15.9 kohm   3.2 kohm    12.7 kohm   0.88 / 4.4           0.5 x 24.4
2x      31.9 kohm   6.4 kohm    25.5 kohm   0.45 / 2.24          0.5 x 49.3
1x      63.7 kohm   9.5 kohm    54.2 kohm   0.3 / 1.5            0.5 x 105
======  ==========  ==========  ==========  ===================  ===============

Every gate is 0.3 um long. The conductance is that of the base branch plus
the code times that of the 1x branch, so r_f falls with the code in steps of
about 10%, from 9.25 kohm at code 0 to 4.58 kohm at code 7 at tt. These come
from the DC run of the ``trim_switch`` schematic at 0.6 V in ``make
tracking``, whose record keeps only the codes in use (section 5.4).

5.2 Settling Against Code
-------------------------

Sections 5.2 to 5.4 describe the records of the earlier core, with the
12:21 CMFB and the first layout. They have not been made again on the
repaired core, whose search picks codes 3, 2 and 5 at the tt, ss and ff
processes (README, section 3).

``make trim-sweep`` runs the sixteen settling steps of the residue bench at
every code and corner on the extracted core, with a 150 ns amplify phase, and
writes ``runs/trim_sweep_CORNER.csv``. The recorded sweeps ran in two
sittings on the same netlists. The first stopped at its time-out after codes
0 to 3 (0 to 4 at ff_hot), and the second ran the other codes with
``SWEEP_RESUME=1``. The worst step at each code is plotted below.

.. image:: settling_vs_code.png
   :alt: Worst-step settling against trim code at the four corners, extracted core

The least worst-step settling lies at an inner code at every corner. At
ss_cold the curve is flat within 0.5 ns from code 4 to 7, because the
common-mode step at the start of amplify sets a tail that the trim shortens
only a little. The curves are not smooth, because a single step jumps
between neighbouring codes where a ringing peak crosses the 0.1% band.

5.3 Code Picked per Corner
--------------------------

The residue bench picks the code by a search at the corner's process, 1.2 V
and 27 C, on the full-scale step and the entries into D = -3, 0 and +3, and
then runs the corner with that code. ``make picks`` records beside it the
model's pick from block runs at the same process and conditions, and reads
the settling of both picks at the corner from the trim sweep
(``runs/picks.csv``). The table compares them with the least worst step of
the sweep.

=======  ===========  ===========  ======================  =====================
Corner   Model pick   Search pick  Sweep at picks (ns)     Sweep best (code, ns)
=======  ===========  ===========  ======================  =====================
tt       0            2            21.6 / 18.4             2, 18.4
ss_cold  1            2            34.4 / 33.0             5, 30.2
ss_hot   1            2            26.5 / 23.4             3, 22.8
ff_hot   0            3            23.0 / 24.4             5, 19.8
=======  ===========  ===========  ======================  =====================

The model's pick settles 17% slower than the search's at tt and 13% slower
at ss_hot, against the 5% that would let it replace the search, so the
search stays in the residue bench (section 7). At tt and ss_hot the
search's pick lies at or next to the best code. At ss_cold and ff_hot the
optimum moves to code 5, and the search's pick settles 2.8 ns and 4.6 ns
slower than the best code there, still inside the limit.

5.4 Tracking
------------

``make tracking`` records k = r_f / r_f,opt at each corner, with r_f from a
DC run of the ``trim_switch`` schematic at that corner and r_f,opt from a
parabola through the sweep's best code and its neighbours
(``runs/k_tracking.csv``). The record holds code 2, the tt pick, frozen at
every corner, and each corner's own pick.

=======  ========  ===========  ==========  ===========  =========  ========
Corner   Own code  r_f, code 2  r_f, own    r_f,opt      k, code 2  k, own
=======  ========  ===========  ==========  ===========  =========  ========
tt       2         7.17 kohm    7.17 kohm   6.95 kohm    1.03       1.03
ss_cold  2         10.44 kohm   10.44 kohm  7.78 kohm    1.34       1.34
ss_hot   2         8.92 kohm    8.92 kohm   8.37 kohm    1.07       1.07
ff_hot   3         6.17 kohm    5.54 kohm   4.79 kohm    1.29       1.16
=======  ========  ===========  ==========  ===========  =========  ========

With the tt code frozen, k stays within 1.03 to 1.34. r_f lies above its
optimum at every corner, most at ss_cold, where it rises to 10.44 kohm
against an optimum of 7.78 kohm.

6. Dynamic Behaviour
====================

The residue step response at the picked code is shown below, from the start
of ph2 against the 0.1% band of its final value.

.. image:: step_response.png
   :alt: Residue step response at the picked trim code

At trim code 2, the pick for tt, the full-scale steps settle in 17.94 ns
(fs_up) and 17.87 ns (fs_down), and the entry into D = -3 from the far side
(d-3hi) in 18.43 ns, on an amplify phase stretched to 150 ns (``make waves``,
tt, extracted core, ``runs/step_response_tt.csv``). The residue first moves
away from its final value until the selects arrive 2 ns after ph2 rises.
The d-3hi step then swings through -0.16 V, because its DAC step reaches the
summing node before the OTA answers.

The differential loop gain in the amplify phase, with the real feedback
network and next-stage load, is shown below.

.. image:: loop_gain.png
   :alt: Amplify-phase loop gain and phase

At code 2 with the selects of D = +3 the loop crosses at 41.0 MHz with
70.2 degrees of margin (``make waves``, tt, extracted core,
``runs/loop_gain_tt.csv``). The worst of the eight codes is code 0, with
67.8 degrees (section 4.2).

7. Settling Model
=================

The model (``model/mdac_model.py``) writes the amplify phase as the node
equations C dv/dt + G v = g(t) + i(v) of the differential half circuit. It
extends the equivalent circuit of Sect. 2.2 of the reference paper by the
three DAC units on their own branches, closed when the selects arrive 2 ns
after ph2 rises, the cascode node and the two stages of this OTA with their
Miller capacitor and nulling resistor, and the next stage behind its
switches. The input pair and the stage 2 source limit their currents
through a tanh, which gives the slewing. Each step starts from the sampled
input on the bottom plates and every other node at zero, because both OTA
stages and the next stage are cleared in ph1. The model gives settling to
0.1% against code for every step of the residue bench, the loop gain and
margin, the static gain error from the OTA gain and the capacitor ratio, and
the sampling kT/C.

The model bench (``benches/model.py``) takes every element from block runs
at the corner on the netlist that signoff hands it, which is the extracted
core. An operating point of the MDAC in the amplify phase gives the
transconductances, conductances and the full charge matrix of each device.
A 1 kHz current probe into each bottom plate reads its branch at every code,
AC runs read the MIM and rppd sizes of the netlist, and the extracted wiring
capacitance is added. The table gives the elements at tt (``signoff sim
signoff/budset.toml model --corner tt``, extracted core, per side).

===========  ==========================================  ==============
Element      Stands for                                  tt
===========  ==========================================  ==============
r_s          DAC branch, gate and ballast, each unit     4.02 kohm
r_z          zero-state branch, each unit                4.03 kohm
C_u, C_f     DAC and feedback units                      125.1 fF
r_f          trim branch, code 0 to 7                    9.26 to 4.59 kohm
C_x          summing node to ground                      130.5 fF
C_plate      DAC bottom plate to ground                  38.6 fF
g_m1, I_1    input pair, largest stage 1 current         0.476 mS, 28.8 uA
g_o1, C_1    stage 1 output conductance, o1 to ground    0.67 uS, 990 fF
C_c, R_z     Miller capacitor, nulling resistor          255.6 fF, 5.72 kohm
g_m2, I_2    stage 2, its source current                 4.21 mS, 431 uA
C_dg2        stage 2 drain charge from its gate          299 fF
g_o2, C_o    output conductance, output to ground        166 uS, 185 fF
C_L, r_L     next-stage capacitor, its two switches      251.7 fF, 2.91 kohm
===========  ==========================================  ==============

With the single-stage OTA of the paper and its assumptions, the model gives
the optimum r_f = m r_s + (m+1)/g_m of Sect. 3.2 (eq. 12) within 3% and the
settling (m+1) C_L / g_m ln(1/e_o) at that optimum (eq. 15) within 1%,
which ``tests/test_model.py`` checks on the parameters of the paper's Table 1.

For this OTA the model's loop crosses at 42.8 MHz with 69.7 degrees at code
0, where the transistor loop gives 40.0 MHz and 67.8 degrees. Its static
gain error is 0.028% and its kT/C at 27 C 144 uVrms. The full-scale step
settles as in the table below against the transistors (worst of both
directions, model bench at tt, extracted core).

====  ==========  ================  ==========
Code  Model (ns)  Transistors (ns)  Difference
====  ==========  ================  ==========
0     12.54       16.62             -24.5%
1     17.85       14.20             +25.7%
2     19.88       17.94             +10.8%
3     21.13       18.10             +16.7%
4     21.97       20.83             +5.5%
5     22.63       20.69             +9.4%
6     23.15       21.67             +6.8%
7     23.57       21.49             +9.7%
====  ==========  ================  ==========

The model_agreement row is not met: the worst difference is 25.7% at code 1.
After a full-scale step the output common mode of the transistors dips by
19 mV, because stage 2 is class A, and returns through the CM loop over
about 25 ns. The residue carries a slow tail in step with it that grows with
r_f, and the tail goes when an ideal servo holds the output common mode. At
code 0 the tail peaks just inside the 0.1% band for one direction and just
outside it for the other, so the transistors' settling jumps from 12.8 to
16.7 ns between them. No version of the model, one with both halves and the
CM loop among them, produces this tail (*BUDSET Design Notes*, 1.30). For
the same reason the model's pick differs from the search's (section 5.3),
and the residue bench still picks by the search.

8. Stage Encoder
================

``rtl/stage_encoder.sv`` turns the six decisions into the stage code D, from
-3 to +3, in 3-bit two's complement. It registers therm on the rising clk
edge, half a period after the comparators decide at the fall, and registers
its outputs on the next rising edge. Each pair (therm[i], therm[i+3]) counts
as the DAC decode selects its unit: +1 when both are set, -1 when both are
clear, and 0 otherwise, so a bubble gives the zero state. The ports are
listed below.

==========  =========  =====  ==========================================================
Port        Direction  Width  Function
==========  =========  =====  ==========================================================
clk         in         1      10 MHz stage clock, ph1 while high
rst_n       in         1      asynchronous reset, active low, released on a rising edge
therm[5:0]  in         6      decisions, valid from 2 ns after the fall of clk
code[2:0]   out        3      D, two's complement, one clock after capture
over_range  out        1      the captured pattern is not a thermometer code
==========  =========  =====  ==========================================================

The registers are given below.

==============  ============================  ===========
Register        Loaded on rising clk with     Reset value
==============  ============================  ===========
decision[5:0]   therm                         000111
code[2:0]       pair sum of decision          000
over_range      a set bit above a clear one   0
==============  ============================  ===========

The decision register resets to the mid pattern, so the first code after
reset is D = 0. A bubble means the comparators disagree with their own
order, so the decision error can exceed the VR/8 redundancy, and
over_range flags it to the correction logic.

The logic bench (``benches/logic.py``) runs two testbenches in Icarus. The
self-checking one drives all 64 patterns and 4000 fixed-seed random ones
with resets between them against a counting model of the encoder (4274
vectors). The reset test holds therm unknown and counts every output bit
still unknown after reset. The flow bench (``flow/run_flow.py``) runs the
kit's stock OpenROAD flow on the platform ihp-sg13g2 with its slow and fast
corners and a 5% derate (``flow/constraint.sdc``: therm from 0 to 2 ns after
the fall of clk, outputs 20 ns before the next rising edge). The figures
below are from ``signoff sim signoff/budset.toml logic --corner tt`` and
``flow --corner tt``.

=============================  ==========================================
Figure                         Value
=============================  ==========================================
Testbench vectors, failures    4274, 0
Reset test, unknown outputs    9 checks, 0
Setup slack, worst corner      47.96 ns (slow)
Hold slack, worst corner       0.22 ns (fast)
Route violations               0
Die, core                      100 x 100 um, 65 x 65 um
=============================  ==========================================

9. Layout
=========

The MDAC core is drawn by ``layout/mdac.py`` on the kit's nmos, pmos, rppd
and cmim cells, and ``make layout`` writes ``build/gds/mdac.gds``. The P side
is drawn once as a half-core and mirrored about the centre line to give the
N side. A centre column between the halves holds the capacitor array, the
OTA's first stage, the CMFB, the bias and the zero-state drivers, every row
symmetric about the line. The eight active capacitor units stand in two
columns of four with P and N alternating, so that each side's four share one
centroid, inside a ring of dummies, and the input pair, stage 1 cascodes and
loads are interdigitated with end dummies. Every net is wired from fixed
track tables, and every P/N twin of the extracted wiring is within 2%
(``make pn-balance``).

.. image:: mdac_layout.png
   :alt: MDAC core layout

The block measures 302.3 x 522.6 um and holds 210 devices. ``signoff run
signoff/mdac.toml`` finds no error with the kit's DRC deck, an LVS match
against ``cells/mdac.spice``, and a loop phase margin on the extracted
netlist above 60 degrees at every corner (section 4.2), and ends SIGNOFF
PASS. The density and antenna rules of the DRC deck are not run on this
cell, and the extraction holds wiring capacitance without wire resistance.

10. Changes from the Original Technique
=======================================

**Two-stage OTA.** The optimum r_f = m r_s + (m+1)/g_m of Sect. 3.2 holds
for the single-stage OTA of the equivalent circuit of Sect. 2.2, whose second
pole lies above the unity-gain frequency. It does not hold for the
two-stage Miller OTA used here. On the first cut the formula gave 1.6 to 2.1
times the measured worst-step optimum (*BUDSET Design Review of the Plan*,
D2). The optimum is therefore taken from transistor sweeps (section 5.4).
The model of section 7 writes this OTA's own loop and falls back to the
closed forms for a single-stage OTA, but it does not yet place the optimum
of the transistors, so the code is still picked by a transistor search.

**Trimmed array.** The paper sizes one fixed feedback switch, and notes in
Sect. 5.2 that element variability and input dependence make the optimum
hard to set in general. Here a 3-bit array with its code on static pins
brackets the optimum at every process, and one code is picked per process.

**rppd ballasts.** A code picked at 1.2 V and 27 C must hold over supply and
temperature. At 1.08 V and -40 C a mid-rail gate conducts far less than at
1.2 V, while the refp and refn gates keep their overdrive. With plain gates
k would rise 1.5 to 2.6 times with the code frozen, as estimated in the
*BUDSET Design Review of the Plan* (R5). Every DAC, zero-state and trim
branch therefore carries about 80% of its resistance at tt in an rppd
ballast, which holds k near one (section 5.4).

**Zero state to vcm.** The paper's MDAC connects C_s to one reference in the
amplify phase (Sect. 2.1). A 2.5-bit stage also needs a zero state. In the
first cut the P and N bottom plates were joined, their common mode floated,
and a step into D = 0 settled in 28.4 to 28.8 ns at every code, so the trim
had no effect on the worst step. Each zero-state plate now goes to vcm
through its own gate and 3.2 kohm ballast, 4 kohm at tt like a DAC branch,
and D = 0 settled in 11.8 ns at tt with the first-cut OTA.

11. Verification Summary
========================

CI runs ``make test``, which runs the project's pytest tests, prints the
pending list, draws the layout and calls ``signoff run`` on each
configuration in ``signoff/``. The checks are listed below.

=====================  ==================================================  ========================================
Configuration          Checks                                              Planted faults and their catch
=====================  ==================================================  ========================================
signoff/budset.toml    residue, loop, noise, thresholds, stage, start-up   input replica of the CMFB reference on
                       and model benches at the corners, MDAC rows on      vcm: start-up fails; a bubble counted
                       the extracted core, 20 mismatch samples, the        as +1: logic failures
                       encoder's logic and flow benches
signoff/mdac.toml      DRC, LVS and extraction of the drawn core, loop     Via1 left out under every folded rppd:
                       phase margin on the extracted netlist               LVS fails; nulling resistors tied to
                                                                           the OTA outputs, Miller capacitors at
                                                                           the unit size: phase margin fails
=====================  ==================================================  ========================================

On a clean clone of commit 4fa9883, with an environment of PATH and an
empty HOME alone, it took 40 min 6 s of wall time on 8 cores and 263
CPU-minutes, and ended SIGNOFF OPEN for ``signoff/budset.toml`` (14 of 15
rows met, the model row open, both faults caught) and SIGNOFF PASS for
``signoff/mdac.toml`` (three faults caught). The specification aims at 30
minutes, and the CPU time would take CI past its 120 minutes on a 2-core
machine. Neither is met (README, section 7).

Outside CI, ``make crossings`` and ``make mismatch-residue`` are recorded
beside the sweeps, the picks and the schematic results. At the crossings of
the ranges (ff at 105 C and 1.08 V, ff at 105 C and 1.32 V with wcs
passives, ss at -40 C and 1.08 V with bcs passives) the loop keeps 61.6 to
68.9 degrees, the reconstruction error stays at most 0.118 LSB and the
power at 1.15 to 1.79 mW (``runs/crossings.csv``). The DC gain there is 76.2
to 84.3 dB, below the 78 dB budget at both ff crossings. Two fixed-seed
mismatch samples at tt on the extracted core pick code 2 and settle in 18.2
and 18.5 ns, with 30.4 and 30.8 mV of residue at the start of amplify and
0.081% and 0.128% of gain error (``runs/mismatch_residue.csv``, read on the
400 ns amplify phase of the time).

The crossing and mismatch records above are of the earlier core and have
not been made again on the repaired one.

The following items stay open.

- The model's agreement row is not met (36.0% at code 0 against 10%), and
  the residue bench picks by the search (sections 5.3 and 7).
- The stretch noise row is not met (section 4.2).
- The common-mode tail bar of the design plan (0.01% of final from 15 ns
  against an ideal output common-mode servo) is not met on the repaired
  core, at 0.014% to 0.088% (``runs/cm_tail_after.csv``, ``make cm-tail``).
  Moving each trim gate to the output end halved it at tt but tripled it at
  ss_cold, and a floor of about 0.02% lies outside the trim switch.
- Over a stretched amplify phase at ss_cold the output common mode rises
  to 0.627 V, with a time constant of tens of nanoseconds that is not yet
  explained (design notes, 1.49). In the normal phases it stays within
  7.7 mV of vcm.
- The trim sweeps, k tracking, crossings, mismatch residue and schematic
  records are of the earlier core.
- The CI run time is over its 30-minute aim and its CPU budget.
