"""Supply bench tests"""
import numpy as np
import pytest

from jalcmx import measure, post_supply

NAMES = ["time", "v(clk)", "v(inp)", "v(inn)", "v(outp)", "v(outn)", "i(vdd)", "v(xdut.run)"]


def record(path, error_g2=0.0, error_g8=0.0, supply_g2=1.2e-3, supply_g8=1.3e-3, run_low_at=None):
    """An ideal stage's record of the supply deck, with given gain errors and supply currents."""
    time = np.arange(0.0, 1705e-9, 0.1e-9)
    cycle = np.floor(time / 100e-9).astype(int)
    phase = time - cycle * 100e-9
    clock = np.where(phase >= 50e-9, 1.2, 0.0)
    sign = np.where(cycle % 2 == 0, 1.0, -1.0)
    gain = np.where(cycle >= 11, 8.0, 2.0)
    full = np.where(((cycle >= 4) & (cycle < 10)) | (cycle >= 11), 0.5 / gain, 0.0) * sign
    error = np.where(cycle >= 11, error_g8, error_g2)
    output = np.where(phase >= 50e-9, gain * full + error, 0.0)
    supply = np.where(time >= 1100e-9, supply_g8, supply_g2)
    run = np.full(time.size, 1.2)
    if run_low_at is not None:
        run[time >= run_low_at] = 0.0
    columns = [time, clock, 0.6 + full / 2, 0.6 - full / 2, 0.6 + output / 2, 0.6 - output / 2, -supply, run]
    np.savetxt(path, np.column_stack(columns), header=" ".join(NAMES), comments="")
    return path


def test_supply_of_each_gain(tmp_path):
    figures = post_supply.figures(measure.read_wrdata(record(tmp_path / "supply.txt"), NAMES))
    assert figures["idd_ma"] == pytest.approx(1.2, rel=1e-3)
    assert figures["idd_g8_ma"] == pytest.approx(1.3, rel=1e-3)
    assert figures["worst_error_pct"] < 1e-6


@pytest.mark.parametrize("errors", [(0.002, 0.004), (0.004, 0.002)])
def test_gain_errors_and_the_worse(tmp_path, errors):
    figures = post_supply.figures(measure.read_wrdata(
        record(tmp_path / "supply.txt", error_g2=errors[0], error_g8=errors[1]), NAMES))
    assert figures["error_pct"] == pytest.approx(errors[0] * 100, rel=1e-3)
    assert figures["error_g8_pct"] == pytest.approx(errors[1] * 100, rel=1e-3)
    assert figures["worst_error_pct"] == pytest.approx(max(errors) * 100, rel=1e-3)


def test_run_low_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        post_supply.figures(measure.read_wrdata(record(tmp_path / "supply.txt", run_low_at=800e-9), NAMES))


def test_short_record_fails(tmp_path):
    path = record(tmp_path / "supply.txt")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:9000]) + "\n")
    with pytest.raises(measure.MeasureError):
        post_supply.figures(measure.read_wrdata(path, NAMES))


def test_missing_record_fails(tmp_path):
    assert post_supply.main(["--file", str(tmp_path / "none.txt")]) != 0
