# ------------------------------------------------------------------------------
# test_acbench.py : loop breaks, holds and DC slope of the AC benches
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import acbench  # noqa: E402
import measure  # noqa: E402
import ngspice  # noqa: E402

FLAT = (ROOT / "tests/cases/mdac_flat.spice").read_text()


def schematic():
    return "\n".join((ROOT / "cells" / name).read_text()
                     for name in ("ota.spice", "trim_switch.spice", "mdac.spice"))


def mdac_body(lines):
    start, end = acbench.subckt_span(lines, "mdac")
    return lines[start + 1:end]


def device(lines, name):
    [tokens] = [line.split() for line in mdac_body(lines) if line.lower().split()[:1] == [name]]
    return tokens


# ---------------------------------------------------------------- flattening

def test_schematic_flattens_to_extracted_names():
    lines = acbench.flat_lines(schematic())
    body = mdac_body(lines)
    models = [acbench.nodes_and_model(line)[1] for line in body]
    assert "ota" not in models and "trim_switch" not in models
    assert device(lines, "xxota_xmip")[1:5] == ["xota_d1p", "sumn", "xota_tail", "vdd"]
    assert device(lines, "xxota_xmst")[2] == "xota_cmfb"
    assert device(lines, "xxtrp_xnb")[1:3] == ["botfp", "ph2"]
    assert "xota_cmfb" in acbench.mdac_nodes(lines)


def test_flat_netlist_is_left_as_it_is():
    lines = acbench.logical_lines(FLAT)
    assert acbench.flat_lines(FLAT) == lines


def test_flattening_refuses_what_it_cannot_expand():
    with_parameters = schematic().replace("ph2 ph2b ota", "ph2 ph2b ota m=2")
    with pytest.raises(ngspice.SimulationError):
        acbench.flat_lines(with_parameters)
    ports = ".subckt ota vdd vss inp inn outp outn vcm vcmi ibias ph1 ph1b ph2 ph2b"
    assert ports in schematic()
    with_default = schematic().replace(ports, ports + " wn=1u")
    with pytest.raises(ngspice.SimulationError):
        acbench.flat_lines(with_default)
    with_source = schematic().replace(".ends ota", "Vx xa 0 1\n.ends ota")
    with pytest.raises(ngspice.SimulationError):
        acbench.flat_lines(with_source)
    with pytest.raises(ngspice.SimulationError):
        acbench.flat_lines(FLAT.replace(".subckt mdac", ".subckt nokit"))


# ---------------------------------------------------------------- differential break

@pytest.mark.parametrize("text, gates", [
    (schematic(), {"xxota_xmip": "brkxn", "xxota_xmin": "brkxp"}),
    (FLAT, {"x0": "brkxn", "x1": "brkxp"}),
])
def test_summing_gates_broken_with_the_right_polarity(text, gates):
    lines = acbench.flat_lines(text)
    assert acbench.break_summing_gates(lines, "voltage") == {"sump": 1, "sumn": 1}
    for name, gate in gates.items():
        assert device(lines, name)[2] == gate
    body = mdac_body(lines)
    assert "Vinjp brkxp sump dc 0 ac 0.5" in body
    assert "Vinjn brkxn sumn dc 0 ac -0.5" in body
    reset = [line.split() for line in body if line.split()[2:4] == ["ph1e", "vcmi"]]
    assert sorted(tokens[1] for tokens in reset) == ["sumn", "sump"]


def test_current_injection_measures_both_sides():
    lines = acbench.flat_lines(FLAT)
    acbench.break_summing_gates(lines, "current")
    body = mdac_body(lines)
    for line in ("Vbxp brkmp brkxp 0", "Vbyp brkmp sump 0", "Iinjp 0 brkmp dc 0 ac 0.5",
                 "Vbyn brkmn sumn 0", "Iinjn 0 brkmn dc 0 ac -0.5"):
        assert line in body


def test_missing_summing_gate_fails():
    lines = acbench.flat_lines(FLAT.replace("X1 xota_d1n sump", "X1 xota_d1n xota_other"))
    with pytest.raises(ngspice.SimulationError):
        acbench.break_summing_gates(lines, "voltage")


# ---------------------------------------------------------------- common-mode break

@pytest.mark.parametrize("text, drivers", [
    (schematic(), {"xxota_xmn2p": 1, "xxota_xmp2n": 1}),
    (FLAT, {"x4": 1, "x5": 3, "x7": 3}),
])
def test_outputs_broken_at_stage_two_drains_only(text, drivers):
    lines = acbench.flat_lines(text)
    found = acbench.break_outputs(lines, "voltage")
    assert set(found.values()) == {1}
    for name, position in drivers.items():
        assert device(lines, name)[position].startswith("drvout")
    equaliser = [line for line in mdac_body(lines) if " ph1 " in line and "outp" in line and "outn" in line]
    assert equaliser and all("drv" not in line for line in equaliser)
    assert "Vinjoutp outp drvoutp dc 0 ac 1" in mdac_body(lines)


def test_missing_output_device_fails():
    lines = acbench.flat_lines(FLAT.replace("X7 vdd xota_vbp2 outn", "X7 vdd xota_vbp2 xota_other"))
    with pytest.raises(ngspice.SimulationError):
        acbench.break_outputs(lines, "voltage")


# ---------------------------------------------------------------- holds

