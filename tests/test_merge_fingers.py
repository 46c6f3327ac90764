import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "merge_fingers.spice"
sys.path.insert(0, str(ROOT / "layout"))

from merge_fingers import NetlistError, merge, spice_number  # noqa: E402


def devices(text):
    found = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("XM"):
            parameters = dict(word.split("=", 1) for word in words[6:])
            found.append((tuple(words[1:6]), {name: spice_number(value) for name, value in parameters.items()}))
    return found


def one(text, nodes, length=0.13e-6, count=None):
    chosen = [values for key, values in devices(text) if key == nodes and values["l"] == pytest.approx(length)
              and (count is None or values["m"] == count)]
    assert len(chosen) == 1
    return chosen[0]


def capacitors(text):
    return [line for line in text.splitlines() if line.startswith("C")]


@pytest.fixture
def merged():
    text, fingers, count = merge(CASE.read_text())
    return text, fingers, count


def test_swapped_fingers_merge_with_their_areas_on_the_right_side(merged):
    text, fingers, count = merged
    pair = one(text, ("d", "g", "s", "vss", "sg13_lv_nmos"), count=2)
    assert pair["w"] == pytest.approx(2e-6)
    assert pair["m"] * pair["ad"] == pytest.approx(0.76e-12)
    assert pair["m"] * pair["as"] == pytest.approx(0.60e-12)
    assert pair["m"] * pair["pd"] == pytest.approx(4.76e-6)
    assert pair["m"] * pair["ps"] == pytest.approx(4.00e-6)
    assert fingers == 7


def test_other_length_width_or_net_stays_apart(merged):
    text, _, count = merged
    lines = [line for line in text.splitlines() if line.startswith("XM")]
    lengths = sorted(re.search(r" l=(\S+)", line).group(1) for line in lines)
    assert count == 5
    assert lengths.count("0.26u") == 1
    assert any(" d g vss vss " in line and "m=1" in line for line in lines)
    widths = sorted(values["w"] * values["m"] for key, values in devices(text) if key[4] == "sg13_lv_nmos")
    assert widths == pytest.approx([1e-6, 2e-6, 2e-6, 4e-6])


def test_continued_line_merges_with_its_swapped_twin(merged):
    pmos = one(merged[0], ("d", "vss", "s", "vdd", "sg13_lv_pmos"))
    assert pmos["m"] == 2
    assert pmos["m"] * pmos["ad"] == pytest.approx(0.76e-12)


def test_capacitors_come_through_unchanged(merged):
    source = capacitors(CASE.read_text())
    assert capacitors(merged[0]) == source
    total = sum(spice_number(line.split()[3]) for line in capacitors(merged[0]))
    assert total == pytest.approx(3.75e-15)


def test_missing_input_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "merge_fingers.py"),
                             str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "missing" in result.stderr
    assert not (tmp_path / "out.spice").exists()


@pytest.mark.parametrize("text, message", [
    ("* none\n", "one .subckt"),
    (".subckt a d g s b\nX0 d g s b sg13_lv_nmos w=2u\n.ends a\n", "no w or l"),
    (".subckt a d g s b\nX0 d g s b sg13_lv_nmos w=2x l=0.13u\n.ends a\n", "not a number"),
    (".subckt a d g s b\nX0 d g s b sg13_lv_nmos w=2u l=0.13u ng=2\n.ends a\n", "already has ng"),
    (".subckt a d g s b\nX0 d g s b sg13_lv_nmos w=2u l=0.13u m=2\n.ends a\n", "already has m"),
    ("+ w=1u\n.subckt a\n.ends a\n", "continuation"),
])
def test_garbled_input_fails(text, message):
    with pytest.raises(NetlistError, match=message):
        merge(text)
