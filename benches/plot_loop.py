#!/usr/bin/env python3
"""Plot the lock transient of a loop bench run folder into doc/plots/loop_lock.png."""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402


def main(folder, output, title):
    folder = Path(folder)
    t, (ref, fb, vtune) = measure.read_wrdata(folder / "settling.txt", 3)
    vdd = 0.5 * (ref.max() + ref.min()) * 2
    times, offsets = measure.edge_pairs(measure.crossings(t, ref, vdd / 2, "rise"),
                                        measure.crossings(t, fb, vdd / 2, "rise"), times=True)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    top.plot(times * 1e6, offsets * 1e12, ".-", markersize=2, linewidth=0.8)
    top.axhspan(-10, 10, color="0.9")
    top.set_ylabel("fb - ref (ps)")
    top.grid(True, linewidth=0.3)
    bottom.plot(t * 1e6, vtune, linewidth=0.6)
    bottom.set_ylabel("vtune (V)")
    bottom.set_xlabel("time (us)")
    bottom.grid(True, linewidth=0.3)
    top.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_loop.py RUN_FOLDER OUTPUT.png TITLE")
    main(*sys.argv[1:])
