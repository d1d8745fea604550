=====================================
BUDSET Design Notes
=====================================

1. Design failures met
======================

Each failure below was seen in a simulation of the circuits or benches. The
cause and the fix are given for each. Figures are from the schematic at tt
unless a corner is named. Sections 1.1 to 1.11 were met on the first cut,
sections 1.12 onwards during the repairs of its review and the drawing of
the MDAC core. Their figures come from ``signoff sim signoff/budset.toml
BENCH --corner CORNER`` runs on the schematic with the wire loads of the time,
unless another command is named.

1.1 Phase margin of 52 degrees at code 0
----------------------------------------

The first OTA used 200 fF of Miller capacitance. With the real DAC and
feedback switches and the next stage, the loop bench gave 51.8 degrees at
code 0 and 59.2 degrees at code 7. Halving every switch and ballast
resistance only moved code 0 to 53.2 degrees, so the switches were put back
to their first sizes. The Miller capacitors were raised to 294 fF, which gave
67 degrees at the worst code at tt and at least 64 degrees at the other
corners, at a loop crossover of 46 MHz.

1.2 Common-mode loop broken at the wrong node
---------------------------------------------

A first common-mode loop bench broke the loop at the gate that the CMFB node
drives. It reported a loop gain of -3.8 in the amplify phase, while a 2 us
transient held the common mode steady. The summing nodes float in the
amplify phase, so the output common mode also returns through the feedback
capacitors and the input pair, a second loop that the gate break leaves
closed. The loop is now broken at the stage-2 drains, which every
common-mode path crosses.

1.3 No operating point for the AC benches
-----------------------------------------

The summing nodes and the CMFB node hold charge and have no DC path in a
static phase. Holding them through 1 Tohm left them tens of millivolts off
through junction leakage and drove the outputs to the rail, and a bisection
on the CMFB level found two operating points. The AC benches now hold these
nodes with 1 GH inductors in a copy of the netlist, the CMFB node through a
DC servo on the output common mode. The inductors are shorts at the
operating point and have no effect above a few hundred hertz.

1.4 Next-stage load read with its switch charge
-----------------------------------------------

The first load model sampled on its input switch and read the voltage on a
capacitor to vcm. The switch charge put 5.6% on the held residue. The next
stage is now bottom-plate sampled, its top plates opened by ph2e, and the
residue is read as the voltage across its capacitors just before ph2 opens
its input switches. With 2 um top-plate switches the held residue still
shrank by 1.1 mV in 960 mV (0.18% gain error), against 0.06% at the MDAC
output. A 1 um top-plate switch brought it to 0.10%.

1.5 Load cleared while still connected
--------------------------------------

In the whole-stage bench the next stage's clear switch ran on the clock,
which rises before ph2 falls, so it shorted the outputs through the input
switches and gave 29 LSB of reconstruction error. It now runs on ph2b.

1.6 Slow start of the SC CMFB
-----------------------------

The sense and refresh capacitors start with arbitrary charge, and the output
common mode took six to seven cycles to come within 5 mV of its final level.
The refresh capacitors were doubled, so two thirds of the error goes each
cycle. They load the outputs only in ph1, while the outputs are shorted. The
MDAC benches start with four short cycles at zero input for the same reason.

1.7 Bias start-up at ss_cold
----------------------------

From a supply ramp at ss_cold the output common mode crept from 0.31 V to
0.44 V over ten cycles. The NMOS cascode bias vbnc and the PMOS master vbp
need each other, and the only start-up device was an always-on PMOS of under
1 uA, which had to charge about 4 pF of cascode gates. The start-up PMOS is
now strong and is switched off by a 5 uA copy of the bias once vbp carries
current. The startup bench then gave 3 cycles at ss_cold.

1.8 Output common mode over corners
-----------------------------------

The SC CMFB sets the output common mode a fixed fraction of vcm above the
steering gate, so it follows that gate's threshold. With the refresh pair at
6:10 the amplify-phase level was 0.545 V at ff_hot and 0.62 V at ss_cold, and
ff_hot failed the 50 mV common-mode bound of the startup bench in every
cycle. The pair is now 6.5:10 (13 and 20 units), which centres the spread.

1.9 Operating point of the whole stage at ss_cold
-------------------------------------------------

ngspice found no operating point for the whole stage at ss_cold, and its
transient fallback stopped with a time step too small. The stage bench sets
rshunt to 1 Gohm, which adds 1 nA a volt on every node. The MDAC benches do
not use it: on the zero-state plates, which float in common mode, it made the
D = 0 steps drift by 0.2 mV over 200 ns at ss_hot and stretched their settling
to 111 ns.

1.10 Benches started away from steady state
-------------------------------------------

The operating point leaves the CMFB node wherever the solver puts it, up to
1 V at ss_cold. The first gain-error run read 57.7% at ss_cold from cycles
before the output common mode had come off the rail, and the first stage run
read 9.9 LSB there on its first full-scale cycle. The MDAC benches now start
with four short and two normal cycles at zero input, the gain error is read
on the fourth and fifth amplify phases, and the stage bench has three
settling cycles and puts the full-scale inputs last.

1.11 Blocks
-----------

The following failures were met while the blocks were designed on their own
benches.

- A CMFB that senses the outputs and acts on the first-stage loads or tail
  closes with the wrong sign through the inverting second stage. The CMFB
  now steers part of the tail current to ground.
- Switch charge on the CMFB node moved the amplify-phase output level by
  about 85 mV. A half-size dummy switch brought it to 10 to 25 mV.
- A second SC loop on the first-stage outputs settled far too slowly and was
  removed.
- Without capacitors on its integrating nodes the first-cut comparator latch
  was set backwards by gate-drain coupling, at 62 mV and at 0.8 V of
  overdrive. Those capacitors went with that front end (section 1.24).
- Kickback from twelve kilohm ladder taps against a 100 ohm input line moved
  the outer thresholds of the first-cut comparator by 40 to 45 mV, and each
  input took an rppd that matched its tap impedance. The tailed front end of
  section 1.24 gives the same thresholds with and without them, so they were
  removed.
- ngspice leaves a port unconnected when one subcircuit instance repeats a
  node name on two ports (tp3 and tn2 share a ladder node), so the taps reach
  the ports through their own leads.

1.12 Zero state floating in common mode
---------------------------------------

