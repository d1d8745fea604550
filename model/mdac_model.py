# ------------------------------------------------------------------------------
# mdac_model.py : amplify-phase settling model of the MDAC
# ------------------------------------------------------------------------------
import math
from dataclasses import dataclass, field, replace

import numpy as np
from scipy.integrate import solve_ivp
from scipy.linalg import eig, solve

BOLTZMANN = 1.380649e-23
BAND = 1e-3              # 0.1% of the final value
STRETCH = 150e-9         # amplify phase the transistor sweeps are read on
GROUND = -1


# ---------------------------------------------------------------- amplifiers

@dataclass
class TwoStageOTA:
    """Half circuit of the Miller OTA: input pair into the cascode node d, cascode into o1,
    Rz and Cc from o1 to the output, stage 2 into the output."""
    gm1: float           # input pair
    g1: float            # stage 1 output conductance
    c1: float            # o1 to ground
    i1: float            # largest stage 1 output current, one side
    cc: float            # Miller capacitor
    rz: float            # nulling resistor
    c_bridge: float      # o1 to output besides Cc
    gm2: float
    g2: float            # output conductance
    c_out: float         # output node, OTA side
    i2: float            # stage 2 source current, the pull-up limit
    gm_cascode: float = 0.0   # common-gate device between d and o1; none when zero
    c_cascode: float = 0.0    # d to ground
    c_z: float = 0.0          # between Rz and Cc, to ground

    @property
    def nodes(self):
        return ("d", "o1", "z") if self.gm_cascode else ("o1", "z")

    def stamp(self, net):
        net.conductance("o1", GROUND, self.g1)
        net.capacitor("o1", GROUND, self.c1)
        net.conductance("o1", "z", 1.0 / self.rz)
        net.capacitor("z", "out", self.cc)
        net.capacitor("z", GROUND, self.c_z)
        net.capacitor("o1", "out", self.c_bridge)
        net.conductance("out", GROUND, self.g2)
        net.capacitor("out", GROUND, self.c_out)
        if self.gm_cascode:
            net.transconductor("x", "d", self.gm1, self.i1)
            net.conductance("d", GROUND, self.gm_cascode)
            net.capacitor("d", GROUND, self.c_cascode)
            net.transconductor("d", "o1", self.gm_cascode, math.inf)
        else:
            net.transconductor("x", "o1", self.gm1, self.i1)
        net.transconductor("o1", "out", -self.gm2, self.i2)

    def unity_gain_hz(self):
        return self.gm1 / (2 * math.pi * self.cc)


@dataclass
class SingleStageOTA:
    """One transconductance into the output, the amplifier of the original analysis."""
    gm: float
    g_out: float
    c_out: float
    i_max: float = math.inf

    nodes = ()

    def stamp(self, net):
        net.conductance("out", GROUND, self.g_out)
        net.capacitor("out", GROUND, self.c_out)
        net.transconductor("x", "out", -self.gm, self.i_max)


# ---------------------------------------------------------------- MDAC

@dataclass
class MDAC:
    """Half circuit of the flip-around MDAC in the amplify phase.

    Each DAC unit c_unit has its own branch r_dac[i] to its source, closed
    t_decision after ph2 rises. The feedback unit c_f goes to the output
    through the trim branch r_f from ph2 rise. The next stage is r_load in
    series with c_load.
    """
    ota: object
    c_unit: float
    c_f: float
    r_dac: tuple         # per unit, as selected
    r_f: float
    c_x: float           # summing node to ground
    c_plate: float = 0.0
    c_fplate: float = 0.0
    r_load: float = 0.0
    c_load: float = 0.0
    t_decision: float = 0.0
    c_sense: float = 0.0  # CMFB sense cap, to ground in differential mode
    couplings: tuple = ()  # (row, column, dQ_row/dV_column) between model nodes
    notes: dict = field(default_factory=dict)

    @property
    def units(self):
        return len(self.r_dac)

    def with_trim(self, r_f):
        return replace(self, r_f=r_f)


