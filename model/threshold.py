"""The model's noiseless error onset against the whole receiver on transistors.

The model's sensitivity with its noise terms at zero gives the amplitude at which the noiseless
link starts to make errors at 78 dBohm with 30 uA ambient, from the nominal trip, the closed loop
and the burst's residual at this corner. The link bench's deck then runs at 0.8 and 1.2 times that
amplitude on the same netlist, and its post script counts the errors. Transistor transients are
noiseless, so the two agree when the model holds every term of the decision.

Run by the sign-off command as the threshold bench, at tt, in $SIGNOFF_DIR with $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, as the model bench is.
"""

import math
import os
import sys
from pathlib import Path

from model import bench, decision, sensitivity

LINK_DECK = bench.ROOT / "benches/link.sp"
BELOW, ABOVE = 0.8, 1.2


def link_errors(run_dir, header, netlist, amplitude, tag, vdd):
    """(bit errors, bits checked) of the link deck at this amplitude with 30 uA ambient."""
    folder = bench.simulate(run_dir, header, netlist, LINK_DECK, tag, ambient=bench.AMBIENT, amplitude=amplitude)
    figures = bench.link_post.measure(folder / "link.dat", vdd)
    return figures["bit_errors"], figures["bits_checked"]


def main():
    run_dir, header, netlist = bench.environment()
    bench.prepare(run_dir, Path.cwd())
    vdd = float(os.environ["SIGNOFF_VDD"])

    freq, response = bench.closed_loop(run_dir, header, netlist)
    nominal = bench.trip(run_dir, header, netlist)
    terms, amplitude = bench.decision_terms(run_dir, header, netlist, freq, response, *nominal, noisy=False)
    onset = sensitivity.onset(terms)
    if not math.isfinite(onset):
        raise bench.BenchError("the residual and the closure shut the eye, so there is no onset to hold the link against")

    below = link_errors(run_dir, header, netlist, BELOW * onset, "link_below", vdd)
    above = link_errors(run_dir, header, netlist, ABOVE * onset, "link_above", vdd)

    print(f"onset_uapp = {onset * 1e6:.4g}")
    bench.print_terms(terms)
    print(f"residual_amplitude_uapp = {amplitude * 1e6:.4g}")
    print(f"errors_below = {below[0]}")
    print(f"errors_above = {above[0]}")
    print(f"bits_checked = {min(below[1], above[1])}")


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, decision.DecisionError, sensitivity.SensitivityError, OSError, ValueError,
            KeyError) as error:
        print(f"threshold bench: {error}", file=sys.stderr)
        sys.exit(1)
