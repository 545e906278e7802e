#!/usr/bin/env python3
# ==============================================================================
# band_codes.py    one band's level counts against trim code
# ==============================================================================

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import spice                                                  # noqa: E402
from benches.blocks import BAND0_GUESS, BAND_STEP, GUESS_SPREAD            # noqa: E402
from benches.blocks import measure_points, point_run, references           # noqa: E402
from benches.model_loop import tuning_site                                 # noqa: E402
from model import measure, rules, trim_search                              # noqa: E402

BAND   = 0
RATIO  = 16
LEVELS = (0, 2)


def band_runs(band):
    """Runs of the band at levels 0 and 2, sized from band 0's wide guess."""
    runs = []
    for level in LEVELS:
        guess = BAND0_GUESS[level] / BAND_STEP ** band
        runs.append(point_run(band, level, guess / GUESS_SPREAD, guess * GUESS_SPREAD))
    return runs


def main():
    try:
        site = spice.environment()
        levels, _, _ = references(site)
        print(f"vpreset_l0 = {levels[0]:.4f}")
        print(f"vpreset_l2 = {levels[2]:.4f}")
        site = tuning_site(site)
        rows = []
        for code in trim_search.CODES:
            found = measure_points(site, levels, band_runs(BAND), f"code{code:02d}", trim=code)
            rows.append((code, found[(BAND, 0)], found[(BAND, 2)]))
    except (spice.SimulationError, measure.MeasureError, OSError) as error:
        print(f"band codes failed: {error}", file=sys.stderr)
        return 1

    for code, low, high in rows:
        print(f"level0_mhz_c{code:02d} = {low / 1e6:.1f}")
        print(f"level0_count_c{code:02d} = {rules.count(low, RATIO)}")
        print(f"level2_mhz_c{code:02d} = {high / 1e6:.1f}")
        print(f"level2_count_c{code:02d} = {rules.count(high, RATIO)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