class Network:
    """Node equations C dv/dt + G v = g(t) + i(v) of the half circuit."""

    def __init__(self, names):
        self.names = list(names)
        self.index = {name: k for k, name in enumerate(self.names)}
        size = len(self.names)
        self.C = np.zeros((size, size))
        self.G = np.zeros((size, size))
        self.sources = []          # (node, conductance, source index)
        self.transconductors = []  # (control, node, gm, limit)

    def _pair(self, matrix, a, b, value):
        i = self.index.get(a, GROUND)
        j = self.index.get(b, GROUND)
        if i != GROUND:
            matrix[i, i] += value
        if j != GROUND:
            matrix[j, j] += value
        if i != GROUND and j != GROUND:
            matrix[i, j] -= value
            matrix[j, i] -= value

    def capacitor(self, a, b, value):
        self._pair(self.C, a, b, value)

    def coupling(self, row, column, value):
        """Charge on row from the voltage on column; the row keeps its total to ground."""
        i, j = self.index[row], self.index[column]
        self.C[i, j] += value
        self.C[i, i] -= value

    def conductance(self, a, b, value):
        self._pair(self.G, a, b, value)

    def source_branch(self, node, conductance, source):
        self._pair(self.G, node, GROUND, conductance)
        self.sources.append((self.index[node], conductance, source))

    def transconductor(self, control, node, gm, limit):
        self.transconductors.append((self.index[control], self.index[node], gm, limit))


def network(mdac, dac_closed=True):
    names = [f"p{k}" for k in range(mdac.units)] + ["f", "x"] + list(mdac.ota.nodes) + ["out"]
    if mdac.c_load:
        names.append("load")
    net = Network(names)

    for k, r in enumerate(mdac.r_dac):
        net.capacitor(f"p{k}", "x", mdac.c_unit)
        net.capacitor(f"p{k}", GROUND, mdac.c_plate)
        if dac_closed:
            net.source_branch(f"p{k}", 1.0 / r, k)
    net.capacitor("f", "x", mdac.c_f)
    net.capacitor("f", GROUND, mdac.c_fplate)
    net.conductance("f", "out", 1.0 / mdac.r_f)
    net.capacitor("x", GROUND, mdac.c_x)
    net.capacitor("out", GROUND, mdac.c_sense)
    mdac.ota.stamp(net)
    for row, column, value in mdac.couplings:
        net.coupling(row, column, value)
    if mdac.c_load:
        if mdac.r_load > 0:
            net.conductance("out", "load", 1.0 / mdac.r_load)
        else:
            raise ValueError("a next-stage load needs its switch resistance")
        net.capacitor("load", GROUND, mdac.c_load)
    return net


# ---------------------------------------------------------------- transient

def _derivative(net, sources, linear):
    inverse_c = np.linalg.inv(net.C)
    drive = np.zeros(len(net.names))
    for node, conductance, source in net.sources:
        drive[node] += conductance * sources[source]
    base_matrix = -inverse_c @ net.G
    base_drive = inverse_c @ drive
    terms = [(c, n, gm, limit) for c, n, gm, limit in net.transconductors]

    def current(v):
        i = np.zeros_like(v)
        for control, node, gm, limit in terms:
            if linear or not math.isfinite(limit):
                i[node] += gm * v[control]
            else:
                i[node] += limit * math.tanh(gm * v[control] / limit)
        return i

    def jac_current(v):
        j = np.zeros((len(v), len(v)))
        for control, node, gm, limit in terms:
            if linear or not math.isfinite(limit):
                j[node, control] += gm
            else:
                j[node, control] += gm / math.cosh(gm * v[control] / limit) ** 2
        return j

    def rate(_, v):
        return base_matrix @ v + base_drive + inverse_c @ current(v)

    def jacobian(_, v):
        return base_matrix + inverse_c @ jac_current(v)

    return rate, jacobian


def _limited(net):
    return any(math.isfinite(limit) for *_, limit in net.transconductors)


def _system(net, sources):
    """G - gm and the source drive, so that C v' = -(G - gm) v + drive."""
    drive = np.zeros(len(net.names))
    for node, conductance, source in net.sources:
        drive[node] += conductance * sources[source]
    gm = np.zeros_like(net.G)
    for control, node, transconductance, _ in net.transconductors:
        gm[node, control] += transconductance
    return net.G - gm, drive


ZERO_RATE = 1.0          # rad/s, a mode this slow is a held charge
SLOW_RATE = 1e4          # rad/s, slower than this is DC leakage, not settling


