"""Checks shared by the held-phase benches"""
import numpy as np

from jalcmx import measure

NODES = ["v(outp)", "v(outn)", "v(vctrl)", "v(gpp)", "v(gpn)", "v(ap)", "v(an)", "v(xp)", "v(xn)", "v(vpp)"]
OP_LIMIT_V = 2e-3

# the gain bank's sampling unit, a cap_cmim of 9.075 um a side, and the spread that a corner of
# the kit may move it by before its reading is taken for a broken probe
UNIT_NOMINAL_F = 125e-15
UNIT_SPREAD = 0.3


def check_state(folder, name):
    """Fail unless the clocked run had settled and .op agrees with its last point."""
    tran = measure.read_wrdata(folder / f"{name}_tran.txt", ["time", "v(clk)"] + NODES)
    operating = measure.read_wrdata(folder / f"{name}_op.txt", NODES)
    time = tran["time"]
    level = 0.5 * tran["v(clk)"].max()

    # sample at the last five ends of the amplify phase, none of which falls in the hold
    ends = measure.crossings(time, tran["v(clk)"], level, "fall")[-5:] - measure.EDGE_GUARD
    if ends.size < 5:
        raise measure.MeasureError(f"{name}: too few clocked cycles before the hold")
    for node in ("v(vctrl)", "v(gpp)", "v(gpn)"):
        drift = measure.drift_per_cycle(measure.sample(time, tran[node], ends))
        if drift > measure.SETTLED_DRIFT_V:
            raise measure.MeasureError(f"{name}: {node} still moves {drift * 1e3:.3f} mV per cycle")
    worst = max(abs(float(operating[node][0]) - float(tran[node][-1])) for node in NODES)
    if worst > OP_LIMIT_V:
        raise measure.MeasureError(f"{name}: .op differs from the transient by {worst * 1e3:.2f} mV")
    return worst


def sampling_unit(folder):
    """Capacitance of one sampling unit at the run's corner, from the deck's probe."""
    record = measure.read_wrdata(folder / "unit_capacitance.txt", ["cunit"])
    value = float(np.real(record["cunit"][0]))
    if abs(value / UNIT_NOMINAL_F - 1) > UNIT_SPREAD:
        raise measure.MeasureError(f"sampling unit reads {value * 1e15:.2f} fF, not near "
                                   f"{UNIT_NOMINAL_F * 1e15:.0f} fF")
    return value
