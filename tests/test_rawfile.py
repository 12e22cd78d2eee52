import numpy as np
import pytest

from sram import rawfile


@pytest.mark.parametrize("binary", [True, False])
def test_reads_back_known_vectors(tmp_path, raw_writer, binary):
    time = np.linspace(0, 1e-9, 11)
    raw_writer(tmp_path / "a.raw", {"time": time, "v(clk)": 2 * time * 1e9, "v(sae)": -time}, binary)
    waves = rawfile.read(tmp_path / "a.raw")
    assert np.allclose(rawfile.vector(waves, "clk"), 2 * time * 1e9)
    assert np.allclose(rawfile.vector(waves, "sae"), -time)
    assert rawfile.vector(waves, "time")[-1] == pytest.approx(1e-9)


def test_missing_vector_raises(tmp_path, raw_writer):
    raw_writer(tmp_path / "a.raw", {"time": [0, 1], "v(clk)": [0, 1]})
    with pytest.raises(rawfile.RawFileError):
        rawfile.vector(rawfile.read(tmp_path / "a.raw"), "dout0")


def test_cut_short_file_raises(tmp_path, raw_writer):
    raw_writer(tmp_path / "a.raw", {"time": np.arange(100.0), "v(clk)": np.arange(100.0)})
    data = (tmp_path / "a.raw").read_bytes()
    (tmp_path / "b.raw").write_bytes(data[:-40])
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(tmp_path / "b.raw")


def test_garbled_header_raises(tmp_path):
    (tmp_path / "a.raw").write_bytes(b"Title: x\nNo. Points: 3\nBinary:\n" + bytes(48))
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(tmp_path / "a.raw")


def test_missing_file_raises(tmp_path):
    with pytest.raises(OSError):
        rawfile.read(tmp_path / "none.raw")


def test_nan_raises(tmp_path, raw_writer):
    raw_writer(tmp_path / "a.raw", {"time": [0, 1, 2], "v(clk)": [0, np.nan, 1]})
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(tmp_path / "a.raw")
