"""Raw-file reader tests"""

import pathlib
import shutil
import subprocess

import numpy as np
import pytest

from rawfile import RawFileError, read_plots, read_raw

CASES = pathlib.Path(__file__).resolve().parent / "cases"
DECKS = ["rawfile_rc.cir", "rawfile_names.cir"]


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    """Write the raw files of both test networks with ngspice, so that no waveform is kept in the tree."""
    folder = tmp_path_factory.mktemp("raw")
    for deck in DECKS:
        shutil.copy(CASES / deck, folder)
        print(f"rawfile: ngspice -b {deck}")
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=60)
        assert result.returncode == 0, f"ngspice failed on {deck}:\n{result.stdout}{result.stderr}"
    return folder


def rc_step(time):
    """Return the RC output for the 1 V pulse of the test network."""
    return 1 - np.exp(-np.asarray(time) / 1e-6)


@pytest.mark.parametrize("name", ["rc_tran_ascii.raw", "rc_tran_binary.raw"])
def test_transient_matches_rc_charge(cases, name):
    vectors, plot = read_raw(cases / name)
    assert plot == "Transient Analysis"
    assert list(vectors) == ["time", "v(in)", "v(out)"]
    time = vectors["time"]
    assert time.dtype == float
    assert time.size == 41 and time[-1] == pytest.approx(2e-6)

    # compare with the RC charge while the pulse is high
    rising = (time > 5e-9) & (time < 0.99e-6)
    assert np.allclose(vectors["v(out)"][rising], rc_step(time[rising] - 1e-9), atol=0.01)
    assert vectors["v(in)"][np.searchsorted(time, 0.5e-6)] == pytest.approx(1.0)


@pytest.mark.parametrize("name", ["rc_ac_ascii.raw", "rc_ac_binary.raw"])
def test_ac_matches_rc_pole(cases, name):
    vectors, plot = read_raw(cases / name)
    assert plot == "AC Analysis"
    frequency = vectors["frequency"]
    assert frequency.dtype == float
    assert frequency[0] == pytest.approx(1e3) and frequency[-1] == pytest.approx(1e6)

    # the RC pole sits at 159 kHz, so the phase is negative
    expected = 1 / (1 + 2j * np.pi * frequency * 1e-6)
    assert np.allclose(vectors["v(out)"], expected, rtol=1e-6)
    assert np.all(np.angle(vectors["v(out)"]) < 0)


@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_subcircuit_node_and_device_current(cases, kind):
    vectors, _ = read_raw(cases / f"names_tran_{kind}.raw")
    assert list(vectors) == ["time", "v(xmod.mid)", "v(out)", "i(@r.xmod.r1[i])", "i(vin)"]

    # 10k, 10k and 20k in series from the input, so mid is 3/4 and out 1/2 of it
    source = vectors["v(out)"] * 2
    assert np.allclose(vectors["v(xmod.mid)"], 0.75 * source, atol=1e-9)
    assert np.allclose(vectors["i(@r.xmod.r1[i])"], source / 40e3, atol=1e-12)
    assert np.allclose(vectors["i(vin)"], -source / 40e3, atol=1e-12)
    assert source.max() == pytest.approx(1.0)


@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_subcircuit_node_in_ac(cases, kind):
    vectors, plot = read_raw(cases / f"names_ac_{kind}.raw")
    assert plot == "AC Analysis"
    assert np.allclose(vectors["v(xmod.mid)"], 0.75, rtol=1e-9)
    assert np.allclose(vectors["v(out)"], 0.5, rtol=1e-9)


def test_ascii_and_binary_agree(cases):
    for stem in ("rc_tran", "rc_ac", "names_tran", "names_ac"):
        ascii, _ = read_raw(cases / f"{stem}_ascii.raw")
        binary, _ = read_raw(cases / f"{stem}_binary.raw")
        assert list(ascii) == list(binary)
        for name in ascii:
            assert np.allclose(ascii[name], binary[name], rtol=1e-12, atol=0)


def test_two_plots_in_one_file(cases, tmp_path):
    path = tmp_path / "both.raw"
    path.write_bytes((cases / "rc_tran_binary.raw").read_bytes() + (cases / "rc_ac_ascii.raw").read_bytes())
    plots = read_plots(path)
    assert [name for name, _ in plots] == ["Transient Analysis", "AC Analysis"]
    vectors, name = read_raw(path, plot="ac analysis")
    assert name == "AC Analysis" and "frequency" in vectors
    with pytest.raises(RawFileError, match="no plot named 'noise'"):
        read_raw(path, plot="noise")


@pytest.mark.parametrize("name", ["rc_tran_binary.raw", "rc_tran_ascii.raw", "rc_ac_binary.raw", "rc_ac_ascii.raw"])
def test_truncated_file_fails(cases, tmp_path, name):
    blob = (cases / name).read_bytes()
    path = tmp_path / name
    path.write_bytes(blob[:-40])
    with pytest.raises(RawFileError, match="unreadable"):
        read_raw(path)


def test_header_without_data_fails(cases, tmp_path):
    text = (cases / "rc_tran_ascii.raw").read_text()
    path = tmp_path / "header_only.raw"
    path.write_text(text.split("Values:")[0])
    with pytest.raises(RawFileError, match="header ends before its data"):
        read_raw(path)


def test_garbled_value_fails(cases, tmp_path):
    text = (cases / "rc_tran_ascii.raw").read_text()
    path = tmp_path / "garbled.raw"
    path.write_text(text.replace("1.000000000000000e-02", "1.0000000x0000000e-02", 1))
    with pytest.raises(RawFileError, match="could not convert"):
        read_raw(path)


def test_renumbered_point_fails(cases, tmp_path):
    text = (cases / "rc_tran_ascii.raw").read_text()
    path = tmp_path / "renumbered.raw"
    path.write_text(text.replace("\n 5\t", "\n 7\t", 1))
    with pytest.raises(RawFileError, match="not in sequence"):
        read_raw(path)


@pytest.mark.parametrize("old, new, message", [
    ("No. Points: 41", "No. Points: many", "invalid literal"),
    ("No. Points: 41\n", "", "No. Points"),
    ("No. Variables: 3", "No. Variables: 4", "declares 4 variables and lists 3"),
    ("No. Variables: 3", "No. Variables: 2", "declares 2 variables and lists 3"),
    ("Flags: real", "Flags: weird", "unknown flags 'weird'"),
])
def test_garbled_header_fails(cases, tmp_path, old, new, message):
    text = (cases / "rc_tran_ascii.raw").read_text()
    assert old in text
    path = tmp_path / "header.raw"
    path.write_text(text.replace(old, new))
    with pytest.raises(RawFileError, match=message):
        read_raw(path)


def test_not_a_raw_file_fails(tmp_path):
    path = tmp_path / "log.raw"
    path.write_text("Circuit: rc\nDoing analysis\n")
    with pytest.raises(RawFileError, match="not an ngspice raw file"):
        read_raw(path)
    with pytest.raises(RawFileError, match="cannot be read"):
        read_raw(tmp_path / "missing.raw")
