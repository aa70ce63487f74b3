"""Input 1 dB compression at 1 GHz in both gain states, and how far low gain raises it."""

import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError, cli, compression, spicedata

STATES = {0: "hg", 1: "lg"}


def measure(folder):
    figures = {}
    for state, name in STATES.items():
        path = folder / f"p1db_state_{state}.txt"
        data = spicedata.read(path, ["pavs_dbm", "vout_peak"])
        try:
            ip1db, op1db, gain = compression.one_db_point(data["pavs_dbm"], data["vout_peak"])
        except MeasureError as error:
            raise MeasureError(f"{path.name}: {error}") from None
        figures[f"ip1db_{name}_dbm"] = ip1db
        figures[f"op1db_{name}_dbm"] = op1db
        figures[f"gain_{name}_db"] = gain
    figures["ip1db_rise_db"] = figures["ip1db_lg_dbm"] - figures["ip1db_hg_dbm"]
    figures["gain_step_db"] = figures["gain_hg_db"] - figures["gain_lg_db"]
    return figures, []


if __name__ == "__main__":
    sys.exit(cli.main(measure, "post_gain_states_p1db"))
