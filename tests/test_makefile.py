# ------------------------------------------------------------------------------
# test_makefile.py : the sign-off target draws the MDAC before it runs
# ------------------------------------------------------------------------------
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def dry_run(*targets):
    return subprocess.run(["make", "-n", "-B", "-C", str(ROOT), *targets],
                          capture_output=True, text=True, check=True).stdout


def test_layout_target_draws_the_gds():
    commands = dry_run("layout")
    assert "layout/mdac.py" in commands and "build/gds/mdac.gds" in commands


def test_signoff_draws_the_layout_first():
    commands = dry_run("signoff").splitlines()
    drawn = next(index for index, line in enumerate(commands) if "layout/mdac.py" in line)
    signed = next(index for index, line in enumerate(commands) if "signoff run" in line)
    assert drawn < signed


def test_pn_balance_reads_a_fresh_extraction():
    commands = dry_run("pn-balance").splitlines()
    extracted = next(index for index, line in enumerate(commands) if "signoff extract" in line)
    balanced = next(index for index, line in enumerate(commands) if "pn_balance.py" in line)
    assert extracted < balanced and "runs/pn_balance.csv" in commands[balanced]
