"""Gain settling and bit errors of the wake-into-light bench, counted as the link bench counts them.

The settling is the time of the last gain code change, from the light's first bit and from the
power-down release. A change between the release and the light shows in the second figure only.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import link_post  # noqa: E402
from prbs import WAKE_LIGHT_BITS, WAKE_LIGHT_START  # noqa: E402

RELEASE = 1e-6


def measure(path, vdd):
    figures = link_post.measure(path, vdd, WAKE_LIGHT_START, WAKE_LIGHT_BITS)
    time, _, gain1, gain0 = link_post.read(path)
    if time[-1] <= WAKE_LIGHT_START:
        raise ValueError(f"{path}: the record ends before the light")
    change = link_post.last_change(time, link_post.gain_codes(time, gain1, gain0, vdd), RELEASE)
    figures["agc_settle_release_us"] = (change - RELEASE) * 1e6 if change else 0.0
    return figures


def main(argv=None):
    return link_post.main(argv, measure, "wake_light.dat")


if __name__ == "__main__":
    sys.exit(main())
