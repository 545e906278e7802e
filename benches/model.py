#!/usr/bin/env python3
# ==============================================================================
# model.py    model bench, loop half then noise half
# ==============================================================================

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import model_loop, model_noise, spice                        # noqa: E402

ERRORS = model_noise.ERRORS


def main():
    site = spice.environment()
    parts, point = model_loop.measured(site)
    return model_loop.run_groups(model_loop.groups(site, parts) + model_noise.groups(site, parts, point),
                                 ERRORS)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ERRORS as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
