"""Transistor sine bench figures"""
import math

import numpy as np
import pytest

from jalcmx import measure, post_sine

NS = 1e-9


def record(cycles, third=0.0):
    """A clock high from 50 to 100 ns of each period and an output that takes the sine's next
    sample at each rising edge, with a third harmonic of third times the fundamental."""
    time = np.arange(0.0, cycles * 100 * NS + 5 * NS, 0.1 * NS)
    phase = (time % (100 * NS))
    clock = np.where((phase > 50 * NS) & (phase < 99.9 * NS), 1.2, 0.0)
    sample = np.floor((time - 50 * NS) / (100 * NS))
    angle = 2 * math.pi * post_sine.SIGNAL_BIN * sample / post_sine.RECORDED
    differential = 0.5 * np.sin(angle) + 0.5 * third * np.sin(3 * angle)
    return {"time": time, "v(clk)": clock, "v(outp)": 0.6 + differential / 2, "v(outn)": 0.6 - differential / 2}


def test_sine_reads_its_third_harmonic():
    figures = post_sine.figures(record(post_sine.WARM_CYCLES + post_sine.RECORDED + 1, third=1e-3))
    assert figures["sfdr_db"] == pytest.approx(60.0, abs=0.01)
    assert figures["sfdr_end_db"] == pytest.approx(60.0, abs=0.01)
    assert figures["amplitude_vpp"] == pytest.approx(1.0, abs=2e-3)


def test_sine_refuses_a_short_record():
    with pytest.raises(measure.MeasureError, match="amplify phases"):
        post_sine.figures(record(post_sine.WARM_CYCLES + 10))
