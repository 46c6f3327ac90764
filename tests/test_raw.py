import numpy as np
import pytest

from rfmeas.raw import RawFileError, find_plot, read_raw

POLE_HZ = 1e6


@pytest.fixture
def rc_files(run_ngspice):
    folder = run_ngspice("raw_rc.cir")
    return {"binary": folder / "rc_binary.raw", "ascii": folder / "rc_ascii.raw"}


@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_good_file_reads_known_values(rc_files, kind):
    plots = read_raw(rc_files[kind])
    assert [plot.name for plot in plots] == ["Operating Point", "Transient Analysis", "AC Analysis"]

    op = find_plot(plots, "operating")
    assert op.vector("v(in)")[0] == pytest.approx(1.0, abs=1e-12)
    assert op.vector("out")[0] == pytest.approx(0.75, abs=1e-12)
    assert op.vector("I(V1)")[0] == pytest.approx(-2.5e-4, rel=1e-9)

    tran = find_plot(plots, "Transient")
    time = tran.vector("time")
    assert not tran.is_complex
    assert tran.n_points == len(time) > 10
    assert time[-1] == pytest.approx(1e-9, rel=1e-9)
    np.testing.assert_allclose(tran.vector("V(IN)"), time / 1e-9, atol=1e-9)

    ac = find_plot(plots, "AC")
    assert ac.is_complex and ac.flags == "complex"
    assert ac.variables == ["frequency", "v(in)", "v(out)", "i(v1)"]
    frequency = ac.scale
    np.testing.assert_allclose(frequency, [1e6, 2e6, 3e6])
    expected = 0.75 / (1 + 1j * frequency / POLE_HZ)
    np.testing.assert_allclose(ac.vector("v(out)"), expected, rtol=1e-6)
    assert ac.vector("v(out)")[0].imag == pytest.approx(-0.375, rel=1e-6)


def test_binary_and_ascii_agree(rc_files):
    binary = read_raw(rc_files["binary"])
    ascii = read_raw(rc_files["ascii"])
    for left, right in zip(binary, ascii, strict=True):
        assert left.variables == right.variables
        for name in left.variables:
            np.testing.assert_allclose(left.data[name], right.data[name], rtol=1e-14, atol=0)


def test_missing_vector_and_plot_are_named(rc_files):
    plots = read_raw(rc_files["binary"])
    with pytest.raises(RawFileError, match=r"v\(nowhere\)"):
        find_plot(plots, "AC").vector("v(nowhere)")
    with pytest.raises(RawFileError, match="Noise Spectral"):
        find_plot(plots, "Noise Spectral")


# Damaged files

def _cut(source, target, keep):
    data = source.read_bytes()
    target.write_bytes(data[:keep] if keep >= 0 else data[:len(data) + keep])
    return target


def test_missing_file(tmp_path):
    path = tmp_path / "absent.raw"
    with pytest.raises(RawFileError, match="absent.raw"):
        read_raw(path)


