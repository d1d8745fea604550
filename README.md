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
KLayout on the kit's parameterised cells and extracted with Magic.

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
vcmi (0.35 V), 20 uA into ibias, and the static trim code. In the amplify
phase each DAC capacitor's bottom plate goes to refp, refn or, in the zero
state, to vcm, each through its own transmission gate and rppd ballast of the
same resistance.

## 2. Results

The table below gives every row of the specification at each corner, on
the schematic (sch.) and with the drawn MDAC core extracted (ext.). The
corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V,
105 C) and ff_hot (1.32 V, 105 C). The extracted figures come from
`signoff run signoff/budset.toml` in CI on a clean clone; the schematic
figures from `make schematic-results` (`signoff sim ... --schematic` at the
same corners, recorded in `runs/schematic.csv`). The stage, power and
start-up figures of the extracted columns come from the whole-stage decks
with the extracted MDAC and the other blocks from their schematics, which
`signoff` labels as schematic because those blocks have no layout.

| Row | Limit | tt sch. | tt ext. | ss_cold sch. | ss_cold ext. | ss_hot sch. | ss_hot ext. | ff_hot sch. | ff_hot ext. |
|---|---|---|---|---|---|---|---|---|---|
| Residue settling to 0.1%, picked code (ns) | at most 40 | 18.0 | 18.4 | 20.4 | 32.9 | 23.1 | 23.4 | 20.8 | 24.9 |
| Picked trim code | | 0 | 2 | 0 | 2 | 0 | 2 | 0 | 3 |
| Gain-of-4 error, worst of D = -1, 0, +1 (%) | at most 0.15 | 0.077 | 0.035 | 0.038 | 0.004 | 0.075 | 0.035 | 0.082 | 0.048 |
| Loop phase margin, worst of 8 codes (deg) | at least 60 | 70.4 | 67.8 | 68.9 | 66.1 | 71.0 | 68.2 | 68.3 | 66.1 |
| OTA DC gain (dB), budget 78 | | 83.9 | 83.9 | 84.4 | 84.4 | 78.4 | 78.4 | 79.7 | 79.7 |
| CMFB phase margin, every D and sampling (deg) | at least 45 | 79.9 | 80.8 | 83.1 | 90.9 | 83.4 | 85.7 | 85.1 | 85.3 |
| Threshold error, 20 mismatch samples (mV) | at most 60 | 11.3 | | | | | | | |
| Reconstruction error (LSB) | at most 1 | 0.114 | 0.128 | 0.150 | 0.089 | 0.115 | 0.086 | 0.114 | 0.148 |
| Power at 10 MS/s (mW), judged at tt | at most 2.5 | 1.44 | 1.46 | 1.16 | 1.16 | 1.26 | 1.27 | 1.76 | 1.79 |
| Start-up (cycles) | at most 5 | none | 2 | 3 | 3 | none | 2 | none | 2 |
| Input-referred noise at 105 C, stretch (uVrms) | at most 200 | 300 | 287 | 300 | 286 | 300 | 286 | 312 | 297 |
| Model against transistors | at most 10% | not built | | | | | | | |
| Logic bench, reset test, flow slack, routing | zero, zero, no negative slack, no violation | not built | | | | | | | |

All nine transistor rows are met at every corner on the extracted MDAC,
and `signoff run` ends SIGNOFF OPEN on the model and logic rows, which stand
in `signoff/pending`. The threshold row runs its 20 fixed-seed samples at
tt; without mismatch the thresholds stay within 1.9 mV of ideal at every
crossing of the ranges (`runs/crossings.csv`). On the schematic the
start-up bench gives no count at tt, ss_hot and ff_hot, because the output
common mode settles at 0.51 to 0.53 V, outside its 50 mV window about vcm
(section 1.29 of the design notes). On the extracted core it settles at 0.58
to 0.64 V. The schematic search picks code 0 everywhere, because without the
wiring of the drawn core the optimum lies above the range. The noise row is
a stretch row and is not met. It is an estimate, the sampling kT/C (158
to 161 uVrms) added to the amplify-phase `.noise` (237 to 249 uVrms on the
extracted core), which would have to fall by half to meet it.

