# ------------------------------------------------------------------------------
# test_model.py : settling model against closed forms
# ------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import mdac_model  # noqa: E402

# ---------------------------------------------------------------- single-stage case
# Parameters of the original analysis (Miyahara and Matsuzawa, Table 1), with
# the input and output parasitics left out as its closed forms assume.
R_S = 100.0
GM = 11.4e-3
M = 3
C_O = 1e-12
C_L = 1e-12
BAND = 1e-3


def single_stage(r_f, c_x=1e-18):
    ota = mdac_model.SingleStageOTA(gm=GM, g_out=1e-9, c_out=C_L)
    # three units of C_o, each on 3 r_s, are C_s = m C_o on r_s
    return mdac_model.MDAC(ota=ota, c_unit=C_O, c_f=C_O, r_dac=(M * R_S,) * M, r_f=r_f, c_x=c_x)


def charge_transfer_settling(r_f):
    """The analysis' step: V_in into C_s through r_s, C_f empty, output -m V_in."""
    t, out = mdac_model.step_response(single_stage(r_f), [0.1] * M, 0.0, 0.0, stop=20e-9,
                                      points=40001, linear=True)
    assert out[-1] == pytest.approx(-M * 0.1, rel=1e-4)
    return mdac_model.settling_time(t, out, BAND)


def test_optimum_feedback_resistance_is_eq_12():
    optimum = M * R_S + (M + 1) / GM
    scan = np.linspace(0.8, 1.2, 81) * optimum
    settling = [charge_transfer_settling(r_f) for r_f in scan]
    best = scan[int(np.argmin(settling))]
    # The least settling lies a little above exact cancellation, where the
    # small tail left over is of the sign that stays inside the band.
    assert best == pytest.approx(optimum, rel=0.03)
    assert best >= optimum


def test_optimum_settling_is_eq_15():
    optimum = M * R_S + (M + 1) / GM
    expected = (M + 1) * C_L / GM * math.log(1 / BAND)
    assert charge_transfer_settling(optimum) == pytest.approx(expected, rel=0.01)


def test_doublet_tail_vanishes_at_the_optimum():
    optimum = M * R_S + (M + 1) / GM
    below = mdac_model.slow_residue(single_stage(0.9 * optimum), [0.1] * M, 0.0, 0.0)
    at = mdac_model.slow_residue(single_stage(optimum), [0.1] * M, 0.0, 0.0)
    assert abs(below[1]) > 0.1 * M * 0.1
    assert abs(at[1]) < 1e-6


def test_below_the_optimum_settling_follows_eq_14():
    r_f = 0.5 * (M * R_S + (M + 1) / GM)
    rate, weight = mdac_model.slow_residue(single_stage(r_f), [0.1] * M, 0.0, 0.0)
    # the slow term alone crosses the band at ln(|weight| / (e_o m V_in)) / |rate|
    expected = math.log(abs(weight) / (BAND * M * 0.1)) / -rate
    assert charge_transfer_settling(r_f) == pytest.approx(expected, rel=0.05)


# ---------------------------------------------------------------- two-stage OTA

def two_stage(r_f=6e3, cc=250e-15, i1=math.inf):
    ota = mdac_model.TwoStageOTA(gm1=0.5e-3, g1=0.7e-6, c1=0.9e-12, i1=i1, cc=cc, rz=5.7e3,
                                 c_bridge=1e-15, gm2=4e-3, g2=160e-6, c_out=0.2e-12, i2=math.inf)
    return mdac_model.MDAC(ota=ota, c_unit=125e-15, c_f=125e-15, r_dac=(4e3,) * 3, r_f=r_f,
                           c_x=90e-15, c_plate=35e-15, c_fplate=55e-15, r_load=0.9e3,
                           c_load=250e-15, t_decision=2e-9, c_sense=50e-15)


def test_residue_settles_to_four_times_input_less_decision():
    for vin, residue in ((0.5, 0.5), (-0.325, 0.2), (0.1, -0.1)):
        t, out = mdac_model.stage_step(two_stage(), vin, 0.5)
        assert out[-1] == pytest.approx(residue, rel=2e-3)


def test_halving_the_miller_capacitor_speeds_the_linear_loop():
    slow = mdac_model.stage_settling(two_stage(cc=500e-15), [("fs_up", 0.5)], 0.5)["fs_up"]
    fast = mdac_model.stage_settling(two_stage(cc=250e-15), [("fs_up", 0.5)], 0.5)["fs_up"]
    assert fast < 0.8 * slow


def test_stage_one_current_limit_slows_the_step():
    free = mdac_model.stage_settling(two_stage(), [("fs_up", 0.5)], 0.5)["fs_up"]
    limited = mdac_model.stage_settling(two_stage(i1=2e-6), [("fs_up", 0.5)], 0.5)["fs_up"]
    assert limited > 1.2 * free


def test_decisions_and_dac_targets():
    assert [mdac_model.decision(v, 0.5) for v in (-0.5, -0.2, -0.1, 0.0, 0.1, 0.2, 0.5)] == [-3, -2, -1, 0, 1, 2, 3]
    assert mdac_model.dac_sources(3, 0.5) == [0.25, 0.25, 0.25]
    assert mdac_model.dac_sources(-1, 0.5) == [0.0, 0.0, -0.25]
    assert mdac_model.dac_sources(1, 0.5) == [0.25, 0.0, 0.0]


def test_pick_takes_the_least_worst_in_either_order():
    first = {0: {"a": 20.0, "b": 25.0}, 1: {"a": 22.0, "b": 21.0}}
    second = {1: {"a": 22.0, "b": 21.0}, 0: {"a": 20.0, "b": 25.0}}
    assert mdac_model.pick_code(first)[0] == 1
    assert mdac_model.pick_code(second)[0] == 1


def test_settling_time_of_a_known_exponential_and_refusals():
    t = np.linspace(0, 100e-9, 100001)
    v = 0.2 * (1 - np.exp(-t / 2e-9))
    assert mdac_model.settling_time(t, v) == pytest.approx(2e-9 * math.log(1000), rel=0.01)
    with pytest.raises(ValueError):
        mdac_model.settling_time(t, np.zeros_like(t))


def test_gain_error_and_ktc():
    mdac = two_stage()
    assert mdac_model.gain_error_pct(mdac, 1e4) == pytest.approx(-100 / (1e4 * 125 / 590), rel=1e-3)
    assert mdac_model.ktc_noise(mdac, 105) * 1e6 == pytest.approx(math.sqrt(2 * 1.380649e-23 * 378.15 * 590e-15) / 500e-15 * 1e6, rel=1e-6)