The first zero state joined the P and N bottom plates through a transmission
gate. Their common mode floated, so a step into D = 0 pulled the output
common mode from 0.604 to 0.504 V and left a slow tail, and D = 0 settled in
28.4 to 28.8 ns at every trim code. Each zero-state plate now goes to vcm
through its own gate and 3.2 kohm ballast, 4 kohm at tt like a DAC branch.
The residue bench then gave 11.8 ns for both D = 0 steps at tt with the
first-cut OTA, and 16.0 ns for the worst step.

1.13 Gain error read in one region
----------------------------------

The gain error was first read with D forced to 0 alone and gave 0.209% at
ss_hot, while the stage bench gave 0.087 LSB there. Both figures reproduce on
the first-cut MDAC. The D = 0 figure held for that region only, because its
floating zero-state plates let the output common mode fall to 0.518 V and the
summing node to 0.279 V, which cut the OTA gain. With D forced to -1 or +1
the same MDAC gave 0.123%, and with -3 or +3 it gave 0.105%. The stage's
full-scale cycles are D = -3 and +3, where the reference term's error nearly
cancels the gain error. The bench now takes the worst over D = -1, 0 and +1
and prints both common modes at each read.

1.14 A single slope hides gain error
------------------------------------

A least-squares line through residue + D VR against the input barely moves
when the whole residue is scaled, and 0.2% reads as 0.029% on the stage
stimulus. The stage figure is therefore one slope with an offset for each
decision region.

1.15 Time steps closer than wrdata prints
-----------------------------------------

At tt the residue bench stopped because two time steps near 1.4867 us were
closer than the 8 digits that wrdata writes. The decks now set numdgt to 15.

1.16 OTA gain at the hot corners
--------------------------------

The first-cut OTA gave 71.6 dB at ss_hot and 74.3 dB at ff_hot over
+/-0.25 V a side, against the 78 dB of the gain budget. Its stage 1 stacks
five devices (tail, input, PMOS cascode, NMOS cascode, NMOS load), and an
operating-point run at ss_hot left every one of them within 0.01 to 0.03 V of
its saturation voltage. At ff_hot the stack had room to spare, but the
first-stage output sits at the gate voltage of the stage-2 NMOS, 0.377 V
there, which starved the two NMOS devices below it while the tail kept
0.5 V. At +0.25 V a side the stage-2 PMOS load had 0.23 V at ss_hot and went
linear.

The stage-1 current was lowered from 38 to 29 uA a side and its devices were
widened, so every device runs nearer weak inversion with a lower saturation
voltage. The PMOS cascodes are 100 um wide, the NMOS cascodes 120 um at 4 um,
and the input pair 35 um at 0.35 um. The stage-2 NMOS went from 1.5 to 1.2 um,
which lowers the first-stage output where the PMOS stack is shortest
(ss_hot), and the stage-2 PMOS load is 560 um at 0.7 um, so it stays saturated
at 0.85 V out of 1.08 V. The loop bench then gave at least 78.4 dB at every
corner.

1.17 Start-up release at the wrong strength
-------------------------------------------

Doubling the diode of the PMOS master lowered the gate drive of the device
that releases the start-up path. At ff_hot its current fell below that of the
always-on pull-down, the start-up device stayed on, vbnc sat at 0.95 V, the
NMOS cascodes went linear and the DC gain read 58 dB. Widening the release
device threefold (24 um) then brought the start-up bench at ss_cold from 4 to
3 cycles, but the loop bench at ss_hot found a second operating point: with
the bias loop at 1.6 uA instead of 9.6 uA, vbnc at 0.19 V and both outputs at
vdd, the wide release device already outpulled the pull-down and held the
start-up off. The release device is now 12 um, so it releases once the master
carries about 30% of its current. From that low state an operating point
seeded at every corner returns to the intended one, and the start-up bench
gives 3 cycles at ss_cold.

1.18 Slower settling after the gain repair
------------------------------------------

With the gain repaired, the loop crossed over at the same 45 MHz as before,
yet the worst step took 26 ns at tt instead of 16 ns. The step response
showed a slew-limited first part, because the slew current of stage 1 had
fallen from 76 to 58 uA, and a slow tail from a 6.8 kohm nulling resistor,
whose left-half-plane zero near the loop crossover formed a doublet. The
nulling resistor went to 5.7 kohm, stage 2 to 450 uA to lift its pole, and
the Miller capacitors from 294 to 254 fF for a crossover near 42 MHz. The
worst step then settled in 16.4 ns at tt and 25.8 ns at ss_hot.

1.19 Wire loads far above the estimates
---------------------------------------

The first drawing of the MDAC core was extracted (``signoff extract
signoff/mdac.toml mdac``) while the OTA was being redesigned. It gave about
95 fF on each output, 57 fF on each first-stage output, 39 and 27 fF on the
summing nodes and 34 to 41 fF on the bottom plates, against estimates of 26,
3, 23 and 5 fF. With those loads the phase margin at ff_hot fell by about
4.5 degrees. The schematic estimates were raised to the extracted totals
before the OTA sizes were settled, so the schematic and the drawn core see
nearly the same loads.

1.20 Phase margin at the top trim codes
---------------------------------------

