"""The build itself: `make test` fails when any of its stages fails, still runs the later
stages (sign-off and the pending list are printed after a failed pytest), and passes
only when every stage passes. Each stage is replaced on the command line by a stand-in
that passes or fails (the Makefile's BUILD, PYTEST, RINGS, SIGNOFF and DATASHEET), so nothing is built.
The venv rule is queried with `make -q`, which runs nothing.
"""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PASS = "echo stand-in passes"
FAIL = "sh -c 'echo stand-in fails; exit 1'"
SIGNOFF_PASS = "echo signoff-stand-in"


def make(*args):
    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    done = subprocess.run(["make", "--no-print-directory", "-C", str(ROOT), *args], env=env,
                          capture_output=True, text=True, check=False)
    return done.returncode, done.stdout + done.stderr


def make_test(build=PASS, pytest=PASS, signoff=SIGNOFF_PASS, rings=PASS, datasheet=PASS):
    return make("test", f"BUILD={build}", f"PYTEST={pytest}", f"SIGNOFF={signoff}", f"RINGS={rings}",
                f"DATASHEET={datasheet}")


def test_every_stage_passes_gives_zero():
    status, out = make_test()
    assert status == 0, out
    for stage in ("build", "pytest", "rings", "signoff", "datasheet"):
        assert f"stage {stage} passed" in out
    assert "signoff-stand-in run signoff/ls18to33.toml" in out
    assert "FAILED" not in out


def test_failed_pytest_fails_and_signoff_still_runs():
    status, out = make_test(pytest=FAIL)
    assert status != 0, out
    assert "stage pytest FAILED" in out
    assert "signoff-stand-in run signoff/ls18to33.toml" in out
    assert "--- signoff/pending" in out and "stage signoff passed" in out


def test_failed_guard_ring_check_fails_and_signoff_still_runs():
    status, out = make_test(rings=FAIL)
    assert status != 0, out
    assert "stage rings FAILED" in out
    assert "signoff-stand-in run signoff/ls18to33.toml" in out and "stage signoff passed" in out


def test_failed_signoff_fails():
    status, out = make_test(signoff="false")
    assert status != 0, out
    assert "stage signoff FAILED" in out
    assert "--- signoff/pending" in out


def test_a_stale_datasheet_fails():
    status, out = make_test(datasheet=FAIL)
    assert status != 0, out
    assert "stage signoff passed" in out and "stage datasheet FAILED" in out


def test_failed_build_fails_and_later_stages_run():
    status, out = make_test(build=FAIL)
    assert status != 0, out
    assert "stage build FAILED" in out
    assert "stage pytest passed" in out and "stage signoff passed" in out


def test_pytest_collecting_nothing_fails():
    # A real pytest on a folder without tests exits 5: the stage fails.
    empty = ROOT / "tests/cases/make"
    assert not list(empty.glob("test_*.py"))
    status, out = make_test(pytest=f"{sys.executable} -m pytest -q -p no:cacheprovider {empty}")
    assert status != 0, out
    assert "no tests ran" in out
    assert "stage pytest FAILED" in out


def test_venv_made_when_missing_or_older_than_the_lock(tmp_path):
    venv = tmp_path / "venv"
    status, _ = make("-q", "venv", f"VENV={venv}")
    assert status == 1, "a missing venv must be out of date"
    venv.mkdir()
    stamp = venv / "installed.stamp"
    stamp.touch()
    lock = (ROOT / "requirements.lock").stat().st_mtime
    newest = max(lock, (ROOT / "pyproject.toml").stat().st_mtime)
    os.utime(stamp, (newest + 10, newest + 10))
    status, _ = make("-q", "venv", f"VENV={venv}")
    assert status == 0, "a stamp newer than the lock is up to date"
    os.utime(stamp, (lock - 10, lock - 10))
    status, _ = make("-q", "venv", f"VENV={venv}")
    assert status == 1, "a stamp older than the lock must be remade"


def test_missing_signoff_command_fails():
    status, out = make_test(signoff="ingressdrive-no-such-command")
    assert status != 0, out
    assert "stage signoff FAILED" in out