def test_empty_file(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(RawFileError, match=r"empty\.raw.*empty"):
        read_raw(path)


@pytest.mark.parametrize("kind, marker", [("binary", b"Binary:\n"), ("ascii", b"Values:\n")])
def test_header_without_data(rc_files, tmp_path, kind, marker):
    data = rc_files[kind].read_bytes()
    path = _cut(rc_files[kind], tmp_path / "header_only.raw", data.index(marker) + len(marker))
    with pytest.raises(RawFileError, match=r"header_only\.raw.*Operating Point.*header without data"):
        read_raw(path)


def test_header_cut_short(rc_files, tmp_path):
    data = rc_files["binary"].read_bytes()
    path = _cut(rc_files["binary"], tmp_path / "short_header.raw", data.index(b"Variables:"))
    with pytest.raises(RawFileError, match=r"short_header\.raw.*ends before its data"):
        read_raw(path)


def test_unparsable_header(tmp_path):
    path = tmp_path / "garbled.raw"
    path.write_bytes(b"this is not a raw file\nBinary:\n")
    with pytest.raises(RawFileError, match=r"garbled\.raw.*cannot parse header"):
        read_raw(path)


def test_binary_missing_last_point(rc_files, tmp_path):
    point_bytes = 4 * 2 * 8
    path = _cut(rc_files["binary"], tmp_path / "short.raw", -point_bytes)
    with pytest.raises(RawFileError, match=r"short\.raw.*'AC Analysis' is truncated.*declares 3 points, holds 2 whole points$"):
        read_raw(path)


def test_binary_partial_point(rc_files, tmp_path):
    path = _cut(rc_files["binary"], tmp_path / "partial.raw", -5)
    with pytest.raises(RawFileError, match=r"partial\.raw.*truncated.*2 whole points and 59 bytes"):
        read_raw(path)


def test_binary_cut_inside_middle_plot(rc_files, tmp_path):
    data = rc_files["binary"].read_bytes()
    second = data.index(b"Binary:\n", data.index(b"Transient")) + len(b"Binary:\n")
    path = _cut(rc_files["binary"], tmp_path / "middle.raw", second + 100)
    with pytest.raises(RawFileError, match=r"middle\.raw.*'Transient Analysis' is truncated"):
        read_raw(path)


def test_binary_understated_point_count(rc_files, tmp_path):
    data = rc_files["binary"].read_bytes()
    ac = data.index(b"AC Analysis")
    count = data.index(b"No. Points: 3", ac)
    path = tmp_path / "miscounted.raw"
    path.write_bytes(data[:count] + b"No. Points: 2" + data[count + 13:])
    with pytest.raises(RawFileError, match=r"miscounted\.raw.*'AC Analysis' is followed by"):
        read_raw(path)


def test_ascii_missing_last_point(rc_files, tmp_path):
    text = rc_files["ascii"].read_bytes()
    last = text.rindex(b"\n 2\t")
    path = _cut(rc_files["ascii"], tmp_path / "short.raw", last + 1)
    with pytest.raises(RawFileError, match=r"short\.raw.*'AC Analysis' is truncated.*holds 2 whole points$"):
        read_raw(path)


def test_ascii_partial_point(rc_files, tmp_path):
    text = rc_files["ascii"].read_bytes().rstrip()
    path = _cut(rc_files["ascii"], tmp_path / "partial.raw", text.rindex(b"\n"))
    with pytest.raises(RawFileError, match=r"partial\.raw.*truncated.*2 whole points and a partial point"):
        read_raw(path)


# Names listed twice

DEVICE = "onoise_n.xm1.nsg13_lv_nmos"
FLICKER = f"{DEVICE}_flicker"


@pytest.fixture
def device_noise(run_ngspice):
    folder = run_ngspice("noise_nmos.cir", kit=True)
    return {kind: find_plot(read_raw(folder / name), "Noise Spectral")
            for kind, name in (("binary", "noise_nmos.raw"), ("ascii", "noise_nmos_ascii.raw"))}


@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_repeated_names_are_numbered(device_noise, kind):
    plot = device_noise[kind]
    assert plot.variables.count(f"{FLICKER}#1") == plot.variables.count(f"{FLICKER}#2") == 1
    assert FLICKER not in plot.variables
    assert plot.variables.index(f"{FLICKER}#2") == plot.variables.index(f"{FLICKER}#1") + 1
    assert plot.vector_type(f"{FLICKER}#2") == "voltage-density"

    # Both listings kept: the parts add up to the device total in power
    parts = [name for name in plot.variables if name.startswith(f"{DEVICE}_")]
    total = sum(plot.vector(name) ** 2 for name in parts)
    np.testing.assert_allclose(total, plot.vector(DEVICE) ** 2, rtol=1e-9)
    flicker = plot.vector(f"{FLICKER}#1") ** 2 + plot.vector(f"{FLICKER}#2") ** 2
    assert flicker[0] > 0.5 * total[0]


def test_repeated_name_lookup_is_ambiguous(device_noise):
    plot = device_noise["binary"]
    with pytest.raises(RawFileError, match=r"listed 2 times.*flicker#1, .*flicker#2"):
        plot.vector(FLICKER)
    with pytest.raises(RawFileError, match="listed 2 times"):
        plot.vector(FLICKER.upper())
    np.testing.assert_array_equal(plot.vector(f"{FLICKER}#1"), plot.data[f"{FLICKER}#1"])


def test_repeated_scale_raises(rc_files, tmp_path):
    text = rc_files["ascii"].read_bytes()
    path = tmp_path / "two_scales.raw"
    path.write_bytes(text.replace(b"\t1\tv(in)\tvoltage", b"\t1\ttime\tvoltage", 1))
    with pytest.raises(RawFileError, match=r"two_scales\.raw.*scale 'time' twice"):
        read_raw(path)
