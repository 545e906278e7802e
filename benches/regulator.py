#!/usr/bin/env python3
# ==============================================================================
# regulator.py    regulator loop, rejection and start-up with the ring
# ==============================================================================

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import decks, spice                  # noqa: E402

# The stand-in runs and the ring-loaded steps are two decks, because each
# run would otherwise carry the other's copies at every time step.
RUNS = ("regulator_standin", "regulator_ring")


def main():
    try:
        corner = spice.environment()
        found = []
        for name in RUNS:
            found += decks.figures(spice.run(corner, name, decks.body(decks.BENCHES / f"{name}.sp")))
    except spice.SimulationError as error:
        print(f"regulator.py: {error}", file=sys.stderr)
        return 1
    for name, value in found:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
