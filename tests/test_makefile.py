import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def dry_run(*arguments):
    """make -n in the project, apart from the MAKEFLAGS of any make that runs the tests."""
    return subprocess.run(["make", "-n", "--no-print-directory", *arguments], cwd=ROOT, capture_output=True,
                          text=True, timeout=60, env={"PATH": "/usr/bin:/bin", "HOME": str(ROOT)})


def makeflags(*arguments):
    """MAKEFLAGS as the Makefile leaves it, from make's data base."""
    done = dry_run("-p", *arguments)
    assert done.returncode == 0, done.stderr
    found = re.findall(r"^MAKEFLAGS = (.*)$", done.stdout, re.M)
    assert len(found) == 1, found
    return found[0].split()


def test_every_target_runs_on_jobs_by_default():
    assert "-j5" in makeflags("libs", "JOBS=5")


def test_a_j_of_its_own_wins():
    flags = makeflags("-j2", "libs", "JOBS=5")
    assert "-j2" in flags and "-j5" not in flags


@pytest.mark.parametrize("arguments", [("clean", "libs", "JOBS=5"), ("libs", "JOBS=")])
def test_clean_and_an_empty_jobs_run_one_job_at_a_time(arguments):
    assert not any(flag.startswith("-j") for flag in makeflags(*arguments))


@pytest.mark.parametrize("version, refused", [("4.3", True), ("3.82", True), ("4.4", False), ("4.10", False)])
def test_make_before_4_4_is_refused(version, refused):
    done = dry_run("libs", f"MAKE_VERSION={version}")
    assert ("GNU make 4.4 or newer is needed" in done.stderr) == refused
    assert (done.returncode != 0) == refused
