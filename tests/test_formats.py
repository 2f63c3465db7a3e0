import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from lojit.clock import formats
from lojit.clock.formats import FormatsError, check_instances, check_stat, check_sta_output, check_yosys_log, parse_stat

REPOSITORY = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
TINY = CASES / "formats_tiny.lib"
BUFFER = CASES / "formats_buffer.lib"
MERGED = REPOSITORY / "build" / "lib" / "hd" / "lojit_hd__tt_025C_1v80.lib"
TINY_CELLS = {"formats_nand2_1", "formats_inv_1", "formats_buf_1"}

STAT = """
6. Printing statistics.

=== formats_design ===

        +----------Local Count, excluding submodules.
        |        +-Local Area, excluding submodules.
        |        | 
       18        - wires
       18        - wire bits
        7        - public wires
        7        - public wire bits
        7        - ports
        7        - port bits
       16     52.5 cells
        4       10   formats_inv_1
       12     42.5   formats_nand2_1

   Chip area for module '\\formats_design': 52.500000
     of which used for sequential elements: 0.000000 (0.00%)

"""

STAT_INTERNAL = """
5. Printing statistics.

=== formats_design ===

        +----------Local Count, excluding submodules.
        | 
        9 wires
        7 ports
        5 cells
        1   $_MUX_
        3   $_NAND_
        1   $_XNOR_

   Area for cell type $_MUX_ is unknown!
   Area for cell type $_NAND_ is unknown!
   Area for cell type $_XNOR_ is unknown!
"""

YOSYS_LOG = [
    "-- Executing script file `map.ys' --",
    "ABC: + read_scl tmp/yosys-liberty-scl-cache-0/error_warning.scl",
    'ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").',
    "End of script. Logfile hash: 14de00994d, time: 0.18s",
]


def tools_present():
    assert shutil.which("yosys"), "yosys is not on PATH"
    assert shutil.which("sta"), "OpenSTA (sta) is not on PATH"


def run(capsys, *argv):
    status = formats.main(list(map(str, argv)))
    captured = capsys.readouterr()
    return status, captured.out.splitlines(), captured.err


def related_pin_variant(tmp_path):
    """The tiny library with the buffer's arc tied to a pin it does not have, which only OpenSTA notices."""
    text = TINY.read_text()
    start = text.index('cell ("formats_buf_1")')
    path = tmp_path / "formats_stray_pin.lib"
    path.write_text(text[:start] + text[start:].replace('related_pin : "A";', 'related_pin : "Z";'))
    return path


# STAT REPORT

def test_stat_report_parses():
    stat = parse_stat(STAT)
    assert stat["module"] == "formats_design"
    assert stat["cells"] == 16
    assert stat["types"] == {"formats_inv_1": 4, "formats_nand2_1": 12}
    assert stat["area"] == 52.5
    assert stat["chip_area"] == 52.5
    assert check_stat(stat, TINY_CELLS) == []


def test_stat_with_internal_cells_fails():
    stat = parse_stat(STAT_INTERNAL)
    assert stat["unknown"] == ["$_MUX_", "$_NAND_", "$_XNOR_"]
    reasons = check_stat(stat, TINY_CELLS)
    assert any("internal cells are left: $_MUX_ x1, $_NAND_ x3" in reason for reason in reasons)
    assert any("no area" in reason for reason in reasons)


def test_stat_with_a_cell_of_another_library_fails():
    stat = parse_stat(STAT.replace("formats_inv_1", "sky130_fd_sc_hd__clkinv_4"))
    reasons = check_stat(stat, TINY_CELLS)
    assert reasons == ["cells that the library does not hold: sky130_fd_sc_hd__clkinv_4 x4"]


@pytest.mark.parametrize("count, passed", [(1, True), (0, False)])
def test_stat_needs_at_least_one_cell(count, passed):
    stat = {"cells": count, "types": {"formats_inv_1": count} if count else {}, "unknown": []}
    assert (check_stat(stat, TINY_CELLS) == []) == passed


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("       16     52.5 cells", "       17     52.5 cells"), "lists 16 cells by type"),
    (lambda text: text.replace("       16     52.5 cells", "       15     52.5 cells"), "lists 16 cells by type"),
    (lambda text: text.replace("       16     52.5 cells\n", ""), "does not read as a line"),
    (lambda text: text.replace("        7        - ports\n", "        7        - ports\n  surprise\n"),
     "does not read as a line"),
    (lambda text: text.replace("   Chip area for module '\\formats_design': 52.500000\n", "")
     .replace("     of which used for sequential elements: 0.000000 (0.00%)\n", ""), "no chip area"),
    (lambda text: text.replace("6. Printing statistics.\n", ""), "before the statistics title"),
    (lambda text: text + "=== other ===\n", "2 modules"),
    (lambda text: text.replace("       12     42.5   formats_nand2_1", "        4       10   formats_inv_1"),
     "counted twice"),
    (lambda text: "", "no statistics"),
    (lambda text: text[:text.index("        +---")], "no cells line"),
])
def test_garbled_stat_report_fails(edit, message):
    with pytest.raises(FormatsError, match=message):
        parse_stat(edit(STAT))


