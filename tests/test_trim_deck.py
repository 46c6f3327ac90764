"""The trim bench's decks: the code reaches the tank-code levels bit by bit, c3 the most significant."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import trim  # noqa: E402


@pytest.fixture
def signoff_env(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    return tmp_path


@pytest.mark.parametrize("code, line", [
    (8, ".param c0=0 c1=0 c2=0 c3=1"),
    (3, ".param c0=1 c1=1 c2=0 c3=0"),
    (11, ".param c0=1 c1=1 c2=0 c3=1"),
])
def test_code_sets_bit_levels(signoff_env, code, line):
    deck = trim.deck_circuit(ROOT / "benches/chain.sp", code)
    assert [each for each in deck.splitlines() if each.startswith(".param c0")] == [line]


def test_deck_takes_kit_and_cells_from_signoff(signoff_env):
    deck = trim.deck_circuit(ROOT / "benches/match.sp", 8).splitlines()
    assert deck[1] == f".include {signoff_env / 'header.spice'}"
    assert deck[2] == f".include {signoff_env / 'cells.spice'}"
    assert ".control" not in deck

    # The deck runs in a build folder, so its own includes must be absolute
    includes = [Path(line.split()[1]) for line in deck[3:] if line.lower().startswith(".include")]
    assert includes
    assert all(path.is_absolute() and path.is_file() for path in includes)


def included_files(path, seen):
    for line in path.read_text().splitlines():
        if line.lower().startswith(".include"):
            # ngspice looks for a relative include beside the file that names it
            target = path.parent / line.split()[1]
            assert target.is_file(), f"{path.name} includes {line.split()[1]}, missing from {path.parent}"
            if target.resolve() not in seen:
                seen.add(target.resolve())
                included_files(target, seen)
    return seen


def test_nested_includes_resolve_from_a_build_folder(signoff_env):
    deck = signoff_env / "match.sp"
    lines = trim.deck_circuit(ROOT / "benches/match.sp", 8).splitlines()
    # leave out the kit header and cells, which signoff writes
    deck.write_text("\n".join(lines[:1] + lines[3:]))
    assert ROOT / "circuits" / "rx.sp" in included_files(deck, set())


def test_alterparam_lines_follow_the_bits():
    assert trim.code_params(3).splitlines() == [
        "alterparam c0=1", "alterparam c1=1", "alterparam c2=0", "alterparam c3=0"]
