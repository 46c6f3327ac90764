import sys
from pathlib import Path

import numpy as np
import pytest

from rfmeas import read_raw

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import chain_post  # noqa: E402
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


# production conditions and trim levels

def tail_lines(deck):
    return [line for line in deck.splitlines() if line.strip()]


@pytest.mark.parametrize("step, line", [
    (4, ".param t0=0 t1=0 t2=1"),
    (5, ".param t0=1 t1=0 t2=1"),
    (3, ".param t0=1 t1=1 t2=0"),
    (6, ".param t0=0 t1=1 t2=1"),
])
def test_step_sets_trim_levels_after_the_bench(signoff_env, step, line):
    lines = trim.deck_circuit(ROOT / "benches/chain.sp", 8, step).splitlines()
    trims = [index for index, each in enumerate(lines) if each.startswith(".param t0=")]
    # the shared bench's reset levels first and the step's own last, so the step's levels win
    assert [lines[index] for index in trims] == [".param t0=0 t1=0 t2=1", line]


def test_production_conditions_come_last(signoff_env):
    deck = trim.deck_circuit(ROOT / "benches/match.sp", 8, 2, trim.PRODUCTION)
    lines = tail_lines(deck)
    assert lines[-2:] == [".temp 27", ".param vdd=1.2"]
    assert lines[-3] == ".param t0=0 t1=1 t2=0"
    assert lines.index(f".include {signoff_env / 'header.spice'}") < len(lines) - 2
    assert sum(line.startswith(".temp") for line in lines) == 1
    assert trim.PROBE_LINE in lines


def test_corner_deck_keeps_the_header_conditions(signoff_env):
    lines = tail_lines(trim.deck_circuit(ROOT / "benches/chain.sp", 8, 4))
    assert not any(line.startswith(".temp") or line.startswith(".param vdd") for line in lines)


def test_chain_deck_sets_band_and_probes(signoff_env):
    deck = trim.chain_deck(5, 6, (5.35e9, 4.6e9), trim.PRODUCTION)
    circuit, control = deck.split("\n.control", 1)
    lines = tail_lines(circuit)
    assert lines[-2:] == [".temp 27", ".param vdd=1.2"]
    assert ".param f_rf=5.35e+09 f_lo=4.6e+09" in lines
    ports = [index for index, line in enumerate(lines) if line.startswith(".param ") and " f_rf=5.2g " in line]
    assert len(ports) == 1 and lines.index(".param f_rf=5.35e+09 f_lo=4.6e+09") > ports[0]
    assert ".param c0=1 c1=0 c2=1 c3=0" in lines
    control_lines = tail_lines(control)
    tran = next(index for index, line in enumerate(control_lines) if line.startswith("tran "))
    assert control_lines[tran - 1] == f"save {trim.TEMP_PROBE} {trim.SUPPLY_PROBE}"


# proof of the conditions from the raw file

def probe_plot(write_raw, path, temp, supply):
    time = np.linspace(0, 60e-9, 61)
    return read_raw(write_raw(path, [("Transient Analysis", {
        "time": time, trim.TEMP_PROBE: np.broadcast_to(temp, time.shape).copy(),
        trim.SUPPLY_PROBE: np.broadcast_to(supply, time.shape).copy()})]))


def test_conditions_proved_at_27_c_and_1v2(write_raw, tmp_path):
    trim.check_conditions(probe_plot(write_raw, tmp_path / "a.raw", 27.0, 1.2), trim.PRODUCTION)
    trim.check_conditions(probe_plot(write_raw, tmp_path / "b.raw", -40.0, 1.08), trim.Conditions(-40, 1.08))


@pytest.mark.parametrize("temp, supply", [
    (85.0, 1.2), (-40.0, 1.2), (27.0, 1.08), (27.0, 1.32), (27.0, 0.6), (54.0, 1.2), (-27.0, 1.2),
])
def test_other_conditions_fail(write_raw, tmp_path, temp, supply):
    plots = probe_plot(write_raw, tmp_path / "chain.raw", temp, supply)
    with pytest.raises(trim.SimulationError, match="cannot override"):
        trim.check_conditions(plots, trim.PRODUCTION)