def test_stat_of_an_empty_module_has_no_cells_line():
    text = STAT[:STAT.index("       16     52.5 cells")]
    with pytest.raises(FormatsError, match="no cells line"):
        parse_stat(text)


# YOSYS LOG

def test_clean_yosys_log_passes():
    assert check_yosys_log(YOSYS_LOG) == []


@pytest.mark.parametrize("line, message", [
    ("Warning: Replacing memory \\x with list of registers.", "Yosys warning"),
    ("Warnings: 1 unique messages, 1 total", "Yosys warning"),
    ("ERROR: ABC script did not complete successfully", "Yosys error"),
    ("ABC: Error: Current library is not available.", "ABC: Error"),
    ("ABC: Warning: Cell formats_buf_1 has no timing.", "ABC: Warning"),
])
def test_yosys_warning_or_error_fails(line, message):
    problems = check_yosys_log(YOSYS_LOG[:-1] + [line] + YOSYS_LOG[-1:])
    assert len(problems) == 1 and message in problems[0]


def test_truncated_yosys_log_fails():
    assert check_yosys_log(YOSYS_LOG[:-1]) == ["the Yosys log stops before the end of the script"]


# OPENSTA OUTPUT

def test_sta_markers_are_read():
    result = check_sta_output(["lojit formats library formats_tiny", "lojit formats cell formats_inv_1",
                               "lojit formats instance _1_ formats_inv_1", "lojit formats end"])
    assert result["problems"] == []
    assert result["libraries"] == ["formats_tiny"]
    assert result["cells"] == ["formats_inv_1"]
    assert result["instances"] == {"_1_": "formats_inv_1"}


@pytest.mark.parametrize("line, message", [
    ("Warning 1294: formats_tiny.lib line 157, port Z not found.", "OpenSTA warning"),
    ("Warning: mapped.v line 12, module formats_xor2_1 not found. Creating black box for _3_.", "OpenSTA warning"),
    ("Error 1398: other is not a verilog module.", "OpenSTA error"),
    ("Error: cannot read file mapped.v.", "OpenSTA error"),
    ("formats_tiny 3 cells", "unrecognised OpenSTA line"),
    ("lojit formats cells formats_inv_1", "unrecognised OpenSTA line"),
    ("", "unrecognised OpenSTA line"),
])
def test_any_other_sta_line_fails(line, message):
    result = check_sta_output(["lojit formats cell formats_inv_1", line, "lojit formats end"])
    assert len(result["problems"]) == 1 and message in result["problems"][0]


def test_sta_output_must_reach_the_end_marker():
    assert check_sta_output(["lojit formats cell formats_inv_1"])["problems"] == [
        "OpenSTA stopped before the end of the script"]
    late = check_sta_output(["lojit formats end", "lojit formats cell formats_inv_1"])
    assert "after the end" in late["problems"][0]


def test_sta_instance_listed_twice_fails():
    result = check_sta_output(["lojit formats instance _1_ formats_inv_1", "lojit formats instance _1_ formats_inv_1",
                               "lojit formats end"])
    assert result["problems"] == ["OpenSTA lists instance _1_ twice"]


@pytest.mark.parametrize("extra, message", [("linked", "OpenSTA links 17 instances, stat counts 16 cells"),
                                            ("counted", "OpenSTA links 15 instances, stat counts 16 cells")])
def test_linked_and_counted_cells_must_agree(extra, message):
    stat = parse_stat(STAT)
    instances = {f"_{number}_": "formats_nand2_1" for number in range(12)}
    instances.update({f"_{number}_": "formats_inv_1" for number in range(12, 16)})
    assert check_instances(instances, stat) == []
    if extra == "linked":
        instances["_16_"] = "formats_inv_1"
    else:
        del instances["_15_"]
    assert check_instances(instances, stat) == [message]


def test_linked_cell_types_must_agree():
    stat = parse_stat(STAT)
    instances = {f"_{number}_": "formats_nand2_1" for number in range(13)}
    instances.update({f"_{number}_": "formats_inv_1" for number in range(13, 16)})
    assert check_instances(instances, stat) == [
        "OpenSTA links other cells than stat counts: formats_inv_1 3/4, formats_nand2_1 13/12"]


# WHOLE CHECK

def test_design_maps_to_the_tiny_library(tmp_path, capsys):
    tools_present()
    status, lines, errors = run(capsys, "--out", tmp_path, TINY)
    assert status == 0, errors
    name, count, unit, verdict = lines[0].split()
    assert (name, unit, verdict) == ("formats_tiny", "cells", "pass")
    assert int(count) > 0
    folder = tmp_path / "run" / "formats" / "formats_tiny"
    stat = parse_stat((folder / "stat.rpt").read_text())
    assert stat["cells"] == int(count)
    assert set(stat["types"]) <= TINY_CELLS and "formats_nand2_1" in stat["types"]
    assert (folder / "mapped.v").is_file()


