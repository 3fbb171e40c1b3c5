import numpy as np
import pytest

from autia import rawfile
from autia.rawfile import RawFileError
from conftest import write_raw

R = 1e3
C = 1e-12
TAU = R * C
BOLTZMANN = 1.380649e-23
KELVIN = 300.15

FILES = ["rc_binary.raw", "rc_ascii.raw"]


def ramp_response(t, rise):
    t = np.maximum(t, 0)
    return (t - TAU * (1 - np.exp(-t / TAU))) / rise


def pulse_response(t):
    return ramp_response(t - 1e-9, 0.1e-9) - ramp_response(t - 1.1e-9, 0.1e-9)


# NGSPICE FILES

@pytest.mark.parametrize("name", FILES)
def test_plots_and_names(cases, name):
    plots = rawfile.read(cases / name)
    assert [plot.name for plot in plots] == [
        "Operating Point", "Transient Analysis", "AC Analysis", "Noise Spectral Density Curves",
    ]
    assert [plot.is_complex for plot in plots] == [False, False, True, False]
    assert plots[0].points == 1
    assert "V(OUT)" in plots[1] and "time" in plots[1]
    assert plots[1].names[0] == "time"


@pytest.mark.parametrize("name", FILES)
def test_transient_real(cases, name):
    tran = rawfile.read(cases / name)[1]
    time = tran["TIME"]
    assert time[0] == 0 and time[-1] == pytest.approx(8e-9)
    assert np.all(np.diff(time) > 0)
    assert np.max(np.abs(tran["v(out)"] - pulse_response(time))) < 2e-3
    late = time > 1.1e-9
    assert np.allclose(tran["v(in)"][late], 1.0)
    current = -(tran["v(in)"] - tran["v(out)"]) / R
    assert np.allclose(tran["i(v1)"], current, atol=1e-9)


@pytest.mark.parametrize("name", FILES)
def test_ac_complex(cases, name):
    ac = rawfile.read(cases / name)[2]
    freq = ac["frequency"]
    assert not np.iscomplexobj(freq)
    assert freq[0] == pytest.approx(1e6) and freq[-1] == pytest.approx(1e10)
    assert len(freq) == 21
    expected = 1 / (1 + 2j * np.pi * freq * TAU)
    assert np.allclose(ac["v(out)"], expected, rtol=1e-9, atol=1e-12)
    assert np.iscomplexobj(ac["v(out)"])


@pytest.mark.parametrize("name", FILES)
def test_noise_spectrum(cases, name):
    noise = rawfile.read(cases / name)[3]
    freq = noise["frequency"]
    thermal = np.sqrt(4 * BOLTZMANN * KELVIN * R)
    expected = thermal / np.abs(1 + 2j * np.pi * freq * TAU)
    assert np.allclose(noise["onoise_spectrum"], expected, rtol=1e-3)
    assert np.allclose(noise["inoise_spectrum"], thermal, rtol=1e-3)


def test_binary_equals_ascii(cases):
    binary, ascii = (rawfile.read(cases / name) for name in FILES)
    for one, other in zip(binary, ascii):
        for name in one.names:
            assert np.allclose(one[name], other[name], rtol=1e-12, atol=0)


# WRITER ROUND TRIP

@pytest.mark.parametrize("binary", [True, False])
def test_round_trip(tmp_path, binary):
    freq = np.logspace(6, 9, 7)
    h = 1 / (1 + 1j * freq / 1e8)
    time = np.linspace(0, 1e-6, 11)
    path = write_raw(tmp_path / "two.raw",
                     ("AC Analysis", {"frequency": freq, "vdiff": h}),
                     ("Transient Analysis", {"time": time, "ibias": 1e-5 + 0 * time}),
                     binary=binary)
    ac, tran = rawfile.read(path)
    # ascii keeps 16 digits, as ngspice writes it
    assert np.allclose(ac["frequency"], freq, rtol=1e-14, atol=0)
    assert np.allclose(ac["VDIFF"], h, rtol=1e-14, atol=0)
    assert np.iscomplexobj(ac["vdiff"]) and not np.iscomplexobj(tran["ibias"])
    assert np.allclose(tran["ibias"], 1e-5, rtol=1e-14, atol=0)