@pytest.mark.parametrize("value", [27.5, np.nan])
def test_one_point_off_fails(write_raw, tmp_path, value):
    temp = np.full(61, 27.0)
    temp[30] = value
    with pytest.raises(trim.SimulationError, match="cannot override"):
        trim.check_conditions(probe_plot(write_raw, tmp_path / "chain.raw", temp, 1.2), trim.PRODUCTION)
    supply = np.full(61, 1.2)
    supply[30] = value
    with pytest.raises(trim.SimulationError, match="cannot override"):
        trim.check_conditions(probe_plot(write_raw, tmp_path / "supply.raw", 27.0, supply), trim.PRODUCTION)


def test_missing_probe_fails(write_raw, tmp_path):
    time = np.linspace(0, 60e-9, 61)
    plots = read_raw(write_raw(tmp_path / "chain.raw", [("Transient Analysis", {
        "time": time, trim.SUPPLY_PROBE: np.full_like(time, 1.2)})]))
    with pytest.raises(trim.SimulationError, match="cannot show"):
        trim.check_conditions(plots, trim.PRODUCTION)
    with pytest.raises(trim.SimulationError, match="no plot"):
        trim.check_conditions([], trim.PRODUCTION)


def probe_deck(folder):
    path = folder / "probe.sp"
    path.write_text("* probe of the conditions\n"
                    ".param c0=0 c1=0 c2=0 c3=1\n"
                    "Vsup sup 0 {vdd}\n"
                    "Rload sup 0 1k\n"
                    ".control\n"
                    "op\n"
                    "let op_temp = v(trim_temp)\n"
                    "let op_supply = v(sup)\n"
                    "write probe.raw op_temp op_supply\n"
                    ".endc\n"
                    ".end\n")
    return path


@pytest.mark.parametrize("late_line", [None, ".temp 85", ".param vdd=1.08"])
def test_ngspice_takes_the_deck_conditions_over_the_header(signoff_env, late_line):
    (signoff_env / "header.spice").write_text(".temp 85\n.param vdd=1.08\n")
    (signoff_env / "cells.spice").write_text("* no cells\n")
    deck_path = probe_deck(signoff_env)
    circuit, control = trim.split_control(deck_path)
    deck = trim.deck_circuit(deck_path, 8, conditions=trim.PRODUCTION)
    # a line after the deck's own stands for a header the deck cannot override
    if late_line:
        deck += late_line + "\n"
    trim.run_ngspice(deck + control, signoff_env / "run", "probe")
    plots = read_raw(signoff_env / "run" / "probe.raw")
    if late_line:
        with pytest.raises(trim.SimulationError, match="cannot override"):
            trim.check_conditions(plots, trim.PRODUCTION, ("op_temp", "op_supply"))
    else:
        trim.check_conditions(plots, trim.PRODUCTION, ("op_temp", "op_supply"))
        trim.check_conditions(plots, trim.Conditions(27, 1.2), ("op_temp", "op_supply"))
        with pytest.raises(trim.SimulationError):
            trim.check_conditions(plots, trim.Conditions(85, 1.08), ("op_temp", "op_supply"))


# band edges

def chain_record(f_rf, f_lo, f_if, gain, stop=60e-9):
    """A settled chain record: the gate tone at f_rf, the IF tone at f_if of the given gain, and LO leakage."""
    time = np.arange(0, stop + 1e-15, 2e-12)
    if_peak = 0.5 * chain_post.EMF_DIFF_PEAK * 10 ** (gain / 20)
    v_if = if_peak * np.cos(2 * np.pi * f_if * time + 0.4) + 0.02 * np.cos(2 * np.pi * f_lo * time)
    gate = 0.02 * np.sin(2 * np.pi * f_rf * time)
    flat = np.ones_like(time)
    return {
        "time": time, "v(if_p)": 0.9 + v_if / 2, "v(if_n)": 0.9 - v_if / 2,
        chain_post.GATE_P: 0.5 + gate / 2, chain_post.GATE_N: 0.5 - gate / 2,
        "i(vsup)": -15e-3 * flat, chain_post.LOAD_P: -1.1e-3 * flat, chain_post.LOAD_N: -1.1e-3 * flat,
        chain_post.SOURCE_P: 1.0e-3 * flat, chain_post.SOURCE_N: 1.0e-3 * flat,
    }


