# BUDSET

BUDSET is the first stage of a 10-bit, 10 MS/s pipeline ADC on IHP SG13G2 at
1.2 V. It samples a differential input, resolves 2.5 bits with six dynamic
comparators, and amplifies the residue by four in a flip-around MDAC (m = 3).
The residue must settle to 0.1% within 40 ns of the start of the amplify
phase. The feedback switch of the MDAC is a 3-bit trimmed array whose
resistance cancels the doublet that the DAC switch resistance forms with the
sampling capacitors and the OTA, after the technique of *The Effects of Switch
Resistances on Pipelined ADC Performances and the Optimization for the
Settling Time* (Miyahara and Matsuzawa, Sect. 3 and 4). Every block is
hand-written SPICE on the kit's devices, and the MDAC core is drawn in
KLayout on the kit's parameterised cells and extracted with Magic. A Python
model of the amplify phase (`model/`) takes its parameters from block runs
at each corner, and the stage encoder (`rtl/stage_encoder.sv`) goes through
the kit's stock OpenROAD flow. The datasheet is `doc/datasheet.rst`.

## 1. Block diagram

    clk --> clkgen --- ph1, ph1e, ph2, ph2e and complements -----------+
               |                                                       |
               +-- latch --+                                           v
                           v                                  +------------------+
    inp, inn --+--> subadc -------> declogic -- sel[8:0] ---> |       mdac       | --> outp, outn
               |  (ladder and six     |   (ph2 gated)         | 4 x 125 fF/side  |     next stage
               |   comparators)       |                       | DAC and zero     |     (0.25 pF/side,
               |                      +-- therm[5:0] -->      | branches, trim   |      sampled on ph2e)
               |                                              | switch, ota, CMFB|
               +--------------------------------------------> +------------------+
                                                                        ^ trim[2:0]

The bench supplies clk (10 MHz), refp (0.85 V), refn (0.35 V), vcm (0.6 V),
vcmi (0.35 V), 20 uA into ibias, and the static trim code. Each reference
and common-mode pin is driven by a buffer of 0.1 ohm at DC and 5 ohm (refp,
refn) or 10 ohm (vcm, vcmi) at 100 MHz, with 20 pF of decoupling
(`benches/references.spice`, datasheet section 3.1). In the amplify phase
each DAC capacitor's bottom plate goes to refp, refn or, in the zero state,
to vcm, each through its own transmission gate and rppd ballast of the same
resistance. The switched-capacitor CMFB charges its refresh capacitors to
vcm - vb, with vb from a one-sixth replica of stage 1, so the outputs sit
at vcm in both phases.

## 2. Results

The table below gives every row of the specification at each corner with
the drawn MDAC core extracted. The corners are tt (1.2 V, 27 C), ss_cold
(1.08 V, -40 C), ss_hot (1.08 V, 105 C) and ff_hot (1.32 V, 105 C). The
figures come from `signoff run signoff/budset.toml` in CI on a clean clone
(section 7). The stage, power and start-up figures come from the
whole-stage decks with the extracted MDAC and the other blocks from their
schematics, which `signoff` labels as schematic because those blocks have
no layout. The code is the residue bench's search pick at the process, 1.2 V
and 27 C, and the whole-stage decks take the same codes from
`benches/trim_codes.spice`.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| Residue settling to 0.1%, worst of 16 steps (ns) | at most 40 | 17.19 | 20.42 | 26.33 | 24.32 |
| Trim code (search at 1.2 V, 27 C) | | 3 | 2 | 2 | 5 |
| Gain-of-4 error, worst of D = -1, 0, +1 (%) | at most 0.15 | 0.029 | 0.003 | 0.032 | 0.050 |
| Loop phase margin, worst of 8 codes (deg) | at least 60 | 65.95 | 64.18 | 66.43 | 64.34 |
| OTA DC gain (dB), budget 78 | | 83.9 | 84.4 | 78.4 | 79.7 |
| CMFB phase margin, every D and sampling (deg) | at least 45 | 83.1 | 91.9 | 88.6 | 87.3 |
| Output common mode from vcm, both phases (mV), plan 15 | | 5.2 | 7.7 | 5.3 | 5.1 |
| Threshold error, 20 mismatch samples (mV) | at most 60 | 11.25 | | | |
| Reconstruction error (LSB) | at most 1 | 0.071 | 0.063 | 0.065 | 0.074 |
| Stretched against normal amplify phase (%), plan 0.1 | | 0.0003 | 0.0031 | 0.0006 | 0.0010 |
| Power at 10 MS/s (mW), judged at tt | at most 2.5 | 1.47 | 1.18 | 1.29 | 1.81 |
| Start-up (cycles) | at most 5 | 2 | 3 | 4 | 2 |
| Input-referred noise at 105 C, stretch (uVrms) | at most 200 | 286 | 285 | 285 | 296 |
| Model settling against transistors, worst code at tt (%) | at most 10 | 35.95 | | | |
| Logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | |
| Flow setup and hold slack, 5% derate (ns); route violations | at least 0; 0 | 47.93, 0.22; 0 | | | |

