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

The table below gives the worst figure over the corners that each row is
judged at. Every figure comes from the schematic with estimated wire loads,
from `signoff run signoff/budset.toml` (corners tt, ss_cold, ss_hot and
ff_hot); no layout exists yet. Rows marked open are listed with their reason
in `signoff/pending`.

RESULTS_TABLE

## 3. Trim code against settling

`make trim-sweep` runs the residue bench at tt for each of the eight codes and
writes `runs/trim_sweep_tt.csv`, failures included. The worst settling time
over all 16 steps is given below for each code.

TRIM_TABLE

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
`signoff` come with the machine.

## 5. Files

| Folder | Contents |
|---|---|
| `cells/` | one block a file: `ota`, `trim_switch`, `mdac`, `comparator`, `ladder`, `subadc`, `clkgen`, `declogic`, `budset` |
| `benches/` | ngspice decks and the command benches with their measurement code |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests of the measurements; `tests/cases/` holds their inputs |
| `doc/` | the design review table and the design notes |
| `runs/` | recorded sweeps |
