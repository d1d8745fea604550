# ------------------------------------------------------------------------------
# mdacbench.py : MDAC fixture, phases and stimulus for the command benches
# ------------------------------------------------------------------------------
from pathlib import Path

VR = 0.5
THRESHOLDS = (-0.3125, -0.1875, -0.0625, 0.0625, 0.1875, 0.3125)

EDGE = 0.2e-9          # clock and select edges
DECISION = 2e-9        # selects follow ph2 rise after the sub-ADC decides
SAMPLE = 48e-9         # ph1 high
AMPLIFY = 48e-9        # normal ph2 high
EARLY = 0.5e-9         # ph1e and ph2e lead
GAP12 = 1.5e-9         # ph1 fall to ph2 rise
GAP21 = 2.5e-9         # ph2 fall to next ph1 rise
FAST = 8e-9            # sampling and amplify of a settling cycle


def warmup(fast=4, normal=2):
    """Cycles at zero input that bring the bias and the SC CMFB to their steady levels.

    The short ones move them most of the way from the power-up state. At the
    slow corners the outputs can start at a rail, and the normal ones finish
    the job.
    """
    return [(0.0, FAST, 0, FAST)] * fast + [(0.0, AMPLIFY, 0)] * normal


def decision(vin):
    """Sub-ADC decision D for a differential input, ideal thresholds."""
    return sum(1 for threshold in THRESHOLDS if vin > threshold) - 3


def selects(code):
    """(selp, seln, selz) for caps 0..2 for decision D, as the thermometer decode gives."""
    selp = [code >= index + 1 for index in range(3)]
    seln = [index >= 3 + code for index in range(3)]
    selz = [not (p or n) for p, n in zip(selp, seln)]
    return selp, seln, selz