Every transistor row is met at every corner on the extracted core, and so
are the logic rows. The model row is not met (section 4), so `signoff run`
ends SIGNOFF OPEN on that row, which stands in `signoff/pending`. The output
common mode is read at the residue bench's gain reads, in ph1 and at the end
of ph2, and the stretched-phase figure compares the held residue of a
normal amplify phase with that of a 150 ns one on the same input in the
stage deck. Both are printed by their benches and bounded by the plan, not
by a row. The threshold row runs its 20 fixed-seed samples at tt, on a
0.63 mV bisection grid. The noise row is a stretch row and is not met. It
is an estimate, the sampling kT/C (161 uVrms) added to the amplify-phase
`.noise` (235 to 248 uVrms), which would have to fall by half to meet it.

On the schematic, with the referenced CMFB, the output common mode is 0.600
to 0.608 V in both phases and the start-up bench counts 2, 3, 2 and 2
cycles at tt, ss_cold, ss_hot and ff_hot (design notes, 1.35, `signoff sim
signoff/budset.toml startup --corner CORNER --schematic`). The earlier
core's schematic record, `runs/schematic.csv`, has not been made again.

The recorded runs below were made outside CI with the make targets of
section 7. Those marked as of the earlier core were made before the
referenced CMFB, the redrawn core and the new benches, and have not been
run again (`signoff/pending`).

| Record | Result |
|---|---|
| `runs/pn_balance.csv` (`make pn-balance`, extracted core) | all 41 twin pairs within 2%, the worst selp2 and seln2 at 1.43% |
| `runs/cm_tail_after.csv` (`make cm-tail CM_TAIL_LABEL=after`, repaired core, codes 0, 7 and 3, 2, 2, 5) | tail against the servo from 15 ns, 0.014 to 0.088% of final, against the plan's 0.01%; worst ff_hot code 0 fs_up |
| `runs/cm_tail_before.csv` (`make cm-tail CM_TAIL_LABEL=before`, earlier core) | 0.009 to 0.128%, only ss_cold code 0 fs_up within 0.01% |
| `runs/cm_tail_gate_at_output.csv` (`make cm-tail CM_TAIL_CORNERS="tt ss_cold"`, earlier core with each trim gate at the output end, commit 3269aa9, since reverted) | 0.015 to 0.047% at tt, 0.016 to 0.076% at ss_cold, slower settling at every row (design notes, 1.48) |
| `runs/cm_tail_before_schematic.csv` (`make cm-tail CM_TAIL_VIEW=schematic`, earlier cells) | 0.006 to 0.066% over the four corners |
| `runs/crossings.csv` (earlier core) | phase margin 61.6 to 68.9 deg, DC gain 76.2 to 84.3 dB, threshold error at most 1.9 mV over input CM 0.57 to 0.63 V, reconstruction error at most 0.118 LSB |
| `runs/mismatch_residue.csv` (earlier core) | code 2 both, settling 18.2 and 18.5 ns, gain error 0.081% and 0.128% |
| `runs/picks.csv`, `runs/sweep_*.csv` (earlier core) | model's pick 0, 1, 1, 0 against the search's 2, 2, 2, 3 |
| `runs/step_response_tt.csv`, `runs/loop_gain_tt.csv` (`make waves`, earlier core) | fs_up 17.94 ns, d-3hi 18.43 ns at code 2; loop crossover 41.0 MHz with 70.2 deg at D = +3 |

## 3. Trim code against settling

