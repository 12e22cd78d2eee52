import numpy as np
import pytest

from sram import snm

VDD = 1.8
VIN = np.linspace(0, VDD, 1801)


def step(threshold, high=VDD, low=0.0):
    """An ideal inverter: high below its threshold, low above it."""
    return np.where(VIN < threshold, high, low)


def write_dat(path, vin, left, right):
    rows = ["v-sweep v(in) v(left) v(right)"]
    rows += [f"{k:.6e} {a:.6e} {b:.6e} {c:.6e}" for k, a, b, c in zip(vin / VDD, vin, left, right)]
    path.write_text("\n".join(rows) + "\n")


# Ideal step inverters with thresholds t1 (left) and t2 (right) leave two
# rectangular lobes, [0, t1] x [t2, vdd] and [t1, vdd] x [0, t2], so each
# largest square is the shorter side of its rectangle.

def test_ideal_symmetric_cell_gives_half_the_supply():
    upper, lower = snm.lobes(VIN, step(0.9), step(0.9))
    assert upper == pytest.approx(0.9, abs=0.005)
    assert lower == pytest.approx(0.9, abs=0.005)


def test_output_low_level_shrinks_the_lobe_it_bounds():
    upper, lower = snm.lobes(VIN, step(0.9, low=0.3), step(0.9))
    assert upper == pytest.approx(0.9, abs=0.005)
    assert lower == pytest.approx(0.6, abs=0.005)


def test_smaller_lobe_is_picked_with_left_threshold_low():
    upper, lower = snm.lobes(VIN, step(0.7), step(0.9))
    assert upper == pytest.approx(0.7, abs=0.005)
    assert lower == pytest.approx(0.9, abs=0.005)
    assert snm.read_snm(VIN, step(0.7), step(0.9)) == pytest.approx(0.7, abs=0.005)


def test_smaller_lobe_is_picked_with_right_threshold_low():
    upper, lower = snm.lobes(VIN, step(0.9), step(0.7))
    assert upper == pytest.approx(0.9, abs=0.005)
    assert lower == pytest.approx(0.7, abs=0.005)
    assert snm.read_snm(VIN, step(0.9), step(0.7)) == pytest.approx(0.7, abs=0.005)


def test_closed_lobe_reads_zero_or_below():
    assert snm.read_snm(VIN, step(0.9, low=1.0), step(0.9)) <= 0.005


def test_figures_from_a_run_folder(tmp_path):
    write_dat(tmp_path / "snm.dat", VIN, step(0.8), step(1.0))
    assert snm.figures(tmp_path)["read_snm_mv"] == pytest.approx(800, abs=5)


def test_main_prints_the_figure(tmp_path, capsys):
    write_dat(tmp_path / "snm.dat", VIN, step(0.9), step(0.6))
    snm.main([str(tmp_path / "snm.dat")])
    name, value = capsys.readouterr().out.split("=")
    assert name.strip() == "read_snm_mv"
    assert float(value) == pytest.approx(600, abs=5)


def test_missing_file_raises(tmp_path):
    with pytest.raises(snm.SnmError):
        snm.figures(tmp_path)


def test_garbled_value_raises(tmp_path):
    write_dat(tmp_path / "snm.dat", VIN, step(0.9), step(0.9))
    text = (tmp_path / "snm.dat").read_text().splitlines()
    text[500] = text[500].replace("e", "x", 1)
    (tmp_path / "snm.dat").write_text("\n".join(text))
    with pytest.raises(snm.SnmError):
        snm.figures(tmp_path)


def test_missing_column_raises(tmp_path):
    (tmp_path / "snm.dat").write_text("v-sweep v(in) v(left)\n0 0 1.8\n1 1.8 0\n")
    with pytest.raises(snm.SnmError):
        snm.figures(tmp_path)


def test_truncated_file_raises(tmp_path):
    write_dat(tmp_path / "snm.dat", VIN[:5], step(0.9)[:5], step(0.9)[:5])
    with pytest.raises(snm.SnmError):
        snm.figures(tmp_path)


def test_nan_raises(tmp_path):
    left = step(0.9)
    left[900] = np.nan
    write_dat(tmp_path / "snm.dat", VIN, left, step(0.9))
    with pytest.raises(snm.SnmError):
        snm.figures(tmp_path)
