# ------------------------------------------------------------------------------
# test_acbench.py : loop breaks and DC slope of the AC benches
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import acbench  # noqa: E402
import measure  # noqa: E402
import ngspice  # noqa: E402

NETLIST = """.subckt ota vdd vss inp inn outp outn vcm ibias ph1 ph1b ph2 ph2b
xmn2p outp o1p vss vss sg13_lv_nmos w=50u l=1.5u
xmn2n outn o1n vss vss sg13_lv_nmos w=50u l=1.5u
xmp2p outp vbp2 vdd vdd sg13_lv_pmos w=4u l=1u m=50
xmp2n outn vbp2 vdd vdd sg13_lv_pmos w=4u l=1u m=50
xmeqn outp ph1 outn vss sg13_lv_nmos w=4u l=0.3u
xccp zp outp cap_cmim w=14u l=14u
.ends ota
.subckt mdac vdd vss inp inn outp outn refp refn vcm vcmi ibias ph1 ph1b ph1e ph1eb ph2 ph2b
XOTA vdd vss sumn sump outp outn vcm ibias ph1 ph1b ph2 ph2b ota
XCFP sump botfp cap_cmim w=9.08u l=9.08u
XWSP sump vss cparasitic c=20f
XWSN sumn vss cparasitic c=20f
.ends mdac
"""


def test_ota_inputs_broken_with_the_right_polarity():
    lines = acbench.logical_lines(NETLIST)
    assert acbench.break_ota_inputs(lines, "voltage") == ("sump", "sumn")
    text = "\n".join(lines)
    assert "XOTA vdd vss brkxn brkxp outp" in text
    assert "Vinjp brkxp sump dc 0 ac 0.5" in text
    assert "Vinjn brkxn sumn dc 0 ac -0.5" in text
    start, end = acbench.subckt_span(lines, "mdac")
    assert all(line.startswith("Vinj") for line in lines[end - 2:end])


def test_current_injection_measures_both_sides():
    lines = acbench.logical_lines(NETLIST)
    acbench.break_ota_inputs(lines, "current")
    text = "\n".join(lines)
    for line in ("Vbxp brkmp brkxp 0", "Vbyp brkmp sump 0", "Iinjp 0 brkmp dc 0 ac 0.5"):
        assert line in text


def test_outputs_broken_at_stage_two_drains_only():
    lines = acbench.logical_lines(NETLIST)
    acbench.break_outputs(lines, "voltage")
    text = "\n".join(lines)
    assert "xmn2p drvoutp o1p vss vss" in text
    assert "xmp2n drvoutn vbp2 vdd vdd" in text
    assert "xmeqn outp ph1 outn vss" in text
    assert "Vinjoutp outp drvoutp dc 0 ac 1" in text


def test_missing_parts_fail():
    with pytest.raises(ngspice.SimulationError):
        acbench.break_ota_inputs(acbench.logical_lines(NETLIST.replace("ph2 ph2b ota\nXCFP", "ph2 ph2b amp\nXCFP")), "voltage")
    thin = "\n".join(line for line in NETLIST.splitlines() if not line.startswith("xmp2"))
    with pytest.raises(ngspice.SimulationError):
        acbench.break_outputs(acbench.logical_lines(thin), "voltage")
    with pytest.raises(ngspice.SimulationError):
        acbench.subckt_span(acbench.logical_lines(NETLIST), "nokit")


def test_summing_wire_reads_only_the_summing_node():
    assert acbench.summing_wire(NETLIST) == pytest.approx(20e-15)


def test_slope_at_targets_and_refuses_unreached():
    offsets = [k * 1e-6 for k in range(-100, 101)]
    output = [max(-0.6, min(0.6, 8000.0 * x)) for x in offsets]
    assert acbench.slope_at(offsets, output, 0.0) == pytest.approx(8000.0)
    assert acbench.slope_at(offsets, output, 0.5) == pytest.approx(8000.0)
    with pytest.raises(measure.MeasureError):
        acbench.slope_at(offsets, output, 0.9)