The recorded runs below were made outside CI with the make targets of
section 5.

| Record | Result |
|---|---|
| `runs/crossings.csv` (loop, thresholds and stage at ff 105 C 1.08 V, ff 105 C 1.32 V with wcs passives, ss -40 C 1.08 V with bcs passives) | phase margin 61.6 to 68.9 deg, DC gain 76.2 to 84.3 dB, threshold error at most 1.9 mV over input CM 0.57 to 0.63 V, reconstruction error at most 0.118 LSB, power 1.15 to 1.79 mW |
| `runs/mismatch_residue.csv` (residue bench, two fixed-seed samples at tt) | code 2 both, settling 18.2 and 18.5 ns, residue at the start of amplify 30.4 and 30.8 mV, gain error 0.081% and 0.128% |

## 3. Trim code against settling

`make trim-sweep` runs the sixteen settling steps of the residue bench at
each of the eight codes at tt, ss_cold, ss_hot and ff_hot on the extracted
core, with a 150 ns amplify phase, and writes `runs/trim_sweep_CORNER.csv`.
The recorded sweeps ran in two sittings. The first stopped at its time-out
after codes 0 to 3 (0 to 4 at ff_hot), and the second ran the other codes
with `SWEEP_RESUME=1` on the same netlists.
The table gives the worst step at each code in ns, with its name (the full
scale step fs_up, or the entry into region D from the far side, lo or hi
of the region's centre). r_f falls with the code, from 9.25 kohm at code 0
to 4.58 kohm at code 7 at tt, in steps of about 10%.

| Code | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| 0 | 21.6 (d+3lo) | 35.9 (d-3hi) | 26.2 (d+3lo) | 23.0 (d+3lo) |
| 1 | 21.8 (d+3lo) | 34.4 (d-3hi) | 26.5 (d+3lo) | 23.4 (d+3lo) |
| 2 | 18.4 (d-3hi) | 33.0 (d-3hi) | 23.4 (d+3lo) | 24.2 (d+3lo) |
| 3 | 19.2 (d-3hi) | 31.6 (d-3hi) | 22.8 (fs_up) | 24.4 (d+3lo) |
| 4 | 23.4 (d-3hi) | 30.7 (d-3hi) | 27.7 (d-3hi) | 19.9 (d-3lo) |
| 5 | 23.5 (d-3hi) | 30.2 (d-3hi) | 28.1 (d-3hi) | 19.8 (d-3lo) |
| 6 | 25.0 (d-3hi) | 30.6 (d-3hi) | 30.2 (d-3hi) | 20.7 (d-3lo) |
| 7 | 25.0 (d-3hi) | 30.3 (d-3hi) | 30.4 (d-3hi) | 20.6 (d-3lo) |

![Settling against trim code at the four corners](doc/trim_sweep.png)

Every corner has its least worst-step settling at an inner code: code 2 at
tt (18.4 ns), 5 at ss_cold (30.2 ns), 3 at ss_hot (22.8 ns) and 5 at ff_hot
(19.8 ns). At ss_cold the curve is flat within 0.5 ns from code 4 to 7,
because the common-mode step at the start of amplify sets a tail that the
trim shortens only a little (section 1.28 of the design notes). The
settling of a single step jumps between neighbouring codes where a ringing
peak crosses the 0.1% band, so the picture is of the worst of sixteen steps
and not of one smooth curve.

The residue bench picks the production code by a search at each process
at 1.2 V and 27 C and holds it over supply and temperature: code 2 at the
tt and ss processes and code 3 at the ff process (stars in the plot, from
the tracking record; `signoff run` picks the same codes). At tt and ss_hot the picked code lies at or next to the
least settling. At ss_cold and ff_hot the optimum moves to code 5, and the
picked code settles 2.8 ns and 4.6 ns slower than the best code there, with
33.0 ns and 24.4 ns in the sweep. `make tracking` records the ratio k = r_f /
r_f,opt at each corner, with r_f of the feedback switch from a DC run of
`trim_switch` at that corner and r_f,opt from a parabola through the sweep's
best code and its neighbours (`runs/k_tracking.csv`). The table gives k for
the tt code frozen (code 2) and for each corner's own pick.

| Corner | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| r_f,opt (kohm) | 6.95 | 7.78 | 8.37 | 4.79 |
| k, tt code frozen | 1.03 | 1.34 | 1.07 | 1.29 |
| k, own code | 1.03 | 1.34 | 1.07 | 1.16 |

## 4. MDAC layout

The MDAC core (OTA with its CMFB, capacitor array, DAC and zero-state
switches, trim switch) is drawn by `layout/mdac.py`, one KLayout script on
the kit's nmos, pmos, rppd and cmim cells. The eight active capacitor units,
four a side, stand in two columns of four with P and N alternating, so that
each side's four share one centroid, inside a ring of dummies,
the OTA input pair and first-stage loads are interdigitated with end dummies,
and the P and N switch groups and output stages are mirror images about the
centre column. Every net is wired by the script on fixed Metal3 and Metal4
tracks. `make layout` writes `build/gds/mdac.gds` (GDS is never committed).

![MDAC layout](doc/mdac_layout.png)

The block measures 275.5 x 389.9 um and holds 212 devices. `signoff run
signoff/mdac.toml` finds no error with the kit's DRC deck (its density and
antenna rules are not run on this cell), an LVS match against
`cells/mdac.spice`, and extracts the capacitance of the wiring (no wire
resistance). On that extracted netlist the loop phase margin, worst of the
eight trim codes, is given below, and the run ends SIGNOFF PASS.