Above r_f = m r_s the feedback network puts a pole below its zero, and at
code 0 it costs about 10 degrees at the loop crossover. The trim picks the
code with the least worst-step settling, and that optimum lies where the
whole loop has about 66 degrees at every process, so the codes above it have
less. On the schematic with the lumped wire estimates of section 1.19 the
loop bench gave 61.6 degrees (ss_cold) to 65 degrees at code 0. The same
bench on the extracted core gives 66.1 degrees at code 0 at ff_hot and
ss_cold and more elsewhere, and on the schematic without wire loads 68.3 and
68.9 degrees. The lumped estimates put every femtofarad to ground, where the
extraction puts part of it between nodes that move together (about 17 fF of
the first-stage output's 82 fF is to its cascode source), so they cost 2 to
5 degrees more than the drawn wiring does.

1.21 Output common mode after the OTA change
--------------------------------------------

With the new stage 1 the switched-capacitor CMFB set the output common mode
to 0.556 V at tt. A 15:18 refresh pair gave 0.606 to 0.645 V over the
corners, and a 14:19 pair about 0.59 to 0.63 V on the schematic with the
lumped wire estimates. On the extracted core the 14:19 pair gave 0.645 V at
tt, so the pair is now 12:21, which holds the amplify-phase
level at 0.582 V (ff_hot) to 0.640 V (ss_cold) on the extracted core, read at
the gain reads of the residue bench in signoff run.

1.22 Loop bench on the servo's second operating point
-----------------------------------------------------

The DC servo that holds the CMFB node in the AC benches also holds with both
outputs at vdd and the node above the rail. At ss_cold one code's operating
point, and at ss_hot a DC sweep that started where the previous one ended,
landed there and gave no loop gain. The AC decks now seed the operating point
with the intended levels (.nodeset), and each DC sweep runs on its own.

1.23 Trim search on the wrong steps
-----------------------------------

The first search used the full-scale step and a step into D = 0. With the
zero state repaired the worst steps are the entries from the far side into
the outer regions, and the search on the old pair picked code 2 at tt where
the worst step favoured code 3. The search now uses the full-scale step and
the steps into D = -3, 0 and +2, on an 80 ns amplify phase. The sweeps on
the extracted core then had the entry into D = +3 from below worst at the
top codes at tt and ss_hot, and never below the one into D = +2, so that
step took the place of the D = +2 one. The search is a walk: it runs codes
2, 3 and 4, then the neighbours of the least found until the least has a
code that ran on each side or lies at an end of the range.

1.24 Comparator thresholds moving with the input common mode
------------------------------------------------------------

The first-cut comparator weighed the input against the taps with tail-less
NMOS pairs, whose current difference scales with their own common-mode
overdrive, so the outer thresholds moved about 1 mV per mV of input common
mode. The front end is now two tailed pairs, inp against refp and inn against
refn, so at every threshold both pairs sit near balance and a common-mode
error reaches both alike. With plain 1 um tails the two tails of an outer
comparator sit 0.3 V apart, the high one carried 18% more current at tt, and
comparator 5 still moved 8 mV at tt and 12 mV at ss_cold over 0.57 to 0.63 V.
Self-cascode tails and 20/1 um input devices brought that to 1.6 mV at every
corner (``signoff sim signoff/budset.toml thresholds --corner
tt,ss_cold,ss_hot,ff_hot --samples 0``).

1.25 Comparator latch offset, cascodes and reset
------------------------------------------------

Weak latch hold devices (0.5/1 um) released early and gave 10 mV of threshold
sigma from the latch alone, and 1/0.5 um devices give 4 mV with a 1.1 ns
decision at ss_cold. Cascodes of 8/1 um held the pair drains so high at
ss_hot that small overdrives took over 2.8 ns and the bisection recorded
invalid decisions, so they are 2/0.5 um. The tails discharge the
integrating nodes while the decision is held, and 1 um precharge devices then
released the outputs 2.5 to 3.0 ns after the clock fell at tt. 2 um devices
bring it to 1.2 ns, as before. The decision times come from a deck outside
CI with 1 mV of overdrive.

1.26 Threshold bench run time
-----------------------------

A plain bisection at three common modes is 162 transient runs of the sub-ADC.
The outer two common modes are now searched within 5 mV of the 0.60 V result
and searched again over the full window only when a result lies at its edge,
and the deck skips the direct operating-point attempt that always failed.
One sample takes about 2.4 minutes at tt.

1.27 Output common mode drifting at 105 C
-----------------------------------------

The first trim sweep on the extracted core at ff_hot had its worst step
slowest at code 0 and getting slower with every code, with the minimum at
the end of the range. Every step, whatever its sign, crept the same way
after 20 ns: about 0.04% of a 0.2 V residue at 60 ns, falling linearly to
zero at the end of the 150 ns phase, so the figure measured the length of
the phase rather than the feedback network. A run of the same deck with the
extra nodes saved showed the output common mode climbing from 572 to 615 mV
over the phase at 105 C and holding within 3 mV at 27 C. In ph2 the four
switches that join the refresh caps to cmfb are off with cmfb about 0.3 V
above their grounded side, and at ff and 105 C each 0.5/0.3 um device leaked
5.1 nA, which the sense caps drew from the outputs. The extracted wiring
turns a little of that common-mode ramp into a differential one. The halo
implant lifts the threshold of the shortest devices, so at 0.5/0.13 um each
leaks 0.74 nA (a DC run of one device outside CI); at 0.5/1 um it leaked
7.9 nA. With the four switches and their dummy at 0.13 um the output common
mode moves 8 mV over the phase and the residue 22 uV after 40 ns, against
43 mV and 200 uV before (ff_hot, code 4, a transient of the residue deck with
the extracted core outside CI).

1.28 Settling at ss_cold set by the common-mode step
----------------------------------------------------

On the extracted core at ss_cold every step to a 0.2 V residue ends on the
same tail, about 0.15% of the residue at 25 ns, shrinking with a time
constant near 12 ns and always short of the final value, whatever the sign
of the residue or the size of the step. The full-scale steps, which end on
0.5 V, carry a third of it. Over the same time the output common mode
climbs about 22 mV from its ph1 level (619 mV) to its amplify level
(641 mV), and the summing-node common mode 7 mV, through the CM loop, which
is slowest at ss_cold. The tail is the same with the CMFB switches at 0.3 and
at 0.13 um (two transients of the sweep's deck at code 2, outside CI), so it
does not come from the leakage repair of section 1.27. The trim shortens it,
from 35.9 ns at code 0 to 31.6 ns at code 3 in the sweep. A common-mode
level in ph1 closer to the amplify level would remove it and has not been
tried.

1.29 Output common mode of the schematic against the drawn core
---------------------------------------------------------------

The switched-capacitor CMFB sets out - cmfb by a charge ratio of 6.3 fF
units against 50 fF sense caps, so the wiring on its nodes counts. Without
the wire loads the schematic holds the amplify-phase output common mode at
0.515 V (ff_hot) to 0.563 V (ss_cold), read at the gain reads of the residue
bench (``make schematic-results``), while the extracted core sits near
0.64 V (section 1.28). The 12:21 refresh pair was chosen on the extracted
core, so on the schematic the start-up bench finds the common mode outside
its 50 mV window at tt, ss_hot and ff_hot and records no start-up count
there. The start-up row is judged on the extracted core. A CMFB that compares
the output level with vcm, rather than holding a charge ratio, would not
depend on the wiring and has not been tried.

1.30 Settling model against the transistors
-------------------------------------------

The model (``model/mdac_model.py``) writes the amplify phase as the node
equations of the differential half circuit: the three DAC units on their own
branches, closed 2 ns after ph2 rises, the feedback unit on the trim branch,
the summing node, the cascode node and o1 of the OTA, Rz and Cc, the output
and the next stage behind its switches. Stage 1 and stage 2 currents are
limited by a tanh at the input pair's and the stage 2 source's currents. The
model bench takes every element from block runs at the corner on the netlist
that signoff hands it, which is the extracted core: an operating point of
the MDAC in the amplify phase with the selects of D = +3, 1 kHz probes of
every branch at each code, AC runs of the MIM and rppd sizes, and the
extracted wiring. Its figure is the worst over the eight codes of the
full-scale step's settling against the transistors' (``signoff sim
signoff/budset.toml model --corner tt``). Three versions were run, and a
fourth is described below.

1. Device capacitance per terminal from the operating point, as cgg, cdd
   and css. The first run gave 31.8 ns at code 0 falling to 21.3 ns at code
   7, the reverse of the transistors. The extracted netlist lists drain and
   source either way round while the operating point names them as the
   device conducts, so 0.7 pF of NMOS cascode source charge landed on o1.
   With the ends taken from the node levels and the cascodes' output
   conductance taken through the devices below them (the first sum, finger
   by finger, gave 59 dB of OTA gain against 84 dB measured), the model gave
   12.8 to 20.3 ns, worst 22.9% at code 0.
2. The overlap capacitances, which the operating point keeps apart from cgs
   and cgd (for stage 2, 41 fF of gate-drain overlap a side), the cascode
   node d1, the next stage's top-plate switch and the rppd end capacitances.
   The loop crossover came to 42.1 MHz against 40.0 MHz in the transistor
   loop at code 0 and the phase margin to 70.2 against 67.8 degrees. The
   settling became 16.0 to 23.7 ns, worst 23.8% at code 1.
3. The full non-reciprocal charge matrix of every device. The drain row of
   stage 2 takes 299 fF a side from its gate (cdg), which feeds o1 forward
   to the output. The margin fell to 69.7 degrees and the worst stayed near
   code 1 (table below).

The table gives the full-scale settling of the third version against the
transistors, worst of fs_up and fs_down, in ns (``signoff sim
signoff/budset.toml model --corner tt``, extracted core).

====  =====  ===========  ==========
Code  Model  Transistors  Difference
====  =====  ===========  ==========
0     12.54  16.62        -24.5%
1     17.85  14.20        +25.7%
2     19.88  17.94        +10.8%
3     21.13  18.10        +16.7%
4     21.97  20.83        +5.5%
5     22.63  20.69        +9.4%
6     23.15  21.67        +6.8%
7     23.57  21.49        +9.7%
====  =====  ===========  ==========

The transistors carry a slow tail that a differential half circuit cannot
have. Stage 2 is class A, so the rising output is limited to its 431 uA
source while the falling one is not, and the output common mode dips by
19 mV at 4 ns after a full-scale step (code 2, one transient with the common
modes saved, outside CI). It returns through the CM loop over about 25 ns,
and the residue carries a tail in step with it, above its final value for
fs_up and below it for fs_down. The tail grows with r_f, from 0.01% at
25 ns at code 2 to 0.097% at 16 ns at code 0. At code 0 it peaks just inside
the 0.1% band for fs_up and just outside it for fs_down, so the transistors'
settling jumps from 12.8 to 16.7 ns between the two directions. At codes 2
to 7 the model, about 2 degrees better damped than the transistor loop,
settles 5% to 17% late.

Two runs outside CI test that reading. With the output common mode held at
vcm by an ideal servo of 10 mS added to the extracted netlist (fs_up and
fs_down in the residue bench's deck at tt), the tail is gone: code 0
settles in 16.2 and 15.9 ns and approaches from below, and code 2 in 20.6
and 20.2 ns instead of 17.9. The same servo on the summing-node common mode
leaves the tail in place (0.125% at 16 ns at code 0). So the output
common-mode loop both makes the tail and speeds the approach at the inner
codes, and the model, at 19.9 ns at code 2, lies between the two
transistor cases.

A fourth version, kept out of the committed model because it changed
nothing, wrote both halves with the tail node, the CMFB node and its
steering device, and square-law input pair and stage 2 devices, all from
the same operating point. It gave the 18 mV common-mode dip at 3 ns, but the
common mode returned about three times faster than in the transistors
(2.8 mV against 7.9 mV left at 10 ns) and the residue carried no tail
(12.9 and 19.5 ns at codes 0 and 2). The coupling from the output common
mode into the residue is therefore not one of the elements it holds, and
has not been found.

The model_agreement row is therefore not met. It is listed in pending with
its figure.

1.31 Trim code from the model against the search
------------------------------------------------

``make picks`` runs the model and the transistor search at each process at
1.2 V and 27 C, and reads the settling of both picks at the corner from the
recorded trim sweep (``runs/picks.csv``). The model picks code 0 for the tt
and ff processes and code 1 for ss, and the search picks 2, 3 and 2. At the
corners the model's pick settles 17% slower at tt, 4% slower at ss_cold,
13% slower at ss_hot and 6% faster at ff_hot. The model has its least
settling at low codes because it lacks the tail of section 1.30, which at
the transistors grows with r_f and moves their optimum to code 2 at tt. The
residue bench therefore still picks by the search. ``residue.py --model``
takes the model's pick instead and is kept for when the model holds within
5%.

1.32 Miller capacitor at the unit size
--------------------------------------

The planted fault ``tests/faults/miller_cap_at_unit_size.patch`` draws the
Miller capacitors at the 9.08 um square of the array unit (125 fF) instead
of 13 um (256 fF), in the schematic and in the layout size table. On the
rebuilt and extracted core the transistor loop gives 44.9 degrees at tt
(``signoff sim signoff/budset.toml loop --corner tt`` on a patched copy), so
the phase_margin row catches it. The model reads Cc from the netlist, and
its loop moves with it: at code 0 from 69.7 degrees at 42.8 MHz to 45.6
degrees at 58.0 MHz (model bench at tt on the same copy).

1.33 First code after reset
---------------------------

The encoder's first cut cleared its therm register on reset, which a
thermometer decode reads as D = -3, so the first code after reset was a
full-scale decision no comparator made. The register now resets to the mid
pattern 000111, and the first code after reset is D = 0.

1.34 Fault builds that clash in the temporary folder
----------------------------------------------------

The first CI run with two layout faults failed on the Miller capacitor
fault: its ``make layout`` stopped with a missing
``/tmp/via_stack_code_pre.py``. signoff builds the fault copies at the same
time, and the kit's PCell library writes each preprocessed module to the
temporary folder under a fixed name and removes it after loading, so one
build deleted the other's file. The layout target now gives each build a
temporary folder of its own under ``build/``, and two builds started
together in two copies both ended well.

1.35 Output common mode set by a charge ratio
---------------------------------------------

The 12:21 refresh pair of section 1.21 set out - cmfb to a fraction of vcm
by a charge ratio against the sense caps and whatever wiring sat on their
nodes, with no reference. The output common mode was therefore the steering
gate voltage plus a ratio that moved with the wiring, 0.515 to 0.64 V over
the corners and views. On the schematic the start-up bench gave no count at
tt, ss_hot and ff_hot (section 1.29), and on the extracted core at ss_cold
the level crept from 624 to 643 mV through the amplify phase, because
25.7 fF of wiring on cmfb shifted the ratio.

The refresh caps (33 units of 6.3 fF a side) are now charged to vcm - vb in
ph2, top plate to vcm and bottom plate to vb, and put across the sense caps
in ph1. At steady state no charge moves when the outputs sit at vcm and cmfb
at vb, so vb must be the steering gate voltage at which the tail splits as
it does at balance. A fixed mirror of ibias cannot give that share. With an
ideal servo holding the outputs at vcm (an operating point outside CI) the
tail carried 72.6 uA at ss_cold and 93.7 uA at ff_hot, because its drain has
0.19 to 0.54 V against the 0.33 to 0.49 V of its diode, while the loads stay
at 27 to 30 uA. The steering device was left with 13.4 to 28.4 uA.

vb therefore comes from a one-sixth replica of stage 1 (table below). Its
tail hangs from vbp and its input device sits at vcmi, with cascodes on vbpc
and vbnc and a load from ibias, so its tail node matches the main one within
1.2 mV at every corner. The node between the cascodes (dr) drives xmrf, which
sinks into the diode-connected steering replica whatever current the input
replica leaves, so the steering replica carries close to one sixth of the
main steering current (5.5 to 5.8 times less) over the corners. The replica
loop has 40 to 49 dB of gain and crosses over at 6 to 9 MHz in ph2. With
the refresh caps on vb in ph2 its margin is 62.2 degrees at tt and at least
65.7 degrees elsewhere, and 88 degrees or more in ph1 (loop broken at the
gate of xmrf, AC runs outside CI).

The following were met on the way, each from the same operating point with
the ideal servo.

- A first replica without cascodes, whose input device ran into a plain
  sink, gave an output level of 0.589 to 0.591 V. The sink at 0.3 V drew
  more than the cascoded loads, which left the steering replica 17% to 33%
  short.
- With xmrf at 1/10 um, and then at 1/1.2 um over 51 kohm, dr sat at 0.6 to
  0.8 V. The input replica or its cascode went linear at ss_hot and ff_hot,
  and ff_hot came out at 0.52 and 0.58 V. At 1.5/1.2 um, the length of the
  stage-2 NMOS, dr sits at 0.32 to 0.42 V, 30 to 50 mV below o1.
- The diode holds the steering replica at about 0.5 V from source to drain,
  against the full tail level of xmst, and DIBL at 0.3 um lowers vb by a few
  millivolts. The output level comes out 1 to 9 mV above vcm. A 2.8 um diode
  moved the corners down by 5 to 9 mV but widened their spread from 8 to
  12 mV, so the diode stays at one sixth.

In the first transient the output level sat 11 mV above vcm at tt in both
phases. As xmr3 and xmr4 open at the end of ph2, half their channel charge
stays on the bottom plates, which adds to the voltage that the refresh caps
carry into ph1. Half-size dummies on ph2b took it back to 1 to 5 mV.

The start-up bench first gave 4 cycles at ss_cold. A transient of its deck
with the replica nodes saved (outside CI) showed vb at 0.52 to 0.62 V until
300 ns. The compensation cap then went from dr to vss, so dr started at
0 V and was charged only by the steering share of the replica, about
2.4 uA into 0.5 pF. The cap now goes to vdd, so dr comes up with the supply
and is pulled down to its level by xmrf and the full sink current. vb then
settles by 180 ns, and ss_cold takes 3 cycles. On the way the outputs
overshoot to 1.06 V for one cycle, while vb is still low.

In ph2 the switches xms5 and xms6 now have vb on one side and cmfb on the
other, within millivolts of each other, so the leakage of section 1.27 is
gone. They and their dummy are back at 0.3 um, and the ff_hot output level
moves 2 mV over the amplify phase.

The output common mode of every corner is given below, on the schematic.
The sampling and amplify levels are those of the last cycle of the start-up
bench (``signoff sim signoff/budset.toml startup --corner CORNER
--schematic``), read 3 ns before ph2e rises and as it falls. The margins and
the gain come from the loop bench (``signoff sim signoff/budset.toml loop
--corner CORNER --schematic``), where the worst common-mode configuration is
the sampling phase at every corner.

=======  ===========  ===========  =========  ==========  =======  =

Corner   Sampling     Amplify      CM margin  DM margin   DC gain  Start-up
         (V)          (V)          (deg)      (deg)       (dB)     (cycles)
=======  ===========  ===========  =========  ==========  =======  ========
tt       0.6055       0.6010       80.2       70.4        83.9     2
ss_cold  0.6075       0.6037       85.1       68.9        84.4     3
ss_hot   0.6054       0.6010       84.7       71.1        78.4     2
ff_hot   0.6049       0.6003       85.2       68.4        79.7     2
=======  ===========  ===========  =========  ==========  =======  ========

The residue bench reads the output common mode at 0.6012 to 0.6041 V at its
gain reads over the four corners, with settling of 17.0 to 24.1 ns and gain
errors of 0.035% to 0.087% (``signoff sim signoff/budset.toml residue
--corner CORNER --schematic``). The stage bench at tt gives 1.45 mW
(``signoff sim signoff/budset.toml stage --corner tt --schematic``), 12 uW
more than before.

The table lists the replica.

=======  ===============  =======================================================
Device   Size             Copy of
=======  ===============  =======================================================
xmrt     4/0.5 um, m = 6  xmtail, one sixth
xmri     12.6/0.35 um     xmip and xmin, one sixth, 8% wider for xmpcs' current
xmrp     36/0.35 um       xmpcp, same current density
xmrc     43.3/4 um        xmncp, same current density
xmrl     43.3/4 um        xmnlp and xmnln with xmpcs, one sixth
xmrs     2.5/0.3 um       xmst, one sixth, diode-connected
xmrf     1.5/1.2 um       xmn2p, same length
xcrc     20 um square     none, 0.6 pF from dr to vdd for the replica loop
=======  ===============  =======================================================

1.36 Input replica on vcm
-------------------------

The planted fault ``tests/faults/replica_input_on_vcm.patch`` ties the gate
of the input replica to vcm instead of vcmi. The replica's tail then sits
near 1.06 V, vb rises with it, and on the schematic at tt the output common
mode settles at 0.340 V in sampling and 0.223 V in amplify. The start-up
bench finds no cycle inside its 50 mV window and gives no count, so the
startup row fails (``signoff sim signoff/budset.toml startup --corner tt
--schematic`` on a patched copy). The reconstruction error of the same run
stays near 0.08 LSB, and the loop bench holds cmfb with its own servo, so
the start-up row is the one that catches it.

1.37 P and N twins of the drawn core apart
------------------------------------------

The extraction of the earlier core gave the twins of stage 1 far apart:
93.0 fF on s1p against 66.8 fF on s1n, 38.4 against 32.0 fF on d1p and
d1n, 57.0 against 52.1 fF on rtp and rtn, and bot0p coupled 1.82 fF to
selz0 where bot0n coupled 0.13 fF. The stage 1 cascodes stood side by side
in one orientation, the trunk allocator gave the N nets first pick of the
tracks, and the P side alone held the zero-state drivers. The core was
redrawn as one half mirrored about the centre line, with fixed track tables
and the shared devices in a centre column symmetric about the line. Every
twin is now within 2% (``make pn-balance``, extracted core). The worst are
selp2 and seln2 at 1.5%, which cross over on the bus, and bot0p and botfp
at 1.3% against their twins, whose units change sides in the array.

1.38 First-stage output shorted to the cascode source
-----------------------------------------------------

The first drawing with the track change in the centre rows failed LVS,
with o1p and s1n on one net. The Metal5 crossover of o1n in the cascode rows
lands 1.2 um beyond its partner's first terminal, at x = 6.1 um, and its
Metal4 landing overlapped the local trunk of s1n at x = 6.0 um. Each track
change now records its Metal4 landings, the build stops when a local trunk
comes within 1 um of one, and s1p and s1n moved to x = -8.4 and 8.4 um.

1.39 Select lines unbalanced on the bus
---------------------------------------

The straps that carry selp and seln across the centre line first stood in
the order of the track table, so that each line had other neighbours than
its twin. selp2 came to 46.4 fF and seln2 to 59.4 fF (24.5%), mostly from
19 fF of coupling between one strap and its neighbour. The straps now stand
with the P lines outward from the middle of the group and their twins
beyond them, an order that reads the same mirrored, and the pair is within
1.5%.

1.40 Shared trunks of the centre column on one side
---------------------------------------------------

The shared bias, tail and CMFB nets first had one trunk each over the
centre column, all left of the line, and the P-side CMFB tracks that crossed
them took up to 0.9 fF more than their twins (rbp 16.2 fF against rbn
13.3 fF). A shared net now has two trunks, at x and -x, which both land on
its tracks.

1.41 Common-mode loop without gain at ss_cold
---------------------------------------------

On the first extraction of the redrawn core the loop bench stopped at
ss_cold with no common-mode margin for D = -1. The DC operating point of
that deck did not converge (gmin and source stepping both failed), the
transient operating point landed with the common-mode loop gain at 1e-4,
and the other six decisions at the same corner gave 745. The later drawings
converge at every corner and decision. A bench that starts from an
operating point found by stepping alone is open to this, and a row that
has no figure fails.

1.42 Phase margin of the redrawn core
-------------------------------------

With the referenced CMFB, the redrawn core gives a loop phase margin of
65.95, 64.18, 66.43 and 64.34 degrees at tt, ss_cold, ss_hot and ff_hot
(``signoff run signoff/budset.toml`` in CI, extracted core, code 0 worst),
1.9 to 2.0 degrees below the earlier core, and short of the 66 degrees that
the plan keeps for the drawn core at every corner but ss_hot. The
interdigitated rows of stage 1 give every first-stage net a track the whole
width of its row and put the source strips of the two sides face to face:
o1p grew from 82 to 104 fF and d1p from 38 to 51 fF, and the coupling
between the twins, which counts twice for a differential signal, grew from
0.9 to 9.6 fF on d1 and from 0.6 to 6.7 fF on o1. Putting the N tracks
beyond the rails in the rows of stage 1 cut the twin coupling of o1 to
2.3 fF but added more to ground through the longer drops, and was not kept.

While the trim gates stood at the output end (section 1.48) they had rows
of their own beside the output stage. Back at the C_f plate they stand in
the switch rows again, where botfp takes 32.4 fF. In the rows beside the
output stage it took 45 fF, 7.6 fF of it from selzb2. Moving the CMFB rows
level with the output stage had cut 10 fF from each output before.

1.43 Replica fingers off the grid
---------------------------------

The replica's cascodes of the CMFB reference are 36 um in 7 fingers and
43.3 um in 9 fingers, 5.143 and 4.811 um a finger, which the kit's PCell
cannot draw on its 5 nm grid. The layout draws them at 5.14 and 4.81 um,
0.06% and 0.02% narrow, which LVS takes within its 1%. A finger under 0.3 um
off the 10 nm grid still stops the build, because the PCell then leaves out
its contacts.

1.44 Stage-2 load bias beside a zero-state select
-------------------------------------------------

On the first extraction of the mirrored core with the referenced CMFB, the
steps into D = -2, -1 and 0 settled in 18.9 to 22.2 ns at tt and in 26.8 to
29.5 ns at ss_cold (code 2, 150 ns amplify phase, ``signoff sim
benches/trim_sweep.toml trim_sweep -D codes=2``), against 13.6 to 16.3 ns
and 13.9 to 20.4 ns for the other regions. The schematic gave 18.0 to
20.6 ns at ss_cold in every region. The residue carried a tail of 0.11 to
0.14% at 20 ns that decayed in about 12 ns, and only where unit 0 took the
zero state. In the extracted netlist selz0 coupled 50.3 fF and selzb0
12.0 fF to vbp2, the gate of the stage-2 PMOS loads, whose Metal4 trunk ran
next to the selz0 trunk in the track table. Every rise of selz0 kicked both
loads alike, the output common mode moved, and the current that returned it
through C_f met the feedback gates' unequal capacitance. The
vbp2 trunk now runs between vdd and vss. It couples 10.6 fF to selz0 and
10.6 fF to selzb0, whose edges cancel, and code 2 settles in 16.34 ns at tt
and 20.41 ns at ss_cold with every region alike (same command, extracted
core).

1.45 Residue runs that fell back on a transient operating point
---------------------------------------------------------------

The operating point of the extracted residue decks failed Newton, gmin and
source stepping, with or without rshunt, node sets or a larger iteration
limit, and ngspice then found it by a transient of its own. That took 40 s
of every 150 s search run. The residue decks now start from zero with
``uic``, as at a power-up with the supplies on, and the warm-up cycles bring
the bias and the CMFB to their steady levels. On the search run of code 2 at
tt the four steps agreed within 0.05 ns with the earlier start (fs_up 17.83
against 17.79 ns, the others within 0.011 ns).

The settling figure is now read on an 80 ns amplify phase. With the
referenced CMFB the output level no longer creeps, and code 2 gave 16.35 and
16.34 ns at tt and 20.40 and 20.41 ns at ss_cold on 80 and 150 ns phases
(extracted core, same command with ``-D stretch``).

1.46 Next-stage load and whole-stage code
-----------------------------------------

The next-stage model cleared its bottom plates in ph1, so every amplify
phase started into an empty load, while a flip-around next stage leaves its
plates on refp or refn from its own amplify phase. Its plates now go to the
references by the sign of the residue it took before, through their own
switches, so a residue of the opposite sign moves each 0.25 pF plate by up
to 0.5 V. The whole-stage decks held trim code 3 at every corner while the
search picked code 2 at the tt and ss processes. They now take each
process's code from ``benches/trim_codes.spice``, keyed on the corner
library's NMOS dphibo, and echo it. The stage deck ends on one input twice,
the second time amplified for 150 ns, and its post compares the two held
residues, because its 1 LSB bar is eight times the 0.1% band.

The reference pins were driven through 5 ohm in the MDAC benches and 1 ohm in
the whole-stage decks. Both first took one drive of 5 ohm on refp and refn
and 10 ohm on vcm and vcmi with 20 pF of decoupling. The stage bench then
gave 0.39 to 0.47 LSB of reconstruction error at every corner (extracted
core), against 0.09 to 0.15 LSB before: the residue was 1.8 mV off at
D = +3 and -3 and in proportion to D between, because the ladder's 60 uA
dropped 0.3 mV across each 5 ohm and VR came out 0.12% low. A buffer holds
its pin at DC and loses loop gain with frequency, so the drive is now
0.1 ohm at DC rising to 5 ohm (10 ohm on vcm and vcmi) at 100 MHz, an
inductor across the resistor, with the same decoupling (datasheet section
3.1).
=======
1.47 Servo run that trained the CMFB
------------------------------------

The first servo deck of the common-mode tail bench (``make cm-tail``, section
1.48) held the output common mode at vcm through every ph2, warm-up
included. At ss_cold on the schematic the SC CMFB settled against the servo,
the outputs stood at 1.07 V in ph1, and the servo residue of fs_up came out
at -0.2 mV instead of 0.5 V (a "tail" of 3%). The servo now holds the level
that the product run settles to at the end of its measured windows, and only
from ph2 rise to ph2 fall of those windows, so it carries no current once
settled and the CMFB sees the same cycles as in the product run. The same
run then gave servo and product residues within 0.003% of each other at the
end of the window.

1.48 Feedback gate turning common-mode current into a differential error
------------------------------------------------------------------------

Each trim branch had its transmission gate at the C_f plate and its rppd
ballast at the output. The PMOS is five times the NMOS, so the gate stores
more channel charge on the side of the residue that sits near refp than on
the side near refn (53 fF at 0.35 V against 74 fF at 0.85 V at code 0, an AC
run of the schematic cell at tt outside CI). After a full-scale step the
class-A output stage dips the output common mode by about 19 mV, and the
common-mode current that returns it flows through both ballasts. The two
gates draw unequal shares of it, and the difference drops across the
ballast as a differential error that follows the common-mode recovery. On
the extracted core at tt code 0 it is an overshoot of 0.097% (fs_up) and
0.100% (fs_down) at 16 ns, so fs_up settles in 12.8 ns and fs_down in
16.6 ns. The ballast of every branch scales with its gate's resistance, so
each branch has about the same product of ballast resistance and gate
capacitance, and each branch that is on adds the same share of the error.

``make cm-tail`` measures the error. It runs fs_up and fs_down at codes 0, 7
and the corner's pick, once on the product netlist and once on a scratch
deck with an ideal output common-mode servo (section 1.47). Its figure is
the largest difference of the two residues from 15 ns after ph2 rise to the
end of the window, each taken against its own final value, in % of final,
and the bar is 0.01%. On the drawn core as it stands no row at tt meets
it, and the worst is 0.128% at ff_hot code 0
(``runs/cm_tail_before.csv``).

The variants below were run at tt. The first row is that record. The other
extracted figures come from copies of its extracted netlist with the trim
devices rewired, on the decks and measurement of the bench (ngspice outside
signoff, outside CI), and the schematic figures from ``make cm-tail
CM_TAIL_VIEW=schematic`` on copies of the tree with each cell. Each cell of the table gives the
tail of fs_up and of fs_down in % and the slower settling of the two in ns.

===============================  ===================  ===================  ===================
Variant                          Code 0               Code 2               Code 7
===============================  ===================  ===================  ===================
Gate at plate, extracted         0.064, 0.075, 16.6   0.039, 0.051, 17.9   0.038, 0.052, 21.5
Base gate as 1.9 k resistor      0.018, 0.027, 13.3   0.022, 0.034, 14.8
Gate at output, extracted        0.040, 0.054, 20.5   0.016, 0.025, 19.3
Gate at output, 60 fF at plate   0.106, 0.111, 27.5
Gate at plate, schematic         0.024, 0.024, 17.9   0.009, 0.009, 20.1   0.013, 0.013, 22.0
Gate at output, schematic        0.033, 0.033, 19.3   0.017, 0.017, 21.8   0.006, 0.007, 24.1
===============================  ===================  ===================  ===================

With the base gate replaced by a linear 1.9 k resistor, code 0 settles in
13.2 and 13.3 ns and loses its overshoot, but still carries 0.018% and
0.027%. That floor comes from the other level-dependent charge (the DAC
switches and the sampling-switch junctions) and from the output stage, and
no change to this cell takes the tail below it, so the 0.01% bar is not met.

With the gate at the output end, only the gate's own resistance lies
between half of its channel charge and the OTA, about a ninth of the
resistance and charge product of the first order. The extracted tail at
code 2 falls by 2.5 times. The gate's capacitance now loads the output
instead, which costs damping. Code 0 overshoots 0.49% at 14 ns and settles
in 20.5 ns, and code 2 settles 1.4 ns later than before. Putting 60 fF of
MIM at each plate, in place of the charge that left it, raises the overshoot
to 4.1%, so it does not give the damping back.

Two other ways were weighed and not simulated in the loop. A dummy NMOS
beside each gate, its gate on the branch enable and its source and drain on
the plate, at five times the NMOS width gives 106 fF at both 0.35 and
0.85 V (AC run outside CI), but leaves a 122 fF peak at mid-rail and doubles
the capacitance behind the ballast. A smaller gate needs a smaller ballast
share for the same r_f, below the 80% that the supply and temperature
tracking of r_f rests on.

The output-end order was then drawn and run on the extracted core. No
device changes size, ``make layout`` draws the new order from the schematic
(279.1 x 389.9 um against 275.5 x 389.9 um), and ``signoff run
signoff/mdac.toml --only drc,lvs`` passes on it. The table gives the tail of
fs_up and fs_down in % and their settling in ns with the gates at the plate
(``runs/cm_tail_before.csv``) and at the output end (``make cm-tail
CM_TAIL_LABEL=after CM_TAIL_CORNERS="tt ss_cold"`` at the commit with that
order, ``runs/cm_tail_gate_at_output.csv``).

=======  ====  ============  ============  ===============  ==============
Corner   Code  Tail, plate   Tail, output  Settling, plate  Settling, outp
=======  ====  ============  ============  ===============  ==============
tt       0     0.064, 0.075  0.037, 0.047  12.8, 16.6       21.5, 21.8
tt       2     0.039, 0.051  0.015, 0.024  17.9, 17.9       19.0, 18.8
tt       7     0.038, 0.052  0.016, 0.024  21.5, 21.3       24.6, 24.5
ss_cold  0     0.009, 0.024  0.039, 0.016  15.6, 15.4       20.8, 21.3
ss_cold  2     0.017, 0.018  0.075, 0.052  21.1, 20.7       22.3, 21.7
ss_cold  7     0.014, 0.020  0.076, 0.060  24.3, 23.8       27.4, 27.2
=======  ====  ============  ============  ===============  ==============

At tt the tail falls by about half at every code, but at ss_cold it grows
three to four times at codes 2 and 7. A likely reason, not yet checked, is
that at ss_cold the gate's resistance rises towards three times its tt value
while the ballast hardly moves, and its capacitance changes most with level.
Settling is slower at every row. On the schematic the new order also settles 1.5 to
2.2 ns later at every code at tt (table below), and its tails are no better
at tt and ff_hot. The schematic's tails are set more by its own common-mode
step of 34 mV at ph2 rise (section 1.29) than by the gate, because the
approach, still 0.3% to 0.8% off at 15 ns, differs by a few per cent with
and without the servo.

The schematic's settling against code at tt is given below in ns, worst of
the sixteen steps (``signoff sim benches/trim_sweep.toml trim_sweep --corner
tt --schematic -D codes=0,2,4,7``, on copies of the tree with each cell).
The least lies at code 0, the end of the range, with either order.

====  =============  ==============
Code  Gate at plate  Gate at output
====  =============  ==============
0     18.0           20.2
2     23.2           24.9
4     25.3           26.8
7     26.6           28.8
====  =============  ==============

The gates therefore stay at the plate, and the trim switch is as drawn. The
tail bar of 0.01% is not met on either view, with either order, and the
linear base switch shows that a floor of about 0.02% remains outside this
cell at tt. The next step is to find that floor's source among the DAC and
sampling switches, and to look for a gate order whose resistance does not
grow at ss_cold, before the gate is changed again.

1.49 Output common mode over a stretched amplify phase at ss_cold
-----------------------------------------------------------------

In the 150 ns amplify phases of the tail record on the repaired core
(``runs/cm_tail_outcm_after.csv``) the output common mode at ss_cold starts
at 0.621 V, dips to 0.613 V at 10 ns and then rises to 0.627 V at 140 ns,
still moving 0.1 mV in 10 ns, while at tt it stays at 0.601 V from 20 ns on.
In the normal 48 ns phases the residue bench reads it within 7.6 mV of vcm
in both phases at ss_cold (``outcm_error_mv``, extracted core), so the
0.60 V +/-15 mV of the plan holds in operation. The slow rise, with a time
constant of some tens of nanoseconds, is not yet explained. It may come
from the stage-2 load bias, whose diode carries 10 uA into about 8 pF of
load gates, or from the summing-node common mode that the replica of the
reference does not follow. It is a candidate for the tail floor of section
1.48 at ss_cold.

1.50 CI run time
----------------

CI took 58 minutes on 8 cores and about 410 CPU-minutes. The following were
changed, each with its figures checked against the earlier bench.

- Each ngspice run of the loop bench spent 2.8 s of its 3.8 s loading the
  kit's models. The eight codes, and the seven decisions of the
  common-mode loop, now share one run a mode by ``alter`` of the trim and
  select sources, and the DC sweep brackets each level with 501 points and
  then takes 301 about it, against 2001 and three of 1001. The figures at
  tt were the same to 0.01 degree and 0.01 dB, on 126 CPU-seconds against
  245 (``signoff sim signoff/budset.toml loop --corner tt``).
- The drawn core's own configuration runs the differential loop alone, and
  the two loop faults moved there from the stage configuration.
- The residue bench runs its sixteen steps in two runs, with the gain reads
  in the first, on an 80 ns amplify phase from zero (section 1.45), and
  starts its search at the recorded code of the process and its
  neighbours.
- The threshold bisection takes 8 and 4 steps, a 0.63 mV grid, and each
  decision is read 2.2 ns after a clock edge at 0.3 ns. A decision that
  is still unresolved then is counted as invalid and fails the figure.
- signoff runs JOBS benches side by side, and each runs its own decks one
  at a time, so that no core runs two simulations.

On a clean clone of 4fa9883 CI took 40 min 6 s and 263 CPU-minutes, with
the CMFB fault's start-up runs (24 minutes) and the referenced CMFB's
longer whole-stage decks added. That is over the 30-minute aim and over
the 200 CPU-minutes that would land it on a 2-core machine.

Bounds of the project's own on printed figures (the stretched cycle's
difference and the output common mode) were first written as signoff
goals. signoff judges goals on the figures of rows alone and failed the run
with "this run measured no figure", so these figures are printed and
reported without a gate of signoff's.
