import math
import sys
from pathlib import Path

import numpy as np
import pytest

from rfmeas.noise import BOLTZMANN

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "sweeps"))

import chain_noise  # noqa: E402
from chain_noise import (chain_nf_db, emf_conversion_gain, estimate, external_density_at_if,  # noqa: E402
                         load_density_at_if, mixer_density, referred, share, source_density)

SOURCE = 4 * BOLTZMANN * 290.0 * 100.0
T0_C = 290.0 - 273.15


def test_source_density_is_that_of_100_ohm_at_290_kelvin():
    assert source_density() == pytest.approx(SOURCE, rel=1e-12)


def test_noiseless_stage_adds_nothing():
    gates = 0.7 * SOURCE
    assert mixer_density(gates, gates) == 0
    assert chain_nf_db([gates, mixer_density(gates, gates), 0.0]) == pytest.approx(10 * math.log10(1.7))


def test_3db_stage_after_unity_gain():
    # after unity gain
    assert share(referred(SOURCE, 1.0)) == pytest.approx(1.0)
    assert chain_nf_db([referred(SOURCE, 1.0)]) == pytest.approx(10 * math.log10(2), abs=1e-9)
    # after 20 dB of gain
    assert share(referred(SOURCE, 10.0)) == pytest.approx(0.01)
    # at the tails, both sidebands
    assert share(mixer_density(0.5 * SOURCE + SOURCE, 0.5 * SOURCE)) == pytest.approx(2.0)


def test_open_if_load_is_two_resistors_in_series():
    side = 250.0
    expected = 4 * BOLTZMANN * 290.0 * 2 * side
    assert load_density_at_if(side, 2 * side, T0_C) == pytest.approx(expected, rel=1e-12)
    assert external_density_at_if(1000.0, 1000.0, T0_C) == pytest.approx(4 * BOLTZMANN * 290.0 * 1000.0)


def test_conversion_gain_is_over_half_the_emf():
    assert emf_conversion_gain(20 * math.log10(2)) == pytest.approx(1.0)


@pytest.mark.parametrize("call", [
    lambda: referred(float("nan"), 1.0),
    lambda: referred(1e-18, 0.0),
    lambda: referred(-1e-18, 1.0),
    lambda: mixer_density(0.5 * SOURCE, SOURCE),
    lambda: load_density_at_if(0.0, 250.0, 27),
    lambda: emf_conversion_gain(float("inf")),
    lambda: chain_nf_db([SOURCE, float("nan")]),
])
def test_garbled_numbers_fail(call):
    with pytest.raises(ValueError):
        call()


def test_missing_figure_leaves_the_corner_unmeasured():
    result = estimate("tt", {"code": 7, "gain_db": 23.0}, {"code": 7, "gate_input_v2": SOURCE})
    assert "chain_nf" not in result
    assert "no" in result["notes"][0]
    assert "chain_nf" not in estimate("tt", {}, {})


# post on synthetic raw files