| Corner | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Phase margin, extracted (deg), at least 60 | 67.81 | 66.14 | 68.24 | 66.13 |

The planted layout fault `tests/faults/hairpin_via.patch` leaves out the
Via1 under the upper end of every folded rppd, and LVS catches it. The
planted circuit fault `tests/faults/nulling_resistor_on_output.patch` ties
the nulling resistors to the OTA outputs; it is drawn into the layout by
`make layout` and the loop bench finds the phase margin below its limit.

## 5. Sign-off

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
| `make trim-sweep` | settling against trim code at tt, ss_cold, ss_hot and ff_hot, into `runs/trim_sweep_*.csv` (about 80 minutes on 8 cores) |
| `make tracking` | the tt code frozen against each corner's own code, with r_f and the sweep's r_f optimum, into `runs/k_tracking.csv` |
| `make crossings` | the loop, thresholds and stage benches at the crossings of the ranges, into `runs/crossings.csv` |
| `make mismatch-residue` | the residue bench on two fixed-seed mismatch samples at tt, into `runs/mismatch_residue.csv` |
| `make schematic-results` | the MDAC benches on the schematic at the four corners, into `runs/schematic.csv` |
| `make plots` | `doc/trim_sweep.png` from the sweeps and the tracking record |

CI (`.ci/run`) installs pytest from PyPI and calls `make test`. ngspice,
KLayout, Magic, Netgen, the IHP kit and `signoff` come with the machine, and
CI stops if one is missing. On a clean clone with an empty HOME it took 46 min 13 s of wall time on 8 cores (commit 32b077f) and ended SIGNOFF OPEN for `signoff/budset.toml` and SIGNOFF PASS for `signoff/mdac.toml`. The residue bench takes most of it: on
the extracted core each corner runs a search of four or five codes and then
sixteen steps with a 400 ns amplify phase. The specification aims at 30
minutes, and this aim is not met.

## 6. Files

The repository is laid out as below.

| Folder | Contents |
|---|---|
| `cells/` | one block a file: `ota`, `trim_switch`, `mdac`, `comparator`, `ladder`, `subadc`, `clkgen`, `declogic`, `budset` |
| `layout/` | the MDAC layout script, its netlist reader, the picture and wiring report scripts |
| `benches/` | ngspice decks, the command benches with their measurement code, and the configurations of the recorded runs |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `tests/` | pytest tests of the measurements and scripts; `tests/cases/` holds their inputs and `tests/faults/` the planted faults |
| `doc/` | the design review table, the design notes, the plot script and the committed pictures |
| `runs/` | recorded sweeps and runs, each CSV naming its generator in its first line |
