"""Checks shared by the large-signal benches that start from the DC operating point."""

import numpy as np

from measure import MeasureError, transient

# A run is refused when the one-period mean of any of these nodes moves by more than
# SETTLED_DRIFT over a SETTLED_WINDOW, before the signal or at the end of a hold.
SETTLING_NODES = ("v(col)", "v(base)", "v(vg)")
SETTLED_WINDOW = 1e-6
SETTLED_DRIFT = 5e-3

# the state the operating point must land in: bias up, servo regulating
START_LOW_SHARE = 0.1
COL_WINDOW = (0.3, 1.2)
GATE_MARGIN = 0.2

RUN_LOG = "run.log"
TRANSIENT_OP = "Transient op started"


def require_settled(time, data, period, stop, label, window=SETTLED_WINDOW,
                    limit=SETTLED_DRIFT, nodes=SETTLING_NODES):
    """Raise unless every node's one-period mean moves at most limit over window to stop."""
    for name in nodes:
        moved = transient.drift(time, data[name], period, stop - window, stop)
        if moved > limit:
            raise MeasureError(
                f"{name} moves {moved * 1e3:.3g} mV over the {window * 1e6:.3g} us {label}, "
                f"more than {limit * 1e3:g} mV, so the run has not settled")


def require_operating_point(folder, time, data, stop):
    """Raise unless the run began from a DC operating point in its working state.

    ngspice falls back to a transient operating point without failing the run when
    Newton's method does not converge, and that can leave the start-up latch or the
    servo in the wrong state, so such a run is refused outright. From time 0 to stop
    the start flag must be low, col inside its window and the load's gate clear of
    both rails.
    """
    log = folder / RUN_LOG
    if not log.is_file():
        raise MeasureError(f"{log}: no such file, so the operating point cannot be checked")
    if TRANSIENT_OP in log.read_text(errors="replace"):
        raise MeasureError(
            f"{log}: the DC operating point did not converge and ngspice fell back to a "
            "transient one")

    inside = time <= stop
    vdd = float(np.min(data["vdd"][inside]))
    start = float(np.max(data["v(start)"][inside]))
    if start > START_LOW_SHARE * vdd:
        raise MeasureError(
            f"the start flag reaches {start:.3f} V before the signal, so the bias is not up")
    col = data["v(col)"][inside]
    low, high = COL_WINDOW
    if col.min() < low or col.max() > high:
        raise MeasureError(
            f"col spans {col.min():.3f} to {col.max():.3f} V before the signal, outside "
            f"{low:g} to {high:g} V, so the servo is not regulating")
    gate = data["v(vg)"][inside]
    if gate.min() < GATE_MARGIN or gate.max() > vdd - GATE_MARGIN:
        raise MeasureError(
            f"vg spans {gate.min():.3f} to {gate.max():.3f} V before the signal, within "
            f"{GATE_MARGIN:g} V of a rail, so the servo is not regulating")


def check_time(time):
    """Raise unless the time scale starts at 0 and never falls."""
    if np.any(np.diff(time) < 0):
        raise MeasureError("time does not rise monotonically")
    if time[0] != 0:
        raise MeasureError(f"the transient starts at {time[0]:.6g} s, not at 0")


def frequency_period(frequency):
    if frequency <= 0:
        raise MeasureError("the carrier frequency must be positive")
    return 1 / frequency