@pytest.mark.parametrize("text", [schematic(), FLAT])
def test_control_and_summing_nodes_held_in_either_form(text):
    lines = acbench.netlist_with(text, "amplify", lambda l: None)
    body = mdac_body(lines)
    assert "Lhold_cmfb xota_cmfb hold_cmfb 1e+09" in body
    assert "Lhold_sump sump vcmi 1e+09" in body
    sampling = mdac_body(acbench.netlist_with(text, "sampling", lambda l: None))
    assert not any(line.startswith("Lhold_sum") for line in sampling)


def test_missing_control_node_fails():
    with pytest.raises(ngspice.SimulationError):
        acbench.netlist_with(FLAT.replace("xota_cmfb", "xota_vctl"), "amplify", lambda l: None)


# ---------------------------------------------------------------- static phases

def test_selects_of_every_decision():
    text = acbench.static_sources("amplify", -2)
    assert "Vseln1 seln1 0 {vdd}" in text and "Vseln2 seln2 0 {vdd}" in text
    assert "Vseln0 seln0 0 0" in text and "Vselz0 selz0 0 {vdd}" in text
    assert "Vselp0 selp0 0 0" in text
    sampling = acbench.static_sources("sampling", 3)
    assert "{vdd}" not in "".join(line for line in sampling.splitlines() if line.startswith("Vsel"))
    assert "Vph1 ph1 0 {vdd}" in sampling


def test_common_mode_configurations_cover_every_decision_and_sampling():
    configs = acbench.cm_configurations()
    assert sorted(decision for _, phase, decision in configs if phase == "amplify") == list(range(-3, 4))
    assert [phase for _, phase, _ in configs].count("sampling") == 1
    assert len({name for name, _, _ in configs}) == len(configs)


def test_held_next_stage_keeps_its_probe():
    text = acbench.held_next_stage()
    assert "Lhold_botp botp topp" in text
    assert text.index("Lhold_topn") < text.index(".ends next_stage")


# ---------------------------------------------------------------- wiring and values

def test_summing_wire_in_either_form():
    assert acbench.summing_wire(acbench.flat_lines(schematic())) == pytest.approx(23e-15)
    assert acbench.summing_wire(acbench.flat_lines(FLAT)) == pytest.approx(21e-15)


def test_summing_wire_refuses_garbled_value():
    with pytest.raises(measure.MeasureError):
        acbench.summing_wire(acbench.flat_lines(FLAT.replace("18.5f", "18.5q")))


def test_spice_numbers():
    assert acbench.spice_number("20f") == pytest.approx(20e-15)
    assert acbench.spice_number("1.1e-14") == pytest.approx(11e-15)
    assert acbench.spice_number("2meg") == pytest.approx(2e6)
    assert acbench.spice_number("3m") == pytest.approx(3e-3)
    with pytest.raises(measure.MeasureError):
        acbench.spice_number("c=3f")


def test_slope_at_targets_and_refuses_unreached():
    offsets = [k * 1e-6 for k in range(-100, 101)]
    output = [max(-0.6, min(0.6, 8000.0 * x)) for x in offsets]
    assert acbench.slope_at(offsets, output, 0.0) == pytest.approx(8000.0)
    assert acbench.slope_at(offsets, output, 0.5) == pytest.approx(8000.0)
    with pytest.raises(measure.MeasureError):
        acbench.slope_at(offsets, output, 0.9)


def test_deck_starts_the_servo_at_its_intended_levels():
    deck = acbench.ac_deck("t", "* header", [".subckt mdac a", ".ends mdac"], 3, "amplify")
    assert ".nodeset v(outp)=0.6 v(outn)=0.6 v(xdut.xota_cmfb)=0.35" in deck


def test_crossing_interpolates_both_directions():
    offsets = [-2e-5, -1e-5, 0.0, 1e-5, 2e-5]
    rising = [-0.6, -0.5, 0.1, 0.5, 0.6]
    assert acbench.crossing(offsets, rising, 0.0) == pytest.approx(-1e-5 + 0.5 / 0.6 * 1e-5)
    assert acbench.crossing(offsets, rising, 0.3) == pytest.approx(0.5e-5)
    falling = [-value for value in rising]
    assert acbench.crossing(offsets, falling, 0.0) == pytest.approx(-1e-5 + 0.5 / 0.6 * 1e-5)
    with pytest.raises(acbench.measure.MeasureError):
        acbench.crossing(offsets, rising, 0.9)


def test_alters_set_trim_bits_and_selects():
    assert acbench.trim_alters(5) == ["alter vtrim0 dc = $&vdd_level", "alter vtrim1 dc = 0",
                                      "alter vtrim2 dc = $&vdd_level"]
    assert acbench.trim_alters(2)[1] == "alter vtrim1 dc = $&vdd_level"
    alters = acbench.select_alters(-2)
    assert "alter vseln1 dc = $&vdd_level" in alters and "alter vseln0 dc = 0" in alters
    assert "alter vselz0 dc = $&vdd_level" in alters and len(alters) == 9


def test_batched_control_writes_one_file_a_step():
    text = acbench.batched([(["alter a"], "one.dat"), ([], "two.dat")], ["let x = 1"], "vx vy")
    assert text.count(f"ac {acbench.FREQUENCIES}") == 2
    assert text.index("alter a") < text.index("wrdata one.dat vx vy") < text.index("wrdata two.dat vx vy")
