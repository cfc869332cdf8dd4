"""Gain-bank bench tests"""
import math

import numpy as np
import pytest

from jalcmx import measure, post_bank
from jalcmx.post_held import NODES

STATES = ["amplify_g1", "amplify_g4", "amplify_g8", "hold_g1"]
FREQUENCY = np.logspace(2, 10, 161)
OUTPUT_DENSITY = 20e-9


def two_pole(gain, second):
    s = 2j * np.pi * FREQUENCY
    return gain / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * second)))


def write_complex(path, names, columns):
    header = ["frequency"] + [name for name in names for _ in range(2)]
    rows = np.column_stack([FREQUENCY] + [part for column in columns for part in (column.real, column.imag)])
    path.write_text(" ".join(header) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows))


def write_injections(folder, name, kind, loop):
    load = -1 / (1 + loop)
    probe = -np.ones_like(loop)
    sign = -1.0 if kind == "dm" else 1.0
    write_complex(folder / f"{name}_{kind}_v.txt", ["v(OUTP)", "v(OUTN)"], [load, sign * load])
    write_complex(folder / f"{name}_{kind}_i.txt", ["i(VPRP)", "i(VPRN)"], [probe, sign * probe])


def write_state(folder, name, drift=0.0, op_offset=0.0):
    """Records of a held state that settled over eight clocked cycles, then held for 95 ns."""
    time = np.arange(0, 900e-9, 0.2e-9)
    clock = np.where((np.mod(time, 100e-9) >= 50e-9) & (time < 805e-9), 1.2, 0.0)
    cycle = np.floor(time / 100e-9)
    columns = [time, clock]
    for node in NODES:
        columns.append(0.6 + drift * cycle)
    names = ["time", "v(CLK)"] + [node.upper().replace("V(", "v(") for node in NODES]
    (folder / f"{name}_tran.txt").write_text(
        " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in np.column_stack(columns)))
    last = [column[-1] + op_offset for column in columns[2:]]
    (folder / f"{name}_op.txt").write_text(" ".join(["v(CLK)"] + names[2:]) + "\n"
                                           + " ".join(f"{value:.12e}" for value in [0.0] + last))


def write_spectrum(path, density):
    """A flat output-noise spectrum, as the decks' wrdata of onoise_spectrum writes it."""
    spectrum = np.column_stack([FREQUENCY, np.full(FREQUENCY.size, density)])
    path.write_text("frequency onoise_spectrum\n" + "\n".join(f"{f:.12e} {d:.12e}" for f, d in spectrum))


def write_unit(folder, farad):
    """The record of one sampling unit, as the deck's wrdata after its short run writes it."""
    (folder / "unit_capacitance.txt").write_text(
        "time cunit\n" + "".join(f"{t:.8e} {farad:.8e}\n" for t in (0, 1e-10, 1e-9)))


@pytest.fixture
def bank(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    write_unit(tmp_path, 125e-15)
    for index, state in enumerate(STATES):
        name = f"bank_{state}"
        write_state(tmp_path, name)
        write_injections(tmp_path, name, "dm", two_pole(1000.0, 1e6 * (index + 1)))
        write_injections(tmp_path, name, "cm", two_pole(300.0, 1e6 * (index + 1)))
        if state.startswith("amplify"):
            write_spectrum(tmp_path / f"{name}_noise.txt", OUTPUT_DENSITY)
    return tmp_path


def figures(capsys, folder):
    code = post_bank.main(["--folder", str(folder)])
    output = capsys.readouterr()
    found = dict(line.split(" = ") for line in output.out.splitlines() if " = " in line)
    return code, found, output.err


def test_bank_prints_every_figure(bank, capsys):
    print("reading a synthetic gain bank of four held states")
    code, found, _ = figures(capsys, bank)
    assert code == 0
    for name in ["dm_pm_amplify_g1_deg", "cm_pm_amplify_g1_deg", "dm_pm_amplify_g4_deg", "cm_pm_amplify_g4_deg",
                 "dm_pm_amplify_g8_deg", "cm_pm_amplify_g8_deg", "dm_pm_hold_g1_deg", "cm_pm_hold_g1_deg",
                 "noise_g1_uv", "noise_g4_uv", "noise_g8_uv", "op_error_amplify_g1_mv", "op_error_hold_g1_mv"]:
        assert name in found


def test_bank_margins_follow_each_state(bank, capsys):
    _, found, _ = figures(capsys, bank)
    for index, state in enumerate(STATES):
        phase, code = state.split("_")
        expected = measure.phase_margin_deg(FREQUENCY, two_pole(1000.0, 1e6 * (index + 1)))
        assert float(found[f"dm_pm_{phase}_{code}_deg"]) == pytest.approx(expected, abs=0.01)
    assert float(found["dm_pm_amplify_g8_deg"]) > float(found["dm_pm_amplify_g1_deg"])


def test_bank_noise_uses_each_code_gain_and_sampling_units(bank, capsys):
    _, found, _ = figures(capsys, bank)
    output = OUTPUT_DENSITY * math.sqrt(FREQUENCY[-1] - FREQUENCY[0])
    for code, gain, capacitance in [("g1", 1.0, 0.5e-12), ("g4", 4.0, 1e-12), ("g8", 8.0, 1e-12)]:
        expected = math.hypot(output / gain, math.sqrt(2 * measure.BOLTZMANN * 300.15 / capacitance)) * 1e6
        assert float(found[f"noise_{code}_uv"]) == pytest.approx(expected, rel=1e-3)


def test_bank_noise_takes_the_corners_unit(bank, capsys):
    print("a unit 10% small, as at the fast corner's capacitors, raises kT/C")
    write_unit(bank, 112.5e-15)
    _, found, _ = figures(capsys, bank)
    output = OUTPUT_DENSITY * math.sqrt(FREQUENCY[-1] - FREQUENCY[0])
    expected = math.hypot(output / 4.0, math.sqrt(2 * measure.BOLTZMANN * 300.15 / 0.9e-12)) * 1e6
    assert float(found["noise_g4_uv"]) == pytest.approx(expected, rel=1e-3)


def test_bank_refuses_a_probe_far_from_the_unit(bank, capsys):
    write_unit(bank, 1e-12)
    code, _, error = figures(capsys, bank)
    assert code == 1
    assert "sampling unit reads" in error
    (bank / "unit_capacitance.txt").unlink()
    code, _, error = figures(capsys, bank)
    assert code == 1
    assert "no such file" in error


def test_bank_refuses_a_state_still_drifting(bank, capsys):
    write_state(bank, "bank_amplify_g4", drift=1e-3)
    code, _, error = figures(capsys, bank)
    assert code == 1
    assert "bank_amplify_g4" in error and "moves" in error


def test_bank_refuses_an_operating_point_off_the_transient(bank, capsys):
    write_state(bank, "bank_hold_g1", op_offset=5e-3)
    code, _, error = figures(capsys, bank)
    assert code == 1
    assert ".op differs" in error


def test_bank_refuses_a_missing_noise_record(bank, capsys):
    (bank / "bank_amplify_g8_noise.txt").unlink()
    code, _, error = figures(capsys, bank)
    assert code == 1
    assert "no such file" in error
