"""Gain-code bench tests"""
import numpy as np
import pytest

from jalcmx import measure, post_gain

NAMES = ["time", "v(clk)", "v(inp)", "v(inn)", "v(outp)", "v(outn)", "i(vdd)"]


def record(path, gain_error=0.0, tau=4e-9, first_error=0.0):
    """An ideal stage's record of the gain deck: each amplify phase settles exponentially to
    gain times the sampled input, scaled by (1 - gain_error)."""
    cycles = post_gain.schedule()
    starts = post_gain.edges()
    time = np.arange(0.0, starts[-1], 0.1e-9)
    clock = np.zeros_like(time)
    differential_in = np.zeros_like(time)
    differential_out = np.zeros_like(time)
    level = 0.0
    for number, (code, role, sign, length, _) in enumerate(cycles):
        start, end = starts[number], starts[number + 1]
        rise = start + post_gain.HALF
        phase = (time >= start) & (time < end)
        sampled = sign * 0.5 / post_gain.gain_of(code)
        differential_in[phase] = sampled
        clock[phase & (time >= rise)] = 1.2
        target = post_gain.gain_of(code) * sampled * (1 - gain_error)
        if role == "first":
            target += first_error
        amplify = phase & (time >= rise)
        differential_out[phase & (time < rise)] = level
        differential_out[amplify] = target + (level - target) * np.exp(-(time[amplify] - rise) / tau)
        level = target
    columns = [time, clock, 0.6 + differential_in / 2, 0.6 - differential_in / 2,
               0.6 + differential_out / 2, 0.6 - differential_out / 2, np.full_like(time, -1.2e-3)]
    path.write_text(" ".join(NAMES) + "\n" + "\n".join(
        " ".join(f"{value:.9e}" for value in row) for row in np.column_stack(columns)))
    return path


def test_ideal_stage_reads_clean(tmp_path):
    figures = post_gain.figures(measure.read_wrdata(record(tmp_path / "gain.txt"), NAMES))
    assert figures["error_pct"] < 1e-3
    assert figures["settle_pct"] < 0.01
    assert figures["first_change_pct"] < 1e-3


def test_gain_error_is_read(tmp_path):
    figures = post_gain.figures(measure.read_wrdata(record(tmp_path / "gain.txt", gain_error=0.01), NAMES))
    assert figures["error_g8_pct"] == pytest.approx(0.5, rel=0.02)


def test_slow_settling_is_read(tmp_path):
    figures = post_gain.figures(measure.read_wrdata(record(tmp_path / "gain.txt", tau=8e-9), NAMES))
    assert figures["settle_pct"] > 0.1


def test_first_phase_after_a_change_is_read(tmp_path):
    figures = post_gain.figures(measure.read_wrdata(record(tmp_path / "gain.txt", first_error=2e-3), NAMES))
    assert figures["first_change_pct"] == pytest.approx(0.2, rel=0.02)


def test_short_record_fails(tmp_path):
    path = record(tmp_path / "gain.txt")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 2]))
    with pytest.raises(measure.MeasureError):
        post_gain.figures(measure.read_wrdata(path, NAMES))
