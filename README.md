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
hand-written SPICE on the kit's devices.

## 1. Block diagram

    clk --> clkgen --- ph1, ph1e, ph2, ph2e and complements -----------+
               |                                                       |
               +-- latch --+                                           v
                           v                                  +------------------+
    inp, inn --+--> subadc -------> declogic -- sel[8:0] ---> |       mdac       | --> outp, outn
               |  (ladder and six     |   (ph2 gated)         | 4 x 125 fF/side  |     next stage
               |   comparators)       |                       | DAC branches     |     (0.25 pF/side,
               |                      +-- therm[5:0] -->      | trim_switch      |      sampled on ph2e)
               |                                              | ota, SC CMFB     |
               +--------------------------------------------> +------------------+
                                                                        ^ trim[2:0]

The bench supplies clk (10 MHz), refp (0.85 V), refn (0.35 V), vcm (0.6 V),
vcmi (0.35 V), 20 uA into ibias, and the static trim code.

## 2. Results

The table below gives the worst figure of each row over the corners it is
judged at. Every figure comes from the schematic with estimated wire loads,
made by `signoff run signoff/budset.toml` at tt (1.2 V, 27 C), ss_cold
(1.08 V, -40 C), ss_hot (1.08 V, 105 C) and ff_hot (1.32 V, 105 C). No layout
exists yet. A row marked open stands in `signoff/pending` with its reason.

| Row | Limit | Worst (corner) | Other corners | Status |
|---|---|---|---|---|
| Residue settling to 0.1%, production code | at most 40 ns | 32.0 ns (ss_hot) | 26.6 to 31.7 ns | met |
| Gain-of-4 error, held on the next stage | at most 0.15% | 0.209% (ss_hot) | 0.046 to 0.152% | open |
| Differential loop phase margin, worst of 8 codes | at least 60 deg | 64.5 deg (ff_hot) | 67.8 to 68.6 deg | met |
| CMFB loop phase margin, sampling and amplify | at least 45 deg | 57.0 deg (tt) | 60.2 to 61.7 deg | met |
| Threshold error, 20 mismatch samples | at most 60 mV | 24.2 mV (tt, sample 6) | 6.1 mV least | met |
| Reconstruction error, typical | at most 1 LSB | 0.124 LSB (tt) | | met |
| Reconstruction error, every corner | at most 1 LSB | 0.124 LSB (tt) | 0.087 to 0.103 LSB | met |
| Power, whole stage at 10 MS/s | at most 2.5 mW | 0.85 mW (tt) | | met |
| Start-up from a supply ramp | at most 5 cycles | 4 (ff_hot) | 1 to 3 | met |
| Input-referred noise at 105 C (stretch, estimate) | at most 200 uVrms | 288 uVrms (ff_hot) | 272 to 274 uVrms | open |
| Model against transistors | at most 10% | not built | | open |
| Logic bench, reset test, flow slack and routing | zero failures, zero unknowns, no negative slack, no violation | not built | | open |

The production trim code found by the search at each process corner (1.2 V,
27 C) is 3 at every corner. The loop bench reads an OTA DC gain of 80.0 dB at
tt, 80.7 dB at ss_cold, 71.6 dB at ss_hot and 74.3 dB at ff_hot, against the
78 dB that the gain-error budget assumes. The noise estimate is 158 uVrms of
sampling kT/C, with 95 fF of summing-node parasitic, and 240 uVrms from the
amplify-phase `.noise` at ff_hot, against a budget of 110 uVrms. Power ranges
from 0.65 mW (ss_cold) to 1.00 mW (ff_hot).

## 3. Trim code against settling

`make trim-sweep` runs the residue bench at tt for each of the eight codes and
writes `runs/trim_sweep_tt.csv`, failures included. The worst settling time
over all 16 steps is given below for each code.

| Code | r_f at 0.6 V, tt | Worst step | Worst settling | Full-scale step |
|---|---|---|---|---|
| 0 | 7.45 kohm | d+0lo | 28.83 ns | 12.99 ns |
| 1 | 6.15 kohm | d+0lo | 28.58 ns | 13.95 ns |
| 2 | 5.23 kohm | d+0lo | 28.48 ns | 15.71 ns |
| 3 | 4.55 kohm | d+0lo | 28.45 ns | 16.56 ns |
| 4 | 4.03 kohm | d+0lo | 28.50 ns | 17.54 ns |
| 5 | 3.61 kohm | d+0lo | 28.54 ns | 17.87 ns |
| 6 | 3.28 kohm | d+0lo | 28.60 ns | 18.26 ns |
| 7 | 3.00 kohm | d+0lo | 28.66 ns | 18.41 ns |

![Settling against trim code](doc/trim_sweep_tt.png)

The full-scale step shows the cancellation. It settles in 13.0 ns at code 0,
where r_f is highest, and in 18.4 ns at code 7, 41% slower, as a feedback
switch below its optimum leaves the slow pole of the doublet uncancelled
(Miyahara and Matsuzawa, Sect. 4). The worst step is flat at 28.4 to 28.8 ns
over every code. It is the step into the D = 0 region, where all three DAC
capacitors are in the zero state and their joined bottom plates float in
common mode. Its slow tail is most likely that common-mode path rather than
r_s C_s; no run has isolated it yet. The DAC branch
time constant r_s C_s is 0.5 ns (4 kohm on 125 fF), small against the 3.5 ns
closed-loop time constant at a 46 MHz crossover, so the doublet moves only
the fast steps. The search picks code 3 at every corner on the worst step.
The r_f column is from an ngspice DC run of `trim_switch` alone at tt, with
1 mV across it at 0.6 V, made outside CI and not kept. The plot is made by
`make plots` (`doc/plot_trim.py`) from the CSV.

## 4. Sign-off

The project needs the `signoff` command of this machine, which runs the
benches at every corner and holds each figure to the specification. Only a
last line of SIGNOFF PASS means signed off. While rows stand in
`signoff/pending` the run ends SIGNOFF OPEN.

| Command | What it does |
|---|---|
| `make` | the whole-stage bench at tt (`signoff sim signoff/budset.toml stage --corner tt`) |
| `make test` | the project's own tests, the pending list, and `signoff run` on every configuration in `signoff/` (what CI runs) |
| `make trim-sweep` | settling against trim code at tt, recorded in `runs/` |

CI (`.ci/run`) installs pytest and calls `make test`. ngspice, the IHP kit and
`signoff` come with the machine. On a clean clone with an empty HOME it took
9 min 2 s of wall time on 8 cores (70 CPU-minutes) and ended SIGNOFF OPEN.
The trim search uses short runs, so most of that time is the residue,
stage, startup and threshold benches; on a 2-core machine it is expected to
take about four times as long.

## 5. Files

| Folder | Contents |
|---|---|
| `cells/` | one block a file: `ota`, `trim_switch`, `mdac`, `comparator`, `ladder`, `subadc`, `clkgen`, `declogic`, `budset` |
| `benches/` | ngspice decks and the command benches with their measurement code |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests of the measurements; `tests/cases/` holds their inputs |
| `doc/` | the design review table and the design notes |
| `runs/` | recorded sweeps |