The residue bench picks the production code by a search at each process at
1.2 V and 27 C and holds it over supply and temperature. On the repaired
core the search starts at the recorded code of the process and its
neighbours, and gives the worst of the full-scale step and the entries into
D = -3, 0 and +3 below, in ns (`signoff run signoff/budset.toml`, CI, on an
80 ns amplify phase). The ss process gives the same figures for ss_cold and
ss_hot, because both search at 1.2 V and 27 C.

| Code | tt process | ss process | ff process |
|---|---|---|---|
| 1 | | 23.13 | |
| 2 | 17.54 | 20.04 | |
| 3 | 15.84 | 20.32 | |
| 4 | 20.95 | | 17.60 |
| 5 | | | 16.56 |
| 6 | | | 18.95 |

The picks are 3, 2 and 5, inner codes with the least of the search between
two codes that ran, so the range needs no re-centring. r_f falls with the
code from 9.25 kohm at code 0 to 4.58 kohm at code 7 at tt, in steps of
about 10%. The worst step of a code jumps between neighbouring codes where
a ringing peak crosses the 0.1% band.

`make trim-sweep` runs the sixteen steps at all eight codes at every corner
and writes `runs/trim_sweep_CORNER.csv`, and `make tracking` records the
ratio k = r_f / r_f,opt with the tt code frozen (`runs/k_tracking.csv`).
Both records, and the plot below, are of the earlier core, on which ss_cold
settled in 30 to 36 ns at every code because its output common mode crept
through the amplify phase. They have not been run on the repaired core.

![Settling against trim code at the four corners, earlier core](doc/trim_sweep.png)

## 4. Settling model

`model/mdac_model.py` writes the amplify phase as the node equations of the
differential half circuit: the three DAC units on their own branches,
closed when the selects arrive 2 ns after ph2 rises, the feedback unit on
the trim branch, the summing node, the OTA's cascode node, first-stage
output, nulling resistor and Miller capacitor, the output and the next
stage behind its switches, with the input pair's and the stage 2 source's
currents as slewing limits. The model bench (`benches/model.py`) takes every
element from block runs at the corner through `$SIGNOFF_HEADER` and
`$SIGNOFF_NETLIST` (the extracted core): an operating point of the MDAC in
the amplify phase, 1 kHz probes of every branch at each code, AC runs of the
MIM and rppd sizes, and the extracted wiring. With the single-stage OTA of
the original analysis the model gives its optimum (eq. 12) within 3% and
its optimum settling (eq. 15) within 1% (`tests/test_model.py`).

The model bench compares the worst of the two full-scale steps at each code
at tt with the transistors. On the repaired core it gives the figures below
in ns (`signoff run signoff/budset.toml`, CI, extracted core).

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| Model | 11.72 | 17.46 | 19.45 | 20.74 | 21.58 | 22.22 | 22.72 | 23.15 |
| Transistors | 18.30 | 18.09 | 15.75 | 15.88 | 19.25 | 18.83 | 20.53 | 20.23 |

The model is 36.0% off at code 0 (row not met, 25.7% on the earlier core).
Its loop margin at tt is 68.7 degrees at code 0 against 65.95 on the
transistors. The transistors' code 0 no longer splits into a fast and a
slow step (12.8 and 16.6 ns on the earlier core), but it settles far slower
than the model, which holds one half circuit with one linear feedback gate
and no common-mode loop. `make sweeps` records the model beside the trim
sweep at every code and corner, and the plot below shows both on the
earlier core.

![Settling against trim code, model and transistors, four corners, earlier core](doc/settling_vs_code.png)

The residue bench therefore still picks by the search;
`benches/residue.py --model` takes the model's pick instead.

## 5. Stage encoder

`rtl/stage_encoder.sv` registers the six decisions on the rising clk edge,
half a period after the comparators decide at its fall, and gives the stage
code D from -3 to +3 in two's complement and an over-range flag for a
pattern that is not a thermometer code, both registered one clock later.
Each pair (therm[i], therm[i+3]) counts as the DAC decode selects its unit,
so a bubble gives the zero state. The decision register resets to the mid
pattern, so the first code after reset is D = 0. `make logic` runs its
self-checking testbench (all 64 patterns and 4000 fixed-seed random ones
with resets, 4274 vectors) and its reset test in Icarus, and `make flow`
runs the kit's stock OpenROAD flow (platform ihp-sg13g2, slow and fast
corners, 5% derate) on a 100 x 100 um die in about 3 minutes.

