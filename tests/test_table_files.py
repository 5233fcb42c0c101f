"""Other simulator tables read by the benches"""

from pathlib import Path

import numpy as np
import pytest

from healq import loop_meas, loop_model, noise_char
from healq.measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases"


# filter admittance

@pytest.mark.parametrize("case", ["loop_admittance_cut_number.txt", "wrdata_empty.txt"])
def test_admittance_rejects_a_cut_or_empty_file(case):
    print(f"admittance from {case}")
    with pytest.raises(MeasureError):
        loop_meas.read_admittance(CASES / case, 1.0)


# noise spectra

def test_spectrum_rejects_an_empty_file():
    print("spectrum from an empty file")
    with pytest.raises(loop_model.ModelError):
        loop_model.read_spectrum(CASES / "wrdata_empty.txt", ["onoise_spectrum"])


def test_spectrum_rejects_a_cut_file():
    print("spectrum from a file cut inside its last number")
    with pytest.raises(loop_model.ModelError):
        loop_model.read_spectrum(CASES / "model_spectrum_cut_number.txt", ["onoise_spectrum"])


# oscillator noise table

def write_table(path, rows=120, ending="\n", header=" time              v(outp)          \n"):
    """A two-column table with v(outp) equal to twice the time."""
    times = np.arange(rows) * 1e-12
    lines = [f" {time:.10e}  {2 * time:.10e} " for time in times]
    path.write_text(header + "\n".join(lines) + ending)
    return times


def test_noise_table_known_columns(tmp_path):
    print("noise table of 120 rows")
    path = tmp_path / "main.txt"
    times = write_table(path)
    table = noise_char.read_table(path, 1)
    assert table.shape == (120, 2)
    assert table[:, 0] == pytest.approx(times, abs=1e-18)
    assert table[:, 1] == pytest.approx(2 * times, abs=1e-18)


def test_noise_table_rejects_short_or_wrong_files(tmp_path):
    print("noise table that is short, has the wrong width or is missing")
    path = tmp_path / "main.txt"
    write_table(path, rows=50)
    with pytest.raises(MeasureError):
        noise_char.read_table(path, 1)
    write_table(path)
    with pytest.raises(MeasureError):
        noise_char.read_table(path, 2)
    with pytest.raises(MeasureError):
        noise_char.read_table(tmp_path / "absent.txt", 1)
    with pytest.raises(MeasureError):
        noise_char.read_table(CASES / "wrdata_empty.txt", 1)


def test_noise_table_rejects_a_cut_file(tmp_path):
    print("noise table cut inside its last number")
    path = tmp_path / "main.txt"
    write_table(path)
    path.write_text(path.read_text()[:-12])
    with pytest.raises(MeasureError):
        noise_char.read_table(path, 1)
