"""Supply power and npn13G2 collector-emitter voltages of an idle transient."""

import numpy as np

from measure import MeasureError, transient

CONDUCTING_VBE = 0.55


def supply_power(time, vdd, current, settled_from):
    """Mean power delivered after settled_from, in W.

    ngspice gives a source's current as negative when it delivers power, so the
    delivered power is -vdd * i.
    """
    power = transient.window_mean(time, -vdd * current, settled_from, time[-1])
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


def worst_vce(time, data, names, settled_from):
    """Return (vce_max, worst_group, vce_settled).

    vce_max is the largest vce of any group while its vbe is above CONDUCTING_VBE,
    over the whole run. vce_settled is the largest vce after settled_from.
    """
    after = time >= settled_from
    if not np.any(after):
        raise MeasureError("no samples after settled_from")
    largest = {}
    settled = []
    for name in names:
        vce = data[f"vce_{name}"]
        conducting = data[f"vbe_{name}"] > CONDUCTING_VBE
        if np.any(conducting):
            largest[name] = float(vce[conducting].max())
        settled.append(float(vce[after].max()))
    if not largest:
        raise MeasureError(f"no npn13G2 group ever has vbe above {CONDUCTING_VBE} V")
    worst = max(largest, key=largest.get)
    return largest[worst], worst, max(settled)
