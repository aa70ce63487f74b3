"""Compression points from the p1db bench (p1db_<MHz>.txt)."""

import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError, cli, compression, spicedata

MAIN_MHZ = 1000
RECORDED_MHZ = (150, 500, 2000)


def measure(folder):
    figures = {}
    for mhz in (MAIN_MHZ, *RECORDED_MHZ):
        data = spicedata.read(folder / f"p1db_{mhz}.txt", ["pavs_dbm", "vout_peak"])
        try:
            ip1db, op1db, _ = compression.one_db_point(data["pavs_dbm"], data["vout_peak"])
        except MeasureError as error:
            raise MeasureError(f"p1db_{mhz}.txt: {error}") from None
        suffix = "" if mhz == MAIN_MHZ else f"_{mhz}mhz"
        figures[f"op1db{suffix}_dbm"] = op1db
        figures[f"ip1db{suffix}_dbm"] = ip1db
    return figures, []


if __name__ == "__main__":
    sys.exit(cli.main(measure, "post_p1db"))
