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


def commands(*arguments):
    """The commands make would run for these arguments, with every target out of date (-B), so that what
    is built already does not hide a command."""
    done = dry_run("-B", *arguments)
    assert done.returncode == 0, done.stderr
    # one command a line: continuations joined, a chain of && or ; split
    return [part for line in done.stdout.replace("\\\n", " ").split("\n")
            for piece in line.split(" && ") for part in piece.split("; ")]


def test_ci_times_hd_clkbuf_8_at_minus_40_at_the_ci_supplies():
    lines = [" ".join(line.split()) for line in commands("chains", "SET=ci")]
    scale = [line for line in lines if "scale --lib hd --cell clkbuf_8 --temp=-40" in line]
    assert len(scale) == 1 and "--supplies 1.76,1.80,1.84" in scale[0]
    # hdll's cold corner and hd's hot one anchor at 1.80 V only
    for kit, temperature in (("hdll", -40), ("hd", 125)):
        other = [line for line in lines if f"scale --lib {kit} --cell clkbuf_8 --temp={temperature}" in line]
        assert len(other) == 1 and "--supplies 1.80 " in other[0] + " "
    assert any(line.startswith(".venv/bin/python -m lojit.cli scale --at 1.77,1.78,1.82,1.83 --lib hd "
                               "--cell clkbuf_8 --temp=-40") for line in lines)
    assert any("sta build/chain/hd_clkbuf_8/chain.v --amplitude 0.03,0.04 --temp=-40,25" in line for line in lines)
    assert any("sta build/chain/hdll_clkbuf_8/chain.v --amplitude 0.03,0.04 --temp=25 " in line.replace(")", " ")
               for line in lines)
    cold = [line for line in lines if "pathcheck" in line and "--temp=-40" in line]
    assert len(cold) == 1 and "build/chain/hd_clkbuf_8 " in cold[0] and "hdll_clkbuf_8" not in cold[0]


def test_the_release_checks_every_chain_at_minus_40_and_125():
    lines = [" ".join(line.split()) for line in commands("chains", "SET=release")]
    for temperature in (-40, 125):
        found = [line for line in lines if "pathcheck" in line and f"--temp={temperature}" in line]
        assert len(found) == 1
        assert found[0].count("build/chain/") == 12, found[0]
        assert "build/chain/hdll_mux2_1" in found[0]


@pytest.mark.parametrize("chosen", ["ci", "release"])
def test_every_chain_step_runs_on_when_an_earlier_one_misses(chosen):
    """A timed-path miss at 25 C must not keep the -40 and 125 C checks from writing the reports that
    lojit leave-out reads."""
    lines = [" ".join(line.split()) for line in commands("chains", f"SET={chosen}")]
    steps = [line for line in lines if " lojit.cli pathcheck " in line or " lojit.cli sta " in line]
    assert len(steps) >= 3
    assert all(line.endswith("|| status=1") for line in steps), steps
    assert "exit $status" in [line.strip() for line in lines]


def test_make_relations_rewrites_the_committed_verdicts_without_characterising():
    lines = [" ".join(line.split()) for line in commands("relations") if line.strip()]
    assert lines[-1] == ".venv/bin/python -m lojit.cli relations --set release --grids grids --jobs " + \
        lines[-1].rsplit(" ", 1)[-1]
    assert not any(" scale " in f" {line} " or " libs " in f" {line} " for line in lines)


def test_ci_holds_the_model_sample_to_its_chain_after_the_noise_transients():
    lines = [" ".join(line.split()) for line in commands("gates", "SET=ci") if line.strip()]
    spice = max(index for index, line in enumerate(lines) if "lojit.cli spice " in line)
    fit = [index for index, line in enumerate(lines) if "model --fit --set ci" in line]
    gate = [index for index, line in enumerate(lines)
            if "model --gate --set ci --chain build/chain/hd_clkbuf_8 --report jitter_0.04.json" in line]
    assert len(fit) == 1 and len(gate) == 1 and spice < fit[0] < gate[0]


def test_make_model_fits_the_release_then_holds_it_to_its_chains():
    lines = [" ".join(line.split()) for line in commands("model") if line.strip()]
    assert [line.split(" --jobs")[0] for line in lines[-2:]] == [
        ".venv/bin/python -m lojit.cli model --fit --set release", ".venv/bin/python -m lojit.cli model --gate --set release"]


def test_ci_leaves_out_missed_corners_after_the_noise_transients_and_before_the_model():
    lines = [" ".join(line.split()) for line in commands("gates", "SET=ci") if line.strip()]
    spice = max(index for index, line in enumerate(lines) if "lojit.cli spice " in line)
    found = [index for index, line in enumerate(lines) if "lojit.cli leave-out " in line]
    fit = [index for index, line in enumerate(lines) if "model --fit --set ci" in line]
    assert len(found) == 1 and spice < found[0] < fit[0]
    assert lines[found[0]].endswith("leave-out build/chain/hd_clkbuf_8 build/chain/hdll_clkbuf_8 --set ci "
                                    "--noise 0.04 --noise-temp=25")


def test_the_release_signs_off_after_the_leave_out():
    lines = [" ".join(line.split()) for line in commands("release") if line.strip()]

    def first(text):
        return next(index for index, line in enumerate(lines) if text in line)
    order = [first(text) for text in ("rm -f build/leave_out.json", "lojit.cli scale --lib", "lojit.cli unseen grids",
                                      "lojit.cli pathcheck", "lojit.cli spice", "lojit.cli leave-out",
                                      "lojit.cli formats", "signoff run")]
    assert order == sorted(order)
    leave_out = lines[first("lojit.cli leave-out")]
    assert leave_out.count("build/chain/") == 12
    assert leave_out.endswith("--set release --noise 0.02,0.04 --noise-temp=-40,25,125")
    assert all("-D set=release" in line for line in lines if line.startswith("signoff run"))
