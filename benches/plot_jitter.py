#!/usr/bin/env python3
"""Phase noise of I by source from a model bench run: plot_jitter.py RUN_FOLDER OUT.png TITLE"""
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main():
    folder, out, title = Path(sys.argv[1]), sys.argv[2], sys.argv[3]
    files = sorted((folder / "jitter").glob("phase_noise_n*.csv"))
    if not files:
        sys.exit(f"plot_jitter: no phase_noise_n*.csv under {folder / 'jitter'}")
    figure, axes = plt.subplots(1, len(files), figsize=(5 * len(files), 4), squeeze=False)
    for axis, path in zip(axes[0], files):
        with open(path) as handle:
            summary = handle.readline().lstrip("# ").split()
            names = handle.readline().lstrip("# ").strip().split(",")
        values = dict(item.split("=") for item in summary)
        data = np.loadtxt(path, delimiter=",", comments="#")
        if data.ndim != 2 or data.shape[1] != len(names):
            sys.exit(f"plot_jitter: {path} holds {data.shape} values for {len(names)} columns")
        for column, name in enumerate(names[1:], 1):
            style = {"color": "k", "linewidth": 2} if name == "total" else {}
            label = f"total, {float(values['rj_ps']):.2f} ps rms" if name == "total" else name
            axis.semilogx(data[:, 0], data[:, column], label=label, **style)
        axis.set_title(f"{path.stem.split('_')[-1].replace('n', 'N = ')}, I at "
                       f"{float(values['carrier_hz']) / 1e9:.2f} GHz")
        axis.set_xlabel("offset (Hz)")
        axis.set_ylabel("phase noise (dBc/Hz)")
        axis.set_ylim(-180, -60)
        axis.grid(True, which="both", alpha=0.3)
        axis.legend(fontsize=7)
    figure.suptitle(title)
    figure.tight_layout()
    figure.savefig(out, dpi=100)


if __name__ == "__main__":
    main()