## 6. MDAC layout

The MDAC core (OTA with its CMFB, capacitor array, DAC and zero-state
switches, trim switch) is drawn by `layout/mdac.py` on the kit's nmos, pmos,
rppd and cmim cells, which `layout/devices.py` draws with their vias and
wires. The script draws the P side once as a half-core left of the centre
line and places its mirror image on the right as the N side, so every P net
and its N twin lie on mirrored tracks. A centre column between the halves
holds what both sides share or what must match across them, every row of it
symmetric about the line. `make layout` writes `build/gds/mdac.gds` (GDS is
never committed).

![MDAC layout](doc/mdac_layout.png)

The parts of the floorplan are listed below.

| Part | Drawing |
|---|---|
| Capacitor array | the eight active units in two columns of four with P and N alternating, so that each side's four share one centroid, inside a ring of dummies; the summing nodes drop on Metal4 lanes to the input pair |
| Input pair, stage 1 cascodes and loads | interdigitated about the centre line with a dummy finger at each end; the left half of each row runs ABBA and the right half is its mirror with P and N exchanged |
| Tail, bias and CMFB steering | the tail source split either side of the input pair, the bias rows, the steering device and the stage 1 replica of the CMFB reference with its 0.5 pF capacitor centred on the line |
| CMFB | the sense capacitors next to the line with the refresh units beyond them, the switches mirrored in the rows above and below, so that cmfb is a short stub on the centre line |
| Zero-state drivers | on the centre line; each is one finger in the schematic and drives both halves alike |
| Half-core | the select drivers and the trim logic, the DAC, trim, zero-state and input switches, their rppd ballasts, and the output stage with the Miller capacitor and the nulling resistor |

Every net is wired from fixed tables in the script. A net that joins the
half to the centre column has a Metal4 trunk in a field between them (`TRUNKS`)
and its twin the mirrored trunk. Nets of the half rows alone have trunks
over those rows (`HALF_LOCAL`), and nets of the centre column alone have
trunks at fixed places over it (`LOCAL`), a shared net split into two
trunks either side of the line. In a centre row a P net and its twin change
tracks at the middle, so that each runs half its length on either track,
and twins that stand apart in a row share one track. The select lines
selp and seln cross over on Metal5 straps above the array, in an order that
reads the same mirrored. The build stops if a device of the schematic is
drawn more or fewer times than it holds fingers, if the size table differs
from the schematic, or if a track table lacks a net or holds one that needs
no trunk.

The block measures 302.3 x 522.6 um and holds 210 devices. `signoff run
signoff/mdac.toml` finds no error with the kit's DRC deck (its density and
antenna rules are not run on this cell), an LVS match against
`cells/mdac.spice`, and extracts the capacitance of the wiring (no wire
resistance). On that extracted netlist the loop phase margin, worst of the
eight trim codes (code 0 at every corner), is given below, and the run ends
SIGNOFF PASS (CI, section 7). The plan keeps 66 degrees for the drawn core,
which is met at ss_hot alone (design notes, 1.42).

| Corner | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Phase margin, extracted (deg), at least 60 | 65.95 | 64.18 | 66.43 | 64.34 |

`make pn-balance` extracts the core (`signoff extract signoff/mdac.toml
mdac`) and writes `runs/pn_balance.csv` with the wiring capacitance of
every twin pair, the mismatch and the largest couplings of the P net
against the N net's couplings to the twins of the same neighbours. It
fails if a twin differs by more than 2%. The table below gives the main
twins of the extracted core.

| Twin | P (fF) | N (fF) | Mismatch |
|---|---|---|---|
| outp, outn | 140.72 | 140.60 | +0.09% |
| xota_o1p, xota_o1n | 103.57 | 103.59 | -0.02% |
| xota_d1p, xota_d1n | 50.86 | 50.94 | -0.16% |
| xota_s1p, xota_s1n | 88.50 | 88.26 | +0.27% |
| sump, sumn | 32.59 | 32.51 | +0.24% |
| botfp, botfn | 32.39 | 31.94 | +1.39% |
| bot0p, bot0n | 34.42 | 33.98 | +1.28% |
| xota_rtp, xota_rtn | 28.49 | 28.45 | +0.17% |
| selp2, seln2 | 48.40 | 49.10 | -1.43% |