def _modes(net, sources):
    """Eigen-decomposition of v' = M v + b, with M = -C^-1 (G - gm) and b = C^-1 drive."""
    system, drive = _system(net, sources)
    inverse_c = np.linalg.inv(net.C)
    values, vectors = eig(-inverse_c @ system)
    return values, vectors, solve(vectors, inverse_c @ drive)


def _linear_solution(net, sources, start, times):
    """Exact response of the linear network, mode by mode.

    Each mode goes as e^(lambda t) z0 + b (e^(lambda t) - 1) / lambda; a zero
    mode, such as the charge on the summing node, holds its start value.
    """
    values, vectors, drive = _modes(net, sources)
    start_modes = solve(vectors, start)
    held = np.abs(values) < ZERO_RATE
    rates = np.where(held, 1.0, values)
    growth = np.exp(np.outer(values, times))
    forced = np.where(held[:, None], np.outer(np.ones_like(values), times), (growth - 1) / rates[:, None])
    return (vectors @ (start_modes[:, None] * growth + drive[:, None] * forced)).real


def step_response(mdac, sources, plate_start, feedback_start, stop=STRETCH, points=30001, linear=False):
    """Output against time from ph2 rise.

    sources are the DAC targets of each unit, plate_start and feedback_start
    the bottom-plate voltages sampled in ph1; every other node starts at zero,
    because the OTA and the next stage are cleared in ph1. The DAC plates
    float until t_decision.
    """
    t = np.linspace(0.0, stop, points)
    open_net = network(mdac, dac_closed=False)
    closed_net = network(mdac, dac_closed=True)
    state = np.zeros(len(closed_net.names))
    for k in range(mdac.units):
        state[closed_net.index[f"p{k}"]] = plate_start
    state[closed_net.index["f"]] = feedback_start

    split = min(max(mdac.t_decision, 0.0), stop)
    segments = [(open_net, 0.0, split), (closed_net, split, stop)] if split > 0 else [(closed_net, 0.0, stop)]
    times, outputs = [], []
    for number, (net, begin, end) in enumerate(segments):
        if linear or not _limited(net):
            inside = t[(t >= begin) & (t <= end) if number == 0 else (t > begin) & (t <= end)]
            states = _linear_solution(net, sources, state, inside - begin)
            state = _linear_solution(net, sources, state, np.array([end - begin]))[:, -1]
            times.append(inside)
            outputs.append(states[closed_net.index["out"]])
            continue
        rate, jacobian = _derivative(net, sources, linear)
        inside = t[(t >= begin) & (t <= end) if number == 0 else (t > begin) & (t <= end)]
        solution = solve_ivp(rate, (begin, end), state, method="Radau", jac=jacobian,
                             t_eval=np.union1d(inside, [end]), rtol=1e-7, atol=1e-9,
                             max_step=(end - begin) / 50)
        if not solution.success:
            raise RuntimeError(f"model: integration failed, {solution.message}")
        state = solution.y[:, -1]
        kept = np.isin(solution.t, inside)
        times.append(solution.t[kept])
        outputs.append(solution.y[closed_net.index["out"], kept])
    return np.concatenate(times), np.concatenate(outputs)


def settling_time(t, v, band=BAND):
    """Time after which v stays within band of its last value."""
    final = v[-1]
    if final == 0:
        raise ValueError("settling: final value is zero, no relative band")
    outside = np.nonzero(np.abs(v - final) > band * abs(final))[0]
    if len(outside) == 0:
        return t[0]
    last = outside[-1]
    if last + 1 >= len(t):
        raise ValueError("settling: never settles inside the window")
    # crossing between the last sample outside and the first inside
    e0 = abs(v[last] - final) - band * abs(final)
    e1 = abs(v[last + 1] - final) - band * abs(final)
    return t[last] + (t[last + 1] - t[last]) * e0 / (e0 - e1)


# ---------------------------------------------------------------- stage steps

def decision(vin, vr):
    thresholds = [k * vr / 8 for k in (-5, -3, -1, 1, 3, 5)]
    return sum(1 for threshold in thresholds if vin > threshold) - 3


def dac_sources(code, vr, units=3):
    """Half-circuit DAC target of each unit for decision D: +VR/2, -VR/2 or zero."""
    targets = []
    for unit in range(units):
        if code >= unit + 1:
            targets.append(vr / 2)
        elif unit >= units + code:
            targets.append(-vr / 2)
        else:
            targets.append(0.0)
    return targets


