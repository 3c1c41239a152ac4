#!/usr/bin/env python3
"""Offset histogram over the Monte Carlo samples of the dcgain bench, with the predicted normal curve."""

import re

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import runs  # noqa: E402

OFFSET_LIMIT_NA = 200


def samples(run, corner):
    """offset_na of every sample folder CORNER_sample_N, in sample order."""
    pattern = rf"{re.escape(corner)}_sample_\d+"
    folders = [path for path in run.folder.iterdir() if re.fullmatch(pattern, path.name)]
    if not folders:
        raise runs.MeasureError(f"{run.folder} has no {corner}_sample_N runs")
    folders.sort(key=lambda path: int(path.name.rsplit("_", 1)[1]))
    return np.array([runs.figure(folder / "run.log", "offset_na") for folder in folders])


def main():
    arguments = runs.parser(__doc__)
    arguments.set_defaults(corners="tt")
    arguments.add_argument("--sigma", type=float, required=True, help="predicted offset sigma in nA")
    arguments.add_argument("--source", default="model", help="where the predicted sigma comes from")
    options = arguments.parse_args()
    if not options.sigma > 0:
        raise runs.MeasureError(f"predicted sigma {options.sigma} nA must be positive")
    [run] = runs.runs(options)
    [corner] = runs.corners(options)
    offsets = samples(run, corner)
    if offsets.size < 2:
        raise runs.MeasureError(f"{run.folder} holds {offsets.size} sample, too few for a spread")

    figure, axis = plt.subplots(figsize=runs.FIGURE_SIZE)
    mean, sigma = offsets.mean(), offsets.std(ddof=1)
    bins = max(10, int(round(3 * offsets.size ** (1 / 3))))
    _, edges, _ = axis.hist(offsets, bins=bins, color="#9db9d8", edgecolor="#1f5fa8",
                            label=f"{offsets.size} samples: mean {mean:.0f} nA, sigma {sigma:.0f} nA")

    # predicted spread about the samples' mean, since the prediction is of mismatch alone
    width = edges[1] - edges[0]
    span = max(4 * options.sigma, np.max(np.abs(offsets - mean)) * 1.1)
    x = np.linspace(mean - span, mean + span, 400)
    for spread, style, colour, label in ((options.sigma, "-", "#c0392b", options.source),
                                         (OFFSET_LIMIT_NA, ":", "#555555", "the specification's limit")):
        count = offsets.size * width * np.exp(-0.5 * ((x - mean) / spread) ** 2) / (spread * np.sqrt(2 * np.pi))
        axis.plot(x, count, style, color=colour, label=f"normal, sigma {spread:g} nA ({label})")

    axis.set_xlabel("input-referred offset current (nA)")
    axis.set_ylabel(f"samples in {width:.0f} nA")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8, loc="upper left")
    axis.set_title(f"ILLO input-referred offset over {offsets.size} mismatch samples, {corner}, code 13",
                   fontsize=10)

    figure.tight_layout(rect=(0, 0.04, 1, 1))
    first = run.corner(f"{corner}_sample_1")
    runs.save(figure, options.output, f"Dcgain bench runs, {offsets.size} samples at {corner}: "
                                      f"{run.label()} ({runs.netlist([first])}).")


if __name__ == "__main__":
    runs.start(main)