def write_run(folder, write_raw, tail_gain=4.0, drop=(), extra=None):
    (folder / "run.sp").write_text("* synthetic\n.param c0=1 c1=1 c2=1 c3=0\n")
    (folder / "run.log").write_text("load_p_ohm = 2.5e+02\nload_n_ohm = 2.5e+02\n")
    density = {"inoise_spectrum": "voltage-density", "onoise_spectrum": "voltage-density"}

    def ac(name, freq, pairs):
        vectors = {"frequency": np.array([freq + 0j])}
        for (plus, minus), gain in pairs:
            vectors[plus], vectors[minus] = np.array([gain / 2 + 0j]), np.array([-gain / 2 + 0j])
        write_raw(folder / f"{name}.raw", [("AC Analysis", vectors)])

    def noise(name, freq, input_v2, gain, extra=None, kinds=None):
        vectors = {"frequency": np.array([freq]), "inoise_spectrum": np.array([math.sqrt(input_v2)]),
                   "onoise_spectrum": np.array([math.sqrt(input_v2) * gain])}
        vectors.update(extra or {})
        types = {**density, **{name: "voltage-density" for name in extra or {}}, **(kinds or {})}
        write_raw(folder / f"{name}.raw", [("Noise Spectral Density Curves", vectors)], types)

    # AC gains
    ac("chain_noise_ac", 5.2e9, [(chain_noise.TANK, 2.0), (chain_noise.GATES, 3.0), (chain_noise.TAILS, 4.0)])
    ac("chain_noise_ac_image", 3.8e9, [(chain_noise.GATES, 1.0), (chain_noise.TAILS, 1.0)])
    ac("chain_noise_if_ac", 7e8, [(chain_noise.IF_NODES, 250.0)])

    # input-referred noise
    noise("chain_noise_tank", 5.2e9, 0.5 * SOURCE, 2.0)
    noise("chain_noise_gate", 5.2e9, SOURCE, 3.0)
    noise("chain_noise_tail", 5.2e9, 1.5 * SOURCE, tail_gain)
    noise("chain_noise_gate_image", 3.8e9, SOURCE, 1.0)
    noise("chain_noise_tail_image", 3.8e9, 2 * SOURCE, 1.0)

    # IF noise parts
    # each load gives kT R at the IF when R and the IF impedance are both 250 Ohm
    side = math.sqrt(BOLTZMANN * 300.15 * 250.0)
    loads = {name: np.array([side]) for name in chain_noise.LOADS}
    loads[chain_noise.EXTERNAL] = np.array([1e-9])
    # each IF source gives 2e-18 V^2/Hz in two parts of 1.5e-18 and 0.5e-18, each loop device 1e-18
    for name in chain_noise.IF_SOURCES:
        loads[name] = np.array([math.sqrt(2e-18)])
        loads[f"{name}_id"] = np.array([math.sqrt(1.5e-18)])
        loads[f"{name}_flicker"] = np.array([math.sqrt(0.5e-18)])
    for name in chain_noise.LOOP:
        loads[name] = np.array([1e-9])
    # the kit's resistors list their parts with the noise source as the type
    resistor = next(name for name in chain_noise.LOOP if name.endswith(".nr1"))
    kinds = {f"{resistor}_body#1": "1/f", f"{resistor}_body#2": "thermal"}
    loads[f"{resistor}_body#1"] = np.array([0.6e-9])
    loads[f"{resistor}_body#2"] = np.array([0.8e-9])
    for name in drop:
        del loads[name]
    loads.update(extra or {})
    noise("chain_noise_if", 7e8, 1.0, 4e-9, loads, kinds)