def stage_step(mdac, vin, vr, stop=STRETCH, linear=False):
    """Residue (differential) against time for a differential input vin sampled in ph1."""
    code = decision(vin, vr)
    t, out = step_response(mdac, dac_sources(code, vr, mdac.units), vin / 2, vin / 2, stop, linear=linear)
    return t, 2 * out


def stage_settling(mdac, steps, vr, stop=STRETCH):
    """Settling time of every (name, vin) step."""
    found = {}
    for name, vin in steps:
        t, residue = stage_step(mdac, vin, vr, stop)
        found[name] = settling_time(t, residue)
    return found


def pick_code(settling_by_code):
    """The code with the least worst settling; the lower code on a tie."""
    worst = {code: max(figures.values()) for code, figures in settling_by_code.items()}
    return min(sorted(worst), key=lambda code: worst[code]), worst


# ---------------------------------------------------------------- small-signal views

def slow_residue(mdac, sources, plate_start, feedback_start):
    """Slowest real pole of the closed loop and its weight in the output step, the doublet's tail."""
    net = network(mdac, dac_closed=True)
    state = np.zeros(len(net.names))
    for k in range(mdac.units):
        state[net.index[f"p{k}"]] = plate_start
    state[net.index["f"]] = feedback_start
    values, vectors, drive = _modes(net, sources)
    start_modes = solve(vectors, state)
    out = net.index["out"]
    real = [k for k in range(len(values))
            if abs(values[k]) >= SLOW_RATE and abs(values[k].imag) < 1e-6 * abs(values[k])]
    slowest = max(real, key=lambda k: values[k].real)
    weight = vectors[out, slowest] * (start_modes[slowest] + drive[slowest] / values[slowest])
    return float(values[slowest].real), float(weight.real)


def loop_gain(mdac, frequencies):
    """Differential loop gain, broken at the input pair's gate with its capacitance left on x."""
    net = network(mdac, dac_closed=True)
    found = []
    for frequency in frequencies:
        admittance = net.G + 2j * math.pi * frequency * net.C
        injected = np.zeros(len(net.names), dtype=complex)
        for control, node, gm, _ in net.transconductors:
            if net.names[control] == "x":
                injected[node] += gm
            else:
                admittance[node, control] -= gm
        found.append(-np.linalg.solve(admittance, injected)[net.index["x"]])
    return np.array(found)


def phase_margin(mdac, low=1e5, high=1e10, points=2001):
    """(phase margin in degrees, unity-gain frequency in Hz) of the differential loop."""
    frequencies = np.logspace(math.log10(low), math.log10(high), points)
    gain = loop_gain(mdac, frequencies)
    magnitude = np.abs(gain)
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0 or below[0] == 0:
        raise ValueError("loop gain: no unity crossing in range")
    k = below[0]
    fraction = math.log(magnitude[k - 1]) / (math.log(magnitude[k - 1]) - math.log(magnitude[k]))
    crossing = frequencies[k - 1] * (frequencies[k] / frequencies[k - 1]) ** fraction
    phase = np.unwrap(np.angle(gain))
    at = phase[k - 1] + (phase[k] - phase[k - 1]) * fraction
    return 180 + math.degrees(at), crossing


def dc_gain(mdac):
    """OTA low-frequency gain, gm1 / g1 times gm2 / g2."""
    ota = mdac.ota
    return (ota.gm1 / ota.g1) * (ota.gm2 / ota.g2)


def gain_error_pct(mdac, dc_gain):
    """Static gain-of-(m+1) error from the loop gain and the capacitor ratio."""
    total = mdac.units * mdac.c_unit + mdac.c_f
    beta = mdac.c_f / (total + mdac.c_x)
    ideal = total / mdac.c_f
    actual = ideal / (1 + 1 / (beta * dc_gain))
    return 100 * (actual - ideal) / ideal


def ktc_noise(mdac, temperature_c):
    """Input-referred sampling kT/C, differential, with the summing-node parasitic."""
    sampled = mdac.units * mdac.c_unit + mdac.c_f
    kelvin = temperature_c + 273.15
    return math.sqrt(2 * BOLTZMANN * kelvin * (sampled + mdac.c_x)) / sampled