@pytest.mark.parametrize("name", ["gain_low_edge_db", "gain_high_edge_db"])
def test_band_edge_reads_its_own_if(write_raw, tmp_path, name):
    f_rf, f_lo = trim.BAND[name]
    assert abs(f_rf - f_lo) == pytest.approx(750e6)
    raw = write_raw(tmp_path / "chain.raw", [("Transient Analysis", chain_record(f_rf, f_lo, 750e6, 19.3))])
    figures = chain_post.chain_figures(raw, f_rf, f_lo, 750e6)
    assert figures["gain_db"] == pytest.approx(19.3, abs=0.1)
    assert figures["gain_db"] == pytest.approx(19.3, abs=0.02)
    gate_to_if = 20 * np.log10(0.5 * chain_post.EMF_DIFF_PEAK * 10 ** (19.3 / 20) / 0.02)
    assert figures["mixer_gain_db"] == pytest.approx(gate_to_if, abs=0.02)
    assert figures["idd_ma"] == pytest.approx(15.0, abs=1e-6)
    assert figures["iq_ma"] == pytest.approx(2.1, abs=1e-6)

    # the same record read at the centre's 700 MHz IF misses the tone
    assert abs(chain_post.chain_figures(raw, 5.2e9, 4.5e9, 700e6)["gain_db"] - 19.3) > 1.0


def test_centre_reads_700_mhz(write_raw, tmp_path):
    f_rf, f_lo = trim.BAND["gain_db"]
    raw = write_raw(tmp_path / "chain.raw", [("Transient Analysis", chain_record(f_rf, f_lo, 700e6, 21.1))])
    assert chain_post.chain_figures(raw, f_rf, f_lo, 700e6)["gain_db"] == pytest.approx(21.1, abs=0.02)
    assert abs(chain_post.chain_figures(raw, 5.15e9, 4.4e9, 750e6)["gain_db"] - 21.1) > 1.0


def test_band_frequencies():
    assert trim.BAND == {"gain_db": (5.2e9, 4.5e9), "gain_low_edge_db": (5.15e9, 4.4e9),
                         "gain_high_edge_db": (5.35e9, 4.6e9)}


@pytest.mark.parametrize("f_rf, f_lo, f_if", [(5.15e9, 4.4e9, 700e6), (5.35e9, 4.6e9, 1.5e9), (5.2e9, 4.4e9, 750e6)])
def test_if_that_the_tones_do_not_give_fails(write_raw, tmp_path, f_rf, f_lo, f_if):
    raw = write_raw(tmp_path / "chain.raw", [("Transient Analysis", chain_record(5.15e9, 4.4e9, 750e6, 19.3))])
    with pytest.raises(ValueError, match="give no IF"):
        chain_post.chain_figures(raw, f_rf, f_lo, f_if)


def test_window_holds_whole_if_periods():
    start = chain_post.whole_window(750e6, 60e-9)
    assert (60e-9 - start) * 750e6 == pytest.approx(8, abs=1e-9)
    assert chain_post.whole_window(700e6, 60e-9) == pytest.approx(50e-9, abs=1e-15)
    assert (60e-9 - chain_post.whole_window(5.15e9, 60e-9, 60e-9 - start)) * 5.15e9 == pytest.approx(55, abs=1e-9)


def test_trimmed_record_at_the_tester_conditions_is_the_search_run(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    search = trim.Search(7, 2, {}, {})
    assert trim.trimmed_record(tmp_path, search) == tmp_path / "search_step2"


def test_trimmed_record_elsewhere_is_the_corner_run(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    search = trim.Search(7, 2, {}, {})
    assert trim.trimmed_record(tmp_path, search) == tmp_path / "chain_gain"
