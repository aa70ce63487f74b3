"""Supply power and npn13G2 collector-emitter voltages of a transient."""

import os

import numpy as np

from measure import MeasureError, transient

BOLTZMANN_OVER_CHARGE = 8.617333262e-5
KELVIN = 273.15
CONDUCTING_SHARE = 0.01
# a group settled below this VBE carries no current to compare against
OFF_VBE = 0.3


def supply_power(time, vdd, current, settled_from, settled_to=None):
    """Mean power delivered from settled_from to settled_to (the run's end), in W.

    ngspice gives a source's current as negative when it delivers power, so the
    delivered power is -vdd * i.
    """
    stop = time[-1] if settled_to is None else settled_to
    power = transient.window_mean(time, -vdd * current, settled_from, stop)
    if power <= 0:
        raise MeasureError(
            f"supply delivers {power * 1e3:.4g} mW, so i(vdd) has the wrong sign or is zero")
    return float(power)


def groups(names):
    """npn13G2 group names from the vce_NAME and vbe_NAME columns, each with its pair."""
    vce = {name[4:] for name in names if name.startswith("vce_")}
    vbe = {name[4:] for name in names if name.startswith("vbe_")}
    if vce != vbe:
        unpaired = sorted(vce ^ vbe)
        raise MeasureError(f"vce_ and vbe_ columns are not paired for {', '.join(unpaired)}")
    if not vce:
        raise MeasureError("no vce_NAME and vbe_NAME columns")
    return sorted(vce)


def thermal_voltage(temperature):
    if not -60 <= temperature <= 200:
        raise MeasureError(f"temperature {temperature:g} C is not a run temperature")
    return BOLTZMANN_OVER_CHARGE * (temperature + KELVIN)


def conducting(vbe, vbe_settled, temperature):
    """Samples where the group carries more than 1% of its own settled current.

    The decks cannot save the current of the extracted core's renumbered devices, so
    the device law stands in for it: I/I_settled = exp((VBE - VBE_settled)/Vt), which
    makes the rule VBE > VBE_settled - Vt ln 100 at the run's temperature.
    """
    threshold = vbe_settled + thermal_voltage(temperature) * np.log(CONDUCTING_SHARE)
    return vbe > threshold


def worst_vce(time, data, names, reference, temperature, window=None):
    """Return (vce_max, worst_group) over window (the whole run when None).

    vce_max is the largest vce of any group while it conducts. Each group's settled
    VBE is its mean over the reference window (start, stop).
    """
    start, stop = window if window is not None else (time[0], time[-1])
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise MeasureError(f"no samples from {start:.6g} to {stop:.6g} s")
    largest = {}
    for name in names:
        vbe = data[f"vbe_{name}"]
        vbe_settled = transient.window_mean(time, vbe, *reference)
        if vbe_settled < OFF_VBE:
            raise MeasureError(
                f"group {name} is off at its settled point (VBE {vbe_settled:.3f} V), "
                "so its current is no reference")
        on = conducting(vbe, vbe_settled, temperature) & inside
        if np.any(on):
            largest[name] = float(data[f"vce_{name}"][on].max())
    if not largest:
        raise MeasureError("no npn13G2 group conducts in the window")
    worst = max(largest, key=largest.get)
    return largest[worst], worst


def run_temperature(values):
    """The deck's own temperature, checked against SIGNOFF_TEMP where signoff set it."""
    temperature = values["temperature"]
    told = os.environ.get("SIGNOFF_TEMP")
    if told not in (None, ""):
        try:
            expected = float(told)
        except ValueError:
            raise MeasureError(f"SIGNOFF_TEMP '{told}' is not a number") from None
        if abs(expected - temperature) > 0.01:
            raise MeasureError(
                f"the deck ran at {temperature:g} C where signoff asked for {expected:g} C")
    return temperature
