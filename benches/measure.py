# ------------------------------------------------------------------------------
# measure.py : figures computed from ngspice waveforms and AC data
# ------------------------------------------------------------------------------
import cmath
import math


class MeasureError(ValueError):
    pass


# ---------------------------------------------------------------- input checks

def _check_series(x, y, what):
    if len(x) != len(y):
        raise MeasureError(f"{what}: {len(x)} abscissae against {len(y)} values")
    if len(x) < 2:
        raise MeasureError(f"{what}: fewer than two points")
    for value in list(x) + [abs(v) for v in y]:
        if not math.isfinite(value):
            raise MeasureError(f"{what}: a value is not finite")
    for left, right in zip(x, x[1:]):
        if right <= left:
            raise MeasureError(f"{what}: abscissae do not increase")


def read_columns(path, columns):
    """Rows of an ngspice wrdata file; every line must hold the same count."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: unreadable line") from None
            if len(values) != columns:
                raise MeasureError(f"{path}:{number}: {len(values)} fields, expected {columns}")
            rows.append(values)
    if not rows:
        raise MeasureError(f"{path}: no data")
    return rows


def sample(t, v, at):
    """Linear interpolation of v at time at."""
    _check_series(t, v, "sample")
    if not t[0] <= at <= t[-1]:
        raise MeasureError(f"sample: {at} lies outside {t[0]} .. {t[-1]}")
    for index in range(1, len(t)):
        if t[index] >= at:
            t0, t1 = t[index - 1], t[index]
            v0, v1 = v[index - 1], v[index]
            return v0 + (v1 - v0) * (at - t0) / (t1 - t0)
    return v[-1]


# ---------------------------------------------------------------- settling

def settling_time(t, v, start, band_relative):
    """Time from start after which v stays within band_relative of its final value.

    The final value is the last sample. The band is relative, so a final value
    of zero has no band and is refused.
    """
    _check_series(t, v, "settling")
    if not t[0] <= start < t[-1]:
        raise MeasureError("settling: start lies outside the waveform")
    if band_relative <= 0:
        raise MeasureError("settling: band must be positive")
    final = v[-1]
    band = band_relative * abs(final)
    if band == 0:
        raise MeasureError("settling: final value is zero, no relative band")

    last_outside = None
    for index in range(len(t) - 1, -1, -1):
        if t[index] < start:
            break
        if abs(v[index] - final) > band:
            last_outside = index
            break
    if last_outside is None:
        return 0.0
    if last_outside == len(t) - 1:
        raise MeasureError("settling: never inside the band")

    # crossing into the band between last_outside and the next sample
    t0, t1 = t[last_outside], t[last_outside + 1]
    e0 = abs(v[last_outside] - final)
    e1 = abs(v[last_outside + 1] - final)
    crossing = t0 + (t1 - t0) * (e0 - band) / (e0 - e1) if e0 != e1 else t1
    return crossing - start


def worst(values, key=max):
    """Worst of named figures: (name, value) with the largest (or smallest) value."""
    items = list(values.items()) if isinstance(values, dict) else list(values)
    if not items:
        raise MeasureError("worst: nothing to compare")
    for name, value in items:
        if not math.isfinite(value):
            raise MeasureError(f"worst: {name} is not finite")
    return key(items, key=lambda item: item[1])


# ---------------------------------------------------------------- gain

def gain_error_pct(vin_low, residue_low, vin_high, residue_high, ideal=4.0):
    """|slope / ideal - 1| x 100 between two input points."""
    if vin_high == vin_low:
        raise MeasureError("gain: equal inputs")
    for value in (vin_low, residue_low, vin_high, residue_high):
        if not math.isfinite(value):
            raise MeasureError("gain: a value is not finite")
    slope = (residue_high - residue_low) / (vin_high - vin_low)
    return abs(slope / ideal - 1.0) * 100.0


# ---------------------------------------------------------------- loop gain

def middlebrook(tv, ti):
    """Loop gain from voltage and current injection ratios: 1/(1+T) = 1/(1+Tv) + 1/(1+Ti)."""
    return (tv * ti - 1.0) / (tv + ti + 2.0)


def phase_margin(freq, loop):
    """Phase margin in degrees at the first unity crossing of |T|, and that frequency.

    loop holds complex T(f) of a negative-feedback loop, above one at the lowest
    frequency with a phase between -135 and +45 degrees there: a loop of the
    wrong sign lies outside that window. Phase is unwrapped from there.
    """
    _check_series(freq, loop, "phase margin")
    if abs(loop[0]) <= 1.0:
        raise MeasureError("phase margin: loop gain is below one at the lowest frequency")
    if not -135.0 <= math.degrees(cmath.phase(loop[0])) <= 45.0:
        raise MeasureError("phase margin: loop phase at the lowest frequency shows the wrong sign")

    phases = [math.degrees(cmath.phase(loop[0]))]
    for value in loop[1:]:
        raw = math.degrees(cmath.phase(value))
        step = raw - phases[-1]
        step -= 360.0 * round(step / 360.0)
        phases.append(phases[-1] + step)

    for index in range(1, len(freq)):
        m0, m1 = abs(loop[index - 1]), abs(loop[index])
        if m0 > 1.0 >= m1:
            fraction = (math.log(m0)) / (math.log(m0) - math.log(m1))
            logf = math.log(freq[index - 1]) + fraction * (math.log(freq[index]) - math.log(freq[index - 1]))
            phase = phases[index - 1] + fraction * (phases[index] - phases[index - 1])
            return 180.0 + phase, math.exp(logf)
    raise MeasureError("phase margin: no unity crossing in the frequency range")


def gain_db(value):
    if value == 0 or not math.isfinite(abs(value)):
        raise MeasureError("gain: zero or not finite")
    return 20.0 * math.log10(abs(value))