class Schedule:
    """Cycle timing: each cycle samples one input and amplifies it for a given time.

    A cycle is (input, amplify time, forced D or None[, sampling time]).
    """

    def __init__(self, cycles):
        self.cycles = []
        start = 0.0
        for cycle in cycles:
            vin, amplify, forced = cycle[:3]
            sample = cycle[3] if len(cycle) > 3 else SAMPLE
            ph1_rise = start + GAP21
            ph1_fall = ph1_rise + sample
            ph2_rise = ph1_fall + GAP12
            ph2_fall = ph2_rise + amplify
            code = decision(vin) if forced is None else forced
            self.cycles.append(dict(vin=vin, code=code, residue=4 * vin - code * VR, ph1_rise=ph1_rise,
                                    ph1_fall=ph1_fall, ph2_rise=ph2_rise, ph2_fall=ph2_fall))
            start = ph2_fall
        self.stop = start + GAP21

    # ---------------------------------------------------------------- waveforms

    @staticmethod
    def _pwl(points, vdd):
        text = " ".join(f"{t:.4e} {'{' + vdd + '}' if level else 0}" for t, level in points)
        return f"pwl({text})"

    def _pulses(self, windows):
        points = [(0.0, False)]
        for rise, fall in windows:
            points += [(rise, False), (rise + EDGE, True), (fall, True), (fall + EDGE, False)]
        return points

    def phase(self, name):
        windows = []
        for cycle in self.cycles:
            if name == "ph1":
                windows.append((cycle["ph1_rise"], cycle["ph1_fall"]))
            elif name == "ph1e":
                windows.append((cycle["ph1_rise"], cycle["ph1_fall"] - EARLY))
            elif name == "ph2":
                windows.append((cycle["ph2_rise"], cycle["ph2_fall"]))
            elif name == "ph2e":
                windows.append((cycle["ph2_rise"], cycle["ph2_fall"] - EARLY))
            else:
                raise ValueError(name)
        return windows

    def select(self, kind, index):
        windows = []
        for cycle in self.cycles:
            chosen = dict(zip("pnz", selects(cycle["code"])))[kind][index]
            if chosen:
                windows.append((cycle["ph2_rise"] + DECISION, cycle["ph2_fall"]))
        return windows

    def next_stage(self, sign):
        """The next stage's amplify windows (our ph1) after a residue of the given sign.

        Its plates sit on the references by the sign of the residue it took in
        the cycle before; the first cycle follows a positive one.
        """
        windows = []
        previous = 1.0
        for cycle in self.cycles:
            if (previous >= 0) == (sign > 0):
                windows.append((cycle["ph1_rise"], cycle["ph1_fall"]))
            previous = cycle["residue"]
        return windows

    def input_points(self):
        """The input moves as the previous amplify phase ends.

        A 1 ns input edge inside an amplify phase couples a millivolt into the
        extracted core's outputs, which a real input, moving at most 16 mV/ns,
        never does.
        """
        points = [(0.0, self.cycles[0]["vin"])]
        for previous, cycle in zip(self.cycles, self.cycles[1:]):
            if cycle["vin"] == previous["vin"]:
                continue
            moment = previous["ph2_fall"]
            points += [(moment, points[-1][1]), (moment + 1e-9, cycle["vin"])]
        return points

    # ---------------------------------------------------------------- deck text

    def _pair(self, name, windows):
        """A signal high in windows and its complement, each through 50 ohm."""
        points = self._pulses(windows)
        inverse = [(t, not level) for t, level in points]
        return [f"V{name} {name}_s 0 {self._pwl(points, 'vdd')}", f"R{name} {name}_s {name} 50",
                f"V{name}b {name}b_s 0 {self._pwl(inverse, 'vdd')}", f"R{name}b {name}b_s {name}b 50"]

    def sources(self):
        lines = ["* phases"]
        for name in ("ph1", "ph1e", "ph2", "ph2e"):
            lines += self._pair(name, self.phase(name))
        lines.append("* selects")
        for kind in "pnz":
            for index in range(3):
                windows = self.select(kind, index)
                points = self._pulses(windows) if windows else [(0.0, False)]
                lines.append(f"Vsel{kind}{index} sel{kind}{index}_s 0 {self._pwl(points, 'vdd')}")
                lines.append(f"Rsel{kind}{index} sel{kind}{index}_s sel{kind}{index} 50")
        lines.append("* next stage's decision")
        for name, sign in (("nxpos", 1), ("nxneg", -1)):
            lines += self._pair(name, self.next_stage(sign))
        lines.append("* input, differential about vcm")
        points = " ".join(f"{t:.4e} {v / 2:.6f}" for t, v in self.input_points())
        lines.append(f"Vinp inp_s vcm_in pwl({points})")
        points_n = " ".join(f"{t:.4e} {-v / 2:.6f}" for t, v in self.input_points())
        lines.append(f"Vinn inn_s vcm_in pwl({points_n})")
        lines.append("Rinp inp_s inp 50")
        lines.append("Rinn inn_s inn 50")
        return "\n".join(lines)


NEXT_STAGE = Path(__file__).resolve().parent / "next_stage.spice"
REFERENCES = Path(__file__).resolve().parent / "references.spice"

FIXTURE = """{next_stage}
{references}

* supplies and references through their pin drive
Vdd    vdd     0  {{vdd}}
Vrefp  refp_s  0  0.85
Vrefn  refn_s  0  0.35
Vvcm   vcm_s   0  0.6
Vvcmi  vcmi_s  0  0.35
XREF   refp_s refn_s vcm_s vcmi_s refp refn vcm vcmi 0 references
Vcmin  vcm_in  0  0.6
Ibias  vdd     ibias  20u
Vtrim2 trim2 0 {trim2}
Vtrim1 trim1 0 {trim1}
Vtrim0 trim0 0 {trim0}

* device under test
XDUT vdd 0 inp inn outp outn refp refn vcm vcmi ibias ph1 ph1b ph1e ph1eb ph2 ph2b
+ selp2 selp1 selp0 seln2 seln1 seln0 selz2 selz1 selz0 trim2 trim1 trim0 mdac

* next stage, its plates on the references in its own amplify phase
XLOAD outp outn ph2 ph2b ph2e nxpos nxposb nxneg nxnegb refp refn vcmi vdd 0 next_stage
"""


def fixture(code, next_stage=None):
    """Sources, MDAC and load for trim code; next_stage replaces the load's own text."""
    bits = {f"trim{bit}": ("{vdd}" if code >> bit & 1 else "0") for bit in range(3)}
    return FIXTURE.format(next_stage=next_stage or NEXT_STAGE.read_text(),
                          references=REFERENCES.read_text(), **bits)
