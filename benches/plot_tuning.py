#!/usr/bin/env python3
"""Tuning curves of every band from the osc bench's logs: plot_tuning.py OUT.png CORNER=RUN_LOG ..."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def curves(log):
    text = Path(log).read_text()
    found = {}
    for band, point, value in re.findall(r"(?m)^f_b(\d\d)_v(\d\d)_ghz = (\S+)", text):
        found.setdefault(int(band), {})[int(point) / 10] = float(value)
    if len(found) != 16 or any(len(points) != 5 for points in found.values()):
        raise SystemExit(f"{log}: expected 16 bands at five vctrl points")
    return found


def main():
    if len(sys.argv) < 3:
        raise SystemExit(__doc__)
    out, runs = sys.argv[1], [argument.split("=", 1) for argument in sys.argv[2:]]
    fig, axes = plt.subplots(1, len(runs), figsize=(3.2 * len(runs), 3.6), sharey=True)
    for axis, (corner, log) in zip(axes if len(runs) > 1 else [axes], runs):
        for band, points in sorted(curves(log).items()):
            volts = sorted(points)
            axis.plot(volts, [points[v] for v in volts], lw=0.9, color=plt.cm.viridis(band / 15))
        axis.axhspan(3.12, 3.28, color="grey", alpha=0.15)
        axis.axhline(3.2, color="grey", lw=0.5)
        axis.set_title(f"{corner}, schematic", fontsize=9)
        axis.set_xlabel("vctrl (V)")
    (axes[0] if len(runs) > 1 else axes).set_ylabel("frequency (GHz)")
    fig.tight_layout()
    fig.savefig(out, dpi=90)


if __name__ == "__main__":
    main()