def post_figures(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    chain_noise.post(folder)
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        printed[name] = float(value)
    return printed


def test_post_of_a_known_run(tmp_path, write_raw, monkeypatch, capsys):
    write_run(tmp_path, write_raw)
    printed = post_figures(tmp_path, monkeypatch, capsys)
    assert printed["code"] == 7
    assert printed["gate_nf_db"] == pytest.approx(10 * math.log10(2), abs=1e-3)
    assert printed["tail_input_v2"] == pytest.approx(1.5 * SOURCE, rel=1e-5)
    assert printed["load_noise_ratio"] == pytest.approx(1.0, abs=1e-3)
    # at 3.8 GHz the gates hold SOURCE, plus the source's own SOURCE, over a tail gain of 4 at 5.2 GHz
    assert printed["upstream_image_v2"] == pytest.approx(2 * SOURCE / 16, rel=1e-5)
    assert printed["mixer_image_v2"] == pytest.approx(SOURCE / 16, rel=1e-5)
    assert printed["sources_if_v2"] == pytest.approx(4e-18, rel=1e-5)
    assert printed["loop_if_v2"] == pytest.approx(len(chain_noise.LOOP) * 1e-18, rel=1e-5)


def test_post_fails_on_a_garbled_or_missing_run(tmp_path, write_raw, monkeypatch, capsys):
    write_run(tmp_path, write_raw, tail_gain=5.0)
    with pytest.raises(ValueError, match="differs"):
        post_figures(tmp_path, monkeypatch, capsys)
    write_run(tmp_path, write_raw)
    (tmp_path / "chain_noise_if_ac.raw").unlink()
    with pytest.raises(ValueError, match="cannot read"):
        post_figures(tmp_path, monkeypatch, capsys)


def test_post_fails_on_a_missing_device_or_parts_that_do_not_add_up(tmp_path, write_raw, monkeypatch, capsys):
    write_run(tmp_path, write_raw, drop=[chain_noise.LOOP[-1]])
    with pytest.raises(ValueError, match=f"{chain_noise.LOOP[-1].split('.')[3]}.*not found"):
        post_figures(tmp_path, monkeypatch, capsys)
    write_run(tmp_path, write_raw, drop=[chain_noise.IF_SOURCES[0]])
    with pytest.raises(ValueError, match="xms_p.*not found"):
        post_figures(tmp_path, monkeypatch, capsys)
    write_run(tmp_path, write_raw, extra={f"{chain_noise.IF_SOURCES[1]}_id": np.array([math.sqrt(3e-18)])})
    with pytest.raises(ValueError, match="add up"):
        post_figures(tmp_path, monkeypatch, capsys)


def figures_of_a_corner(sources, loop):
    return {"code": 7, "lna_nf_db": 2.0, "gate_nf_db": 2.5, "gate_input_v2": 0.5 * SOURCE,
            "tail_input_v2": 0.6 * SOURCE, "mixer_image_v2": 0.05 * SOURCE, "upstream_image_v2": 0.1 * SOURCE,
            "load_ohm": 250.0, "if_ohm": 250.0, "load_if_v2": 0.4 * SOURCE, "external_if_v2": 0.0,
            "load_noise_ratio": 1.0, "sources_if_v2": sources, "loop_if_v2": loop, "if_rest_v2": 0.0}


def test_if_sources_and_loop_are_shares_through_the_conversion_gain():
    # 20 dB over half the EMF is a gain of 5 from the whole EMF, so a density of 25 x SOURCE at the IF is 1
    trim = {"code": 7, "gain_db": 20.0}
    result = estimate("tt", trim, figures_of_a_corner(25 * 0.3 * SOURCE, 25 * 0.1 * SOURCE))
    assert result["notes"] == []
    assert result["sources"] == pytest.approx(0.3, rel=1e-9)
    assert result["loop"] == pytest.approx(0.1, rel=1e-9)
    assert result["load"] == pytest.approx(0.4 / 25, rel=1e-9)
    # 0.5 ahead of the gates, 2 x 0.1 at the tails, then the IF load, the sources and the loop
    factor = 1 + 0.5 + 0.2 + 0.4 / 25 + 0.3 + 0.1
    assert result["chain_nf"] == pytest.approx(10 * math.log10(factor), abs=1e-9)
    assert result["chain_image_nf"] == pytest.approx(10 * math.log10(factor + 0.1), abs=1e-9)
    swapped = estimate("tt", trim, figures_of_a_corner(25 * 0.1 * SOURCE, 25 * 0.3 * SOURCE))
    assert (swapped["sources"], swapped["loop"]) == pytest.approx((0.1, 0.3), rel=1e-9)
    assert swapped["chain_nf"] == pytest.approx(result["chain_nf"], abs=1e-12)


@pytest.mark.parametrize("sources, loop", [(None, 1e-18), (1e-18, None), (float("nan"), 1e-18), (1e-18, -1e-18)])
def test_missing_or_garbled_if_terms_leave_the_corner_unmeasured(sources, loop):
    figures = figures_of_a_corner(sources, loop)
    figures = {name: value for name, value in figures.items() if value is not None}
    result = estimate("tt", {"code": 7, "gain_db": 20.0}, figures)
    assert "chain_nf" not in result and "sources" not in result
    assert result["notes"]


def test_loop_devices_come_from_the_netlist():
    names = {name.split(".", 2)[2] for name in chain_noise.LOOP}
    assert "xload.xma1.nsg13_lv_nmos" in names
    assert "xload.xrref.nr1" in names
    assert {"xbias.xmn2.nsg13_lv_nmos", "xbias.xmn3.nsg13_lv_nmos"} <= names
    # the IF load's own resistors and sources are counted apart, and nothing else of the bias
    assert not set(chain_noise.LOOP) & set(chain_noise.IF_SOURCES + chain_noise.LOADS)
    assert not any(".xbias.xmc" in name or ".xbias.xmn0" in name for name in chain_noise.LOOP)