All 41 twins are within 2%, the worst being selp2 and seln2, which cross
over on the bus, and botfp and botfn, whose units change sides in the
array. The drawn wiring is larger than on the earlier core, which stood the
P and N devices of stage 1 side by side: the interdigitated rows give each
first-stage net a track the whole width of its row (design notes, 1.42).
The bias and clock nets are kept off each other's tracks as well. The
stage-2 load bias first ran beside the selz0 trunk and took 50 fF from it,
which slowed every step into D = -2, -1 and 0 (design notes, 1.44).

The planted faults are listed below with the row that catches each. The
margins of the two loop faults come from `signoff sim signoff/mdac.toml loop
--corner tt` on a patched copy of the mirrored core, with the trim gates at
the output end. The two loop faults stand in `signoff/mdac.toml`, whose loop
bench runs the differential loop alone, and the others in
`signoff/budset.toml`.

| Fault | Slip | Caught by |
|---|---|---|
| `tests/faults/hairpin_via.patch` | the Via1 under the upper end of every folded rppd is left out (`layout/devices.py`) | LVS of `signoff/mdac.toml` |
| `tests/faults/nulling_resistor_on_output.patch` | the nulling resistors tie to the OTA outputs instead of the first-stage outputs | phase_margin (6.1 deg at tt), on the rebuilt and extracted core |
| `tests/faults/miller_cap_at_unit_size.patch` | the Miller capacitors are drawn at the 125 fF unit size in the schematic and the layout table; the model's loop moves with it, from 69.7 to 45.6 deg at code 0 at tt (earlier core) | phase_margin (43.0 deg at tt), on the rebuilt and extracted core |
| `tests/faults/replica_input_on_vcm.patch` | the input replica of the CMFB reference takes its gate from vcm instead of vcmi, so vb and the output common mode move by about 0.3 V | startup (no cycle inside the 50 mV window), on the rebuilt and extracted core |
| `tests/faults/bubble_counted_as_refp.patch` | the encoder counts a bubble as +1 | logic_failures |

## 7. Sign-off

The project needs the `signoff` command of this machine, which runs the
benches at every corner and holds each figure to the specification. Only a
last line of SIGNOFF PASS means signed off. While rows stand in
`signoff/pending` the run of `signoff/budset.toml` ends SIGNOFF OPEN or
SIGNOFF FAIL on those rows.

The make targets are listed below.

| Command | What it does |
|---|---|
| `make` | the whole-stage bench at tt (`signoff sim signoff/budset.toml stage --corner tt`) |
| `make test` | the project's own tests, the pending list, the layout, and `signoff run` on every configuration in `signoff/` (what CI runs) |
| `make layout` | draws `build/gds/mdac.gds`; `make layout-png` redraws `doc/mdac_layout.png` |
| `make pn-balance` | extracts the MDAC core and writes the P/N balance of its wiring into `runs/pn_balance.csv` |
| `make trim-sweep` | settling against trim code at tt, ss_cold, ss_hot and ff_hot, into `runs/trim_sweep_*.csv` (about 80 minutes on 8 cores) |
| `make cm-tail` | fs_up and fs_down at codes 0, 7 and the pick at every corner, on the product and on a scratch deck with an ideal output common-mode servo, into `runs/cm_tail_LABEL.csv` and `runs/cm_tail_outcm_LABEL.csv` (`CM_TAIL_LABEL`, `CM_TAIL_VIEW=schematic`, `CM_TAIL_CORNERS`, `CM_TAIL_PICKS`, `CM_TAIL_SERIAL=1`, `CM_TAIL_JOBS`) |
| `make tracking` | the tt code frozen against each corner's own code, with r_f and the sweep's r_f optimum, into `runs/k_tracking.csv` |
| `make crossings` | the loop, thresholds and stage benches at the crossings of the ranges, into `runs/crossings.csv` |
| `make mismatch-residue` | the residue bench on two fixed-seed mismatch samples at tt, into `runs/mismatch_residue.csv` |
| `make schematic-results` | the MDAC benches on the schematic at the four corners, into `runs/schematic.csv` |
| `make sweeps` | the trim sweep, then the model against code at each corner beside it, into `runs/sweep_*.csv`; `SWEEP_RESUME=1` keeps the transistor rows that ended well |
| `make picks` | the model's and the transistor search's pick at each process at 1.2 V and 27 C, with the settling of both at the corner, into `runs/picks.csv` |
| `make waves` | the residue step response and loop gain at `CORNER` and `CODE` (tt and 2 by default), into `runs/step_response_*.csv` and `runs/loop_gain_*.csv` |
| `make logic`, `make flow` | the encoder's testbenches in Icarus and its OpenROAD flow |
| `make plots` | the PNGs in `doc/` from the CSVs in `runs/`: `trim_sweep.png`, `settling_vs_code.png`, `step_response.png`, `loop_gain.png` |

