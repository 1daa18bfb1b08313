# -----------------------------------------------------------------------------
# test_check_misses.py  Logic bench failures against its listed misses
# -----------------------------------------------------------------------------

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tb" / "check_misses.sh"

MISSES = "# header\n\ncase b held\n"


def check(tmp_path, log, misses=MISSES):
    log_path = tmp_path / "bench.log"
    misses_path = tmp_path / "misses.txt"
    if log is not None:
        log_path.write_text(log)
    misses_path.write_text(misses)
    done = subprocess.run(["bash", str(SCRIPT), str(log_path), str(misses_path)],
                          capture_output=True, text=True, check=False)
    return done.returncode, done.stdout + done.stderr


def test_listed_miss_passes(tmp_path):
    status, text = check(tmp_path, "PASS case a: ok\nFAIL case b held: 22 ps\n1 passed, 1 failed\n")
    assert status == 0
    assert "listed miss: case b held" in text


def test_unlisted_failure_fails(tmp_path):
    log = "FAIL case a: bad\nFAIL case b held: 22 ps\n0 passed, 2 failed\n"
    status, text = check(tmp_path, log)
    assert status == 1
    assert "unlisted failure: case a" in text


def test_listed_miss_that_passes_fails(tmp_path):
    status, text = check(tmp_path, "PASS case a: ok\nPASS case b held: 18 ps\n2 passed, 0 failed\n")
    assert status == 1
    assert "now passes" in text


def test_listed_miss_not_run_fails(tmp_path):
    status, text = check(tmp_path, "PASS case a: ok\n1 passed, 0 failed\n")
    assert status == 1
    assert "not run" in text


def test_missing_or_garbled_log_fails(tmp_path):
    assert check(tmp_path, None)[0] == 1
    assert check(tmp_path, "FAIL case b held: 22 ps\nbench stopped\n")[0] == 1

