import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PORTS = ROOT / "benches" / "ports.sp"
sys.path.insert(0, str(ROOT / "benches"))

from startup_post import deck_params  # noqa: E402

LISTED = re.compile(r"^\s*\d+\s*:\s*([vre]\S*)\s+(\S+)\s+(\S+)", re.IGNORECASE)


def port_elements(tmp_path, params):
    """Each port element that ngspice keeps under the deck's settings, with its two nodes."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH; the port tests cannot run")
    deck = tmp_path / "ports.sp"
    deck.write_text(f"* ports\n{PORTS.read_text()}\n{params}\n"
                    "Rload_rf_p rf_p 0 1k\nRload_rf_n rf_n 0 1k\nRload_lo_p lo_p 0 1k\nRload_lo_n lo_n 0 1k\n"
                    ".control\nlisting expand\n.endc\n.end\n")
    result = subprocess.run([ngspice, "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    elements = {}
    for line in result.stdout.splitlines():
        found = LISTED.match(line)
        if found and not found.group(1).lower().startswith("rload"):
            elements[found.group(1).lower()] = (found.group(2).lower(), found.group(3).lower())
    if not elements:
        pytest.fail(f"ngspice listed no port elements:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return elements


LO_ON = {"vlo_p": ("los_p", "0"), "vlo_n": ("los_n", "0"), "rlo_p": ("los_p", "lo_p"), "rlo_n": ("los_n", "lo_n")}
LO_TERMINATED = {"rlo_p": ("lo_p", "0"), "rlo_n": ("lo_n", "0")}
RF_SOURCE = {"rrf_p": ("rfs_p", "rf_p"), "rrf_n": ("rfs_n", "rf_n")}


@pytest.mark.parametrize("params, expected", [
    ("", {"vrf_p": ("rfs_p", "0"), "vrf_n": ("rfs_n", "0"), **RF_SOURCE, **LO_ON}),
    (".param rf_source=0 lo_on=0", {"rrf_p": ("rf_p", "0"), "rrf_n": ("rf_n", "0"), **LO_TERMINATED}),
    (".param rf_tones=2", {"vrf_p": ("rfs_p", "rfm_p"), "vrf2_p": ("rfm_p", "0"), "vrf_n": ("rfs_n", "rfm_n"),
                           "vrf2_n": ("rfm_n", "0"), **RF_SOURCE, **LO_ON}),
    (".param rf_source=2 lo_on=0", {"vemf": ("emf", "0"), "erf_p": ("rfs_p", "0"), "erf_n": ("rfs_n", "0"),
                                    **RF_SOURCE, **LO_TERMINATED}),
    (".param rf_source=3 lo_on=0", LO_TERMINATED),
])
def test_each_setting_gives_its_own_port_elements(tmp_path, params, expected):
    assert port_elements(tmp_path, params) == expected


def test_chain_frequencies_are_the_defaults():
    values = deck_params(PORTS)
    assert (values["f_rf"], values["f_lo"], values["f_rf2"]) == ("5.2g", "4.5g", "5.22g")


@pytest.mark.parametrize("deck", ["chain", "match", "noise", "offset", "startup", "stability", "register_load",
                                  "twotone"])
def test_decks_take_their_ports_from_the_bench(deck):
    text = (ROOT / "benches" / f"{deck}.sp").read_text()
    assert ".include benches/rx_bench.sp" in text
    assert not re.search(r"^(Vlo|Rlo|Vrf|Rrf|Cpad)\w*\s", text, re.MULTILINE | re.IGNORECASE)