def test_design_maps_to_a_merged_library(tmp_path, capsys):
    if not MERGED.is_file():
        pytest.skip("no merged library in build/; run make libs")
    tools_present()
    status, lines, errors = run(capsys, "--out", tmp_path, MERGED)
    assert status == 0, errors
    assert lines[0].split()[0] == "lojit_hd__tt_025C_1v80" and lines[0].endswith(" pass")


def test_library_with_only_a_buffer_fails(tmp_path, capsys):
    tools_present()
    status, lines, errors = run(capsys, "--out", tmp_path, TINY, BUFFER)
    assert status == 1
    assert lines[0].endswith(" pass") and lines[1].split() == ["formats_buffer", "-", "cells", "fail"]
    assert "formats_buffer: ABC: Error" in errors
    assert "Yosys wrote no stat.rpt" in errors
    assert "formats_tiny:" not in errors


def test_opensta_warning_on_the_library_fails(tmp_path, capsys):
    tools_present()
    status, lines, errors = run(capsys, "--out", tmp_path, related_pin_variant(tmp_path))
    assert status == 1
    assert lines[0].endswith(" fail")
    assert "library alone: OpenSTA warning: Warning" in errors
    assert "mapped netlist: OpenSTA warning: Warning" in errors


@pytest.mark.parametrize("tool", ["YOSYS_TIMEOUT", "STA_TIMEOUT"])
def test_time_out_fails(tmp_path, capsys, monkeypatch, tool):
    tools_present()
    monkeypatch.setattr(formats, tool, 0.001)
    status, lines, errors = run(capsys, "--out", tmp_path, TINY)
    assert status == 1
    assert "timed out after 0.001 s" in errors


def test_run_folder_starts_empty(tmp_path, capsys):
    tools_present()
    folder = tmp_path / "run" / "formats" / "formats_tiny"
    folder.mkdir(parents=True)
    (folder / "stale.rpt").write_text("left from an earlier run\n")
    assert run(capsys, "--out", tmp_path, TINY)[0] == 0
    assert not (folder / "stale.rpt").exists()


def test_merged_libraries_are_found_by_kit(tmp_path, capsys):
    tools_present()
    kit_folder = tmp_path / "lib" / "hd"
    (kit_folder / "tt_025C_1v80").mkdir(parents=True)
    shutil.copy(TINY, kit_folder / "lojit_hd__tt_025C_1v80.lib")
    shutil.copy(BUFFER, kit_folder / "tt_025C_1v80" / "formats_buffer.lib")
    status, lines, errors = run(capsys, "--lib", "hd", "--out", tmp_path)
    assert status == 0, errors
    assert [line.split()[0] for line in lines] == ["lojit_hd__tt_025C_1v80"]

    status, lines, errors = run(capsys, "--out", tmp_path)
    assert status == 2 and "lojit_hdll__*.lib" in errors and lines == []


# BAD ARGUMENTS AND MISSING INPUTS

def test_missing_library_file_fails(tmp_path, capsys):
    status, lines, errors = run(capsys, "--out", tmp_path, TINY, tmp_path / "absent.lib")
    assert status == 2 and lines == []
    assert "missing Liberty files" in errors and "absent.lib" in errors


@pytest.mark.parametrize("argv, message", [
    (["--lib", "nokit"], "unknown kit 'nokit'"),
    (["--lib", ","], "names no kit"),
    (["--lib", "hd"], "no merged library"),
    (["--lib", "hd", str(TINY)], "either --lib or library files"),
    (["--design", "absent.v", str(TINY)], "design absent.v is missing"),
    (["--top", "formats design", str(TINY)], "not a plain Verilog name"),
    (["--wrong"], "unrecognized arguments"),
])
def test_bad_arguments(tmp_path, capsys, argv, message):
    status, lines, errors = run(capsys, "--out", tmp_path, *argv)
    assert status == 2 and lines == []
    assert message in errors


def test_same_library_name_twice_fails(tmp_path, capsys):
    other = tmp_path / "other"
    other.mkdir()
    shutil.copy(TINY, other / TINY.name)
    status, lines, errors = run(capsys, "--out", tmp_path, TINY, other / TINY.name)
    assert status == 2 and "formats_tiny" in errors


@pytest.mark.parametrize("tool", ["yosys", "yosys-abc", "sta"])
def test_missing_tool_fails(tmp_path, capsys, monkeypatch, tool):
    tools = tmp_path / "bin"
    tools.mkdir()
    for name in {"yosys", "yosys-abc", "sta"} - {tool}:
        other = tools / name
        other.write_text("")
        other.chmod(0o755)
    monkeypatch.setenv("PATH", str(tools))
    status, lines, errors = run(capsys, "--out", tmp_path, TINY)
    assert status == 2 and f"{tool} is not on PATH" in errors


def test_module_entry(tmp_path):
    command = [sys.executable, "-m", "lojit.clock.formats", "--out", str(tmp_path), str(tmp_path / "absent.lib")]
    result = subprocess.run(command, cwd=REPOSITORY, capture_output=True, text=True, timeout=60)
    assert result.returncode == 2
    assert "missing Liberty files" in result.stderr
