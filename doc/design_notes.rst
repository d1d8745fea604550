=====================================
BUDSET Design Notes
=====================================

1. Design failures met
======================

Each failure below was seen in a simulation of the first-cut circuits or
benches. The cause and the fix are given for each. Figures are from the
schematic at tt unless a corner is named.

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
- Without capacitors on its integrating nodes the comparator latch was set
  backwards by gate-drain coupling, at 62 mV and at 0.8 V of overdrive.
- Kickback from twelve kilohm ladder taps against a 100 ohm input line moved
  the outer thresholds by 40 to 45 mV. Each comparator input now has an rppd
  that matches its tap impedance.
- ngspice leaves a port unconnected when one subcircuit instance repeats a
  node name on two ports (tp3 and tn2 share a ladder node), so the taps reach
  the ports through their own leads.
