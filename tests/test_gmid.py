import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sizing"))

import gmid  # noqa: E402

CORNER = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 27.0}
GRID = {"lengths": [0.13], "drain_voltages": [0.4], "source_bulk_voltages": [0.0, 0.3]}
# four gate steps from VGS_MIN
VGS_MAX = gmid.VGS_MIN + 3 * gmid.VGS_STEP
NAMES = [f"@n.x{device_type[0]}.nsg13_lv_{device_type}[{quantity}]"
         for device_type in gmid.TYPES for quantity in gmid.QUANTITIES]


def device_values(ids, gm, vsb):
    values = {"ids": ids, "gm": gm, "gds": 1e-6, "cgs": 1e-15, "cgg": 2e-15, "cgsol": 1e-16,
              "cgdol": 1e-16, "vds": 0.4, "vsb": vsb, "l": 0.13e-6, "w": 10e-6}
    return [values[quantity] for quantity in gmid.QUANTITIES]


def sweep_file(path, pmos_gm):
    """Two sweeps (VSB 0 and 0.3 V); pmos_gm gives the PMOS gm of the 0.3 V sweep at each step."""
    lines = []
    for vsb, gms in ((0.0, [1e-6] * 4), (0.3, pmos_gm)):
        lines.append("v-sweep " + " ".join(NAMES))
        for step, gm in enumerate(gms):
            vgs = gmid.VGS_MIN + step * gmid.VGS_STEP
            row = [vgs] + device_values(1e-6 * (step + 1), 1e-6, vsb) + device_values(1e-6 * (step + 1), gm, vsb)
            lines.append(" ".join(f"{value:.8e}" for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def test_source_bulk_voltage_is_kept(tmp_path):
    rows = gmid.parse_sweep(sweep_file(tmp_path / "sweep.txt", [1e-6] * 4), CORNER, GRID, VGS_MAX)
    assert [row["vsb"] for row in rows["pmos"]] == [0.0] * 4 + [0.3] * 4
    assert [row["vgs"] for row in rows["nmos"][4:]] == pytest.approx([0.1, 0.102, 0.104, 0.106])


def test_leakage_floor_is_dropped_only_where_a_sweep_starts(tmp_path):
    rows = gmid.parse_sweep(sweep_file(tmp_path / "sweep.txt", [-1e-13, 0.0, 1e-6, 1e-6]), CORNER, GRID, VGS_MAX)
    assert len(rows["nmos"]) == 8
    assert [row["vgs"] for row in rows["pmos"] if row["vsb"] == 0.3] == pytest.approx([0.104, 0.106])

    with pytest.raises(gmid.SweepError, match="pmos ID, gm or gds not positive at VGS 0.104"):
        gmid.parse_sweep(sweep_file(tmp_path / "sweep.txt", [1e-6, 1e-6, -1e-13, 1e-6]), CORNER, GRID, VGS_MAX)
    with pytest.raises(gmid.SweepError, match="VSB 0.3 V has 4 points, expected 4, 3 of them below"):
        gmid.parse_sweep(sweep_file(tmp_path / "sweep.txt", [-1e-13, -1e-13, -1e-13, 1e-6]), CORNER, GRID, VGS_MAX)


def test_missing_source_bulk_sweep_fails(tmp_path):
    grid = dict(GRID, source_bulk_voltages=[0.0, 0.3, 0.6])
    with pytest.raises(gmid.SweepError, match="VSB 0.6 V has 0 points, expected 4"):
        gmid.parse_sweep(sweep_file(tmp_path / "sweep.txt", [1e-6] * 4), CORNER, grid, VGS_MAX)