CI (`.ci/run`) installs pytest, NumPy and SciPy from PyPI and calls `make
test`. ngspice, KLayout, Magic, Netgen, Icarus, Yosys, OpenROAD with its
flow scripts, the IHP kit and `signoff` come with the machine, and CI stops
if one is missing. `make test` runs `signoff run` with `-j` set to the
machine's cores and `BUDSET_JOBS=1`, so that every bench runs its ngspice
decks one at a time and the machine holds one simulation a core (the model
bench alone runs four).

On a clean clone of commit 4fa9883, with an environment of PATH and an
empty HOME alone, `.ci/run` took 40 min 6 s of wall time on 8 cores and
263 CPU-minutes (user plus system time from `/usr/bin/time -v`). It
ended SIGNOFF OPEN for `signoff/budset.toml` (14 of 15 rows met, the model
row open, both faults caught) and SIGNOFF PASS for `signoff/mdac.toml`
(three faults caught). The per-bench wall times of that run, from the
spans of each run folder's files (`python3 benches/bench_times.py
build/signoff/*`), are given below; one bench runs on one core, so its
summed wall time is close to its CPU time.

| Configuration | Bench | Runs | Summed wall (min) | Longest (min) |
|---|---|---|---|---|
| budset | residue | 4 | 85.2 | 21.5 |
| budset | thresholds | 20 | 48.2 | 2.6 |
| budset | stage | 4 | 37.6 | 10.7 |
| budset | startup | 4 | 26.4 | 6.8 |
| budset, fault replica_input_on_vcm | startup | 4 | 24.4 | 6.3 |
| budset | loop | 4 | 12.2 | 3.5 |
| budset | model (four simulations at once) | 1 | 5.6 | 5.6 |
| budset | flow (OpenROAD on 8 cores) | 1 | 3.3 | 3.3 |
| budset | noise | 4 | 1.5 | 0.4 |
| budset, and its fault bubble_counted_as_refp | logic | 2 | 0.0 | 0.0 |
| mdac | loop, differential | 4 | 3.2 | 1.0 |
| mdac, faults nulling_resistor_on_output and miller_cap_at_unit_size | loop, differential | 8 | 7.8 | 1.2 |

The specification aims at 30 minutes on 8 cores, and the budget of this
work is 200 CPU-minutes, so that CI lands within its 120 minutes on a
2-core machine. Neither is met, and both stand in `signoff/pending`. The
residue bench (a search of three codes and two runs of eight steps a
corner), the 20 threshold samples, the whole-stage decks and the start-up
row under the CMFB fault take most of it. The next steps are the model's
pick in place of the search, and a cheaper catch for the CMFB fault.

## 8. Files

The repository is laid out as below.

| Folder | Contents |
|---|---|
| `cells/` | one block a file: `ota`, `trim_switch`, `mdac`, `comparator`, `ladder`, `subadc`, `clkgen`, `declogic`, `budset` |
| `model/` | the settling model of the amplify phase, `mdac_model.py` |
| `rtl/` | the stage encoder, `stage_encoder.sv` |
| `flow/` | the encoder's OpenROAD flow script, its design settings and constraints |
| `layout/` | the MDAC layout script with its device module and netlist reader, the picture, wiring and P/N balance scripts |
| `benches/` | ngspice decks, the command benches with their measurement code (the model bench and its block runs among them), the encoder's testbenches, and the configurations of the recorded runs |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `tests/` | pytest tests of the measurements and scripts; `tests/cases/` holds their inputs and `tests/faults/` the planted faults |
| `doc/` | the datasheet, the design review table, the design notes, the plot scripts and the committed pictures |
| `runs/` | recorded sweeps and runs, each CSV naming its generator in its first line |