# DAMAGED FILES

@pytest.mark.parametrize("name", FILES)
def test_truncated_data(cases, tmp_path, name):
    blob = (cases / name).read_bytes()
    cut = tmp_path / name
    cut.write_bytes(blob[:-40])
    with pytest.raises(RawFileError, match="truncated") as caught:
        rawfile.read(cut)
    assert str(cut) in str(caught.value)


@pytest.mark.parametrize("name", FILES)
def test_truncated_header(cases, tmp_path, name):
    blob = (cases / name).read_bytes()
    start = blob.index(b"Plotname: AC Analysis")
    cut = tmp_path / name
    cut.write_bytes(blob[:start + 30])
    with pytest.raises(RawFileError, match="truncated header"):
        rawfile.read(cut)


def test_truncated_last_value(cases, tmp_path):
    blob = (cases / "rc_ascii.raw").read_bytes().rstrip()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(blob[:-5])
    with pytest.raises(RawFileError, match="truncated"):
        rawfile.read(cut)


def test_points_beyond_header(cases, tmp_path):
    blob = (cases / "rc_binary.raw").read_bytes()
    bad = tmp_path / "bad.raw"
    bad.write_bytes(blob.replace(b"No. Points: 21", b"No. Points: 20", 1))
    with pytest.raises(RawFileError, match="garbled"):
        rawfile.read(bad)


@pytest.mark.parametrize("old, new, message", [
    (b"Flags: complex", b"Flags: imaginary", "flags"),
    (b"Flags: real", b"Flags: real forward", "flags"),
    (b"No. Variables: 4", b"No. Variables: four", "No. Variables"),
    (b"Plotname: Transient", b"Plot name Transient", "garbled header"),
    (b"\t2\tv(out)\tvoltage", b"\t2\tv(out)", "garbled variable"),
    (b"Binary:", b"Data:", "Binary:"),
])
def test_garbled_header(cases, tmp_path, old, new, message):
    blob = (cases / "rc_binary.raw").read_bytes()
    assert old in blob
    bad = tmp_path / "bad.raw"
    bad.write_bytes(blob.replace(old, new, 1))
    with pytest.raises(RawFileError, match=message):
        rawfile.read(bad)


def test_garbage(tmp_path):
    bad = tmp_path / "bad.raw"
    bad.write_bytes(bytes(range(256)) * 4)
    with pytest.raises(RawFileError, match="bad.raw"):
        rawfile.read(bad)


def test_empty(tmp_path):
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    with pytest.raises(RawFileError, match="empty"):
        rawfile.read(empty)


def test_missing_file(tmp_path):
    with pytest.raises(RawFileError, match="no such file") as caught:
        rawfile.read(tmp_path / "absent.raw")
    assert "absent.raw" in str(caught.value)


def test_missing_vector(cases):
    tran = rawfile.read(cases / "rc_binary.raw")[1]
    with pytest.raises(RawFileError, match="vdiff") as caught:
        tran["vdiff"]
    assert "rc_binary.raw" in str(caught.value)


# NGSPICE NAMES

def test_wrapped_names(cases):
    tran = rawfile.read(cases / "rc_binary.raw")[1]
    assert np.array_equal(tran["out"], tran["v(out)"])
    assert np.array_equal(tran["V1"], tran["i(v1)"])
    bias = rawfile.read(cases / "bench" / "bias.raw")[0]
    assert bias.names == ["time", "i(ibias)", "vcm", "margin_cg", "margin_dummy", "margin_ref", "vin",
                          "vout"]
    assert "ibias" in bias and np.allclose(bias["ibias"], 10e-6, rtol=1e-9)


def test_wrapped_name_ambiguous(tmp_path):
    time = np.linspace(0, 1, 3)
    path = write_raw(tmp_path / "both.raw", ("Transient Analysis", {
        "time": time, "v(x)": time, "i(x)": 2 * time}))
    plot = rawfile.read(path)[0]
    assert "x" not in plot
    with pytest.raises(RawFileError, match="no vector 'x'"):
        plot["x"]
