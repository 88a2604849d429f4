"""Result readers of the logic bench."""

import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "logic"))

import runner  # noqa: E402

RESULTS = """<testsuites><testsuite name="all">
<testcase name="lock_tt" classname="logic_cases"/>
<testcase name="band_gap" classname="logic_cases"><failure message="no lock"/></testcase>
<testcase name="registers" classname="logic_cases"><error message="crash"/></testcase>
</testsuite></testsuites>
"""


def test_unknown_outputs_read():
    assert runner.unknown_outputs("reset_checks = 514\nunknown_outputs = 3\n") == 3
    assert runner.unknown_outputs("unknown output bit 2\nreset_checks = 9\nunknown_outputs = 0\n") == 0


@pytest.mark.parametrize("log", [
    "",
    "reset_checks = 514\n",
    "unknown_outputs = 0\n",
    "reset_checks = 0\nunknown_outputs = 0\n",
    "reset_checks = 514\nunknown_outputs = x\n",
    "reset_checks = 514\nunknown_outputs = 0\nunknown_outputs = 0\n",
])
def test_unknown_outputs_refuses_an_incomplete_log(log):
    with pytest.raises(RuntimeError):
        runner.unknown_outputs(log)


def test_case_outcomes(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    assert runner.case_outcomes(path) == [("lock_tt", True), ("band_gap", False), ("registers", False)]


def test_case_outcomes_refuses_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(OSError):
        runner.case_outcomes(tmp_path / "results.xml")
    garbled = tmp_path / "garbled.xml"
    garbled.write_text(RESULTS[:120])
    with pytest.raises(ElementTree.ParseError):
        runner.case_outcomes(garbled)


def test_case_filter_takes_exactly_the_named_cases():
    pattern = re.compile(runner.case_filter(["lock_tt", "band_0000"]))
    assert pattern.search("logic_cases.lock_tt")
    assert pattern.search("logic_cases.band_0000")
    assert not pattern.search("logic_cases.block_tt")
    assert not pattern.search("logic_cases.lock_tt_again")
    assert not pattern.search("logic_cases.lock_ss")


def bench():
    import importlib.util

    path = Path(__file__).resolve().parents[1] / "benches" / "logic.py"
    spec = importlib.util.spec_from_file_location("logic_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_bench_runs_the_long_cases_first_and_keeps_every_case():
    logic = bench()
    names = logic.case_names()
    assert {"registers", "track_round_trip_ss", "track_round_trip_hot_ss",
            "temperature_hot_to_cold"} <= set(names)
    ordered = logic.run_order(names)
    assert sorted(ordered) == sorted(names)
    long = [name.startswith(logic.LONG_CASES) for name in ordered]
    assert long == sorted(long, reverse=True) and long[0] and not long[-1]


def test_bench_refuses_a_missing_folder_of_sets(tmp_path, capsys):
    assert bench().main(["--params", str(tmp_path / "absent")]) == 1
    assert "no folder" in capsys.readouterr().err
