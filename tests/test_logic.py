# ------------------------------------------------------------------------------
# test_logic.py : stage encoder testbench summaries and Icarus runs
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import logic  # noqa: E402

ENCODER_LOG = """mismatch at 4500.0 ns: therm 101000 reset 1 gave code 001 over_range 1, expected 111 1
encoder test: 4274 vectors, 17 failures
encoder_tb.sv:118: $finish called at 427602000 (1ps)
"""

RESET_LOG = """before reset: 4 unknown output bits
reset test: 9 checks, 3 unknown output bits
reset_tb.sv:81: $finish called at 949000 (1ps)
"""


# ---------------------------------------------------------------- summaries

def test_encoder_summary_known_answer():
    assert logic.encoder_counts(ENCODER_LOG) == (4274, 17)


def test_reset_summary_known_answer():
    assert logic.reset_counts(RESET_LOG) == (9, 3)


@pytest.mark.parametrize("text", [
    "",
    "encoder test: 4274 vectors\n",
    "encoder test: 4274 vectors, 1x failures\n",
    "encoder test: -3 vectors, 0 failures\n",
    "encoder test: 10 vectors, 0 failures\nencoder test: 10 vectors, 0 failures\n",
    "encoder test: 0 vectors, 0 failures\n",
    "encoder test: 10 vectors, 11 failures\n",
    RESET_LOG,
])
def test_encoder_summary_missing_or_garbled_fails(text):
    with pytest.raises(logic.LogicError):
        logic.encoder_counts(text)


@pytest.mark.parametrize("text", [
    "",
    "before reset: 4 unknown output bits\n",
    "reset test: 9 checks, unknown output bits\n",
    "reset test: 0 checks, 0 unknown output bits\n",
    "reset test: 9 checks, 0 unknown output bits\nreset test: 9 checks, 0 unknown output bits\n",
    ENCODER_LOG,
])
def test_reset_summary_missing_or_garbled_fails(text):
    with pytest.raises(logic.LogicError):
        logic.reset_counts(text)


# ---------------------------------------------------------------- Icarus runs

def variant(tmp_path, old, new):
    """A copy of the encoder RTL with one edit, which must apply."""
    text = logic.RTL[0].read_text()
    assert text.count(old) == 1
    path = tmp_path / "stage_encoder.sv"
    path.write_text(text.replace(old, new))
    return [path]


def test_encoder_passes_both_testbenches(tmp_path):
    figures = logic.run(tmp_path)
    assert figures["failures"] == 0 and figures["unknown_outputs"] == 0
    assert figures["vectors"] > 64 and figures["checks"] > 0


def test_bubble_decoded_to_refp_fails(tmp_path):
    sources = variant(tmp_path, "assign to_refp = decision[5:3] & decision[2:0];",
                      "assign to_refp = decision[5:3];")
    assert logic.run(tmp_path / "run", sources)["failures"] > 0


def test_code_a_cycle_early_fails(tmp_path):
    sources = variant(tmp_path, "assign to_refp = decision[5:3] & decision[2:0];\n"
                                "    assign to_refn = ~(decision[5:3] | decision[2:0]);",
                      "assign to_refp = therm[5:3] & therm[2:0];\n"
                      "    assign to_refn = ~(therm[5:3] | therm[2:0]);")
    assert logic.run(tmp_path / "run", sources)["failures"] > 0


def test_outputs_without_reset_are_counted(tmp_path):
    sources = variant(tmp_path, "code       <= '0;\n            over_range <= 1'b0;",
                      "code       <= code;\n            over_range <= over_range;")
    assert logic.run(tmp_path / "run", sources)["unknown_outputs"] == 4


def test_compile_error_fails(tmp_path):
    sources = variant(tmp_path, "endmodule", "endmodule garbled")
    with pytest.raises(logic.LogicError):
        logic.run(tmp_path / "run", sources)


def test_missing_tools_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(logic.LogicError):
        logic.run(tmp_path / "run")
