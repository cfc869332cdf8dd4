"""Noise bench tests"""
import math

import pytest

from jalcmx import measure, post_noise
from test_bank import FREQUENCY, write_spectrum, write_state, write_unit

OUTPUT_DENSITY = 20e-9


@pytest.fixture
def noise(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "125")
    write_unit(tmp_path, 112.7e-15)
    for phase in ("amplify", "hold"):
        name = f"noise_{phase}"
        write_state(tmp_path, name)
        write_spectrum(tmp_path / f"{name}.txt", OUTPUT_DENSITY)
    return tmp_path


def figures(capsys, folder):
    code = post_noise.main(["--folder", str(folder)])
    output = capsys.readouterr()
    return code, dict(line.split(" = ") for line in output.out.splitlines() if " = " in line), output.err


def test_noise_takes_kt_c_of_eight_units_at_the_corner(noise, capsys):
    print("a fast corner's unit of 112.7 fF at 125 C")
    code, found, _ = figures(capsys, noise)
    assert code == 0
    output = OUTPUT_DENSITY * math.sqrt(FREQUENCY[-1] - FREQUENCY[0])
    sampled = math.sqrt(2 * measure.BOLTZMANN * 398.15 / (8 * 112.7e-15))
    assert float(found["sampling_capacitance_pf"]) == pytest.approx(0.9016, rel=1e-4)
    assert float(found["input_uvrms"]) == pytest.approx(math.hypot(output / 2, sampled) * 1e6, rel=1e-3)


def test_noise_refuses_a_missing_probe(noise, capsys):
    (noise / "unit_capacitance.txt").unlink()
    code, _, error = figures(capsys, noise)
    assert code == 1
    assert "unit_capacitance.txt" in error
