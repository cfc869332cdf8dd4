"""Checks shared by the held-phase benches"""
import numpy as np

from jalcmx import measure

NODES = ["v(outp)", "v(outn)", "v(vctrl)", "v(gpp)", "v(gpn)", "v(ap)", "v(an)", "v(xp)", "v(xn)", "v(vpp)"]
OP_LIMIT_V = 2e-3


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
