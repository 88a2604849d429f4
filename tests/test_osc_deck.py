import re
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parents[1] / "benches" / "osc.sp"


def track_blocks():
    """The osc bench's TRACK code table and the block that turns its frequencies into figures."""
    text = DECK.read_text()
    table = re.search(r"^let trackcode = vector\(.*?(?=^if lockband >= 0)", text, re.M | re.S)
    figures = re.search(r"^  if vecmin\(ftrack\) > 0\n.*?track_step_mhz.*?\n  end\n", text,
                        re.M | re.S)
    assert table and figures, "the osc bench's TRACK blocks have moved"
    return table.group(0), figures.group(0)


def track_figures(tmp_path, frequencies):
    """Run the osc bench's TRACK figures on given frequencies (MHz by code) in ngspice."""
    table, figures = track_blocks()
    count = int(re.search(r"vector\((\d+)\)", table).group(1))
    lines = ["* track figures", "r1 a 0 1k", "v1 a 0 1", ".control", table.rstrip(),
             "let k = 0", f"while k < {count}", "  let c = trackcode[k]"]
    for code, frequency in frequencies.items():
        lines += [f"  if c = {code}", f"    let ftrack[k] = {frequency!r}", "  end"]
    lines += ["  let k = k + 1", "end", figures.rstrip(), "quit 0", ".endc", ".end"]
    path = tmp_path / "track.sp"
    path.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                            timeout=60, cwd=tmp_path)
    found = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(track_\w+) = (\S+)$", line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def codes_measured():
    table, _ = track_blocks()
    return sorted(int(value) for value in re.findall(r"trackcode\[\d+\] = (\d+)", table))


def linear(step, centre=4000.0):
    return {code: centre + step * (code - 16) for code in codes_measured()}


def test_the_carries_are_measured():
    assert set(codes_measured()) >= {0, 1, 7, 8, 15, 16, 23, 24, 30, 31}


def test_uniform_steps(tmp_path):
    found = track_figures(tmp_path, linear(7.0))
    assert found["track_step_mhz"] == pytest.approx(7.0, abs=1e-6)
    assert found["track_offset_c1_mhz"] == pytest.approx(-105.0, abs=1e-6)
    assert found["track_offset_c30_mhz"] == pytest.approx(98.0, abs=1e-6)


@pytest.mark.parametrize("lower", [7, 15, 23])
def test_a_carry_sets_the_step(tmp_path, lower):
    # one carry twice the other steps, the rest of the ladder below it shifted with it
    frequencies = linear(7.0)
    for code in frequencies:
        if code > lower:
            frequencies[code] += 7.0
    found = track_figures(tmp_path, frequencies)
    assert found["track_step_mhz"] == pytest.approx(14.0, abs=1e-6)


def test_steps_are_single_codes_not_averages(tmp_path):
    # codes 1 to 7 average 10 MHz a code, but no single measured step is above 3 MHz
    frequencies = linear(3.0)
    for code in frequencies:
        if 1 < code <= 7:
            frequencies[code] += 42.0 * (code - 1) / 6
        elif code > 7:
            frequencies[code] += 42.0
    found = track_figures(tmp_path, frequencies)
    assert found["track_step_mhz"] == pytest.approx(3.0, abs=1e-6)


@pytest.mark.parametrize("ends", [(9.0, 4.0), (4.0, 9.0)])
def test_largest_of_unequal_end_steps_in_both_orders(tmp_path, ends):
    frequencies = linear(5.0)
    frequencies[0] = frequencies[1] - ends[0]
    frequencies[31] = frequencies[30] + ends[1]
    found = track_figures(tmp_path, frequencies)
    assert found["track_step_mhz"] == pytest.approx(9.0, abs=1e-6)


def test_falling_frequency_gives_a_positive_step(tmp_path):
    found = track_figures(tmp_path, linear(-6.0))
    assert found["track_step_mhz"] == pytest.approx(6.0, abs=1e-6)


def test_a_missing_frequency_gives_no_figures(tmp_path):
    frequencies = linear(7.0)
    frequencies[15] = 0.0
    assert "track_step_mhz" not in track_figures(tmp_path, frequencies)
