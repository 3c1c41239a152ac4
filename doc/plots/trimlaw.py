#!/usr/bin/env python3
"""Trim law: -3 dB cut-off against the trim code, from trimrange bench runs."""

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import runs  # noqa: E402
from illo import measure  # noqa: E402


def main():
    options = runs.parser(__doc__).parse_args()
    figure, axis = plt.subplots(figsize=runs.FIGURE_SIZE)

    for run in runs.runs(options):
        for corner in runs.corners(options):
            folder = run.corner(corner)
            codes, fc = measure.read_table(folder / "fc_codes.txt", ["code", "fc"])
            if list(codes) != list(range(32)):
                raise measure.MeasureError(f"{folder}/fc_codes.txt holds codes {list(codes)}, not 0 to 31")
            temp, vdd = runs.conditions(folder)
            figures = measure.trim_range(fc)
            best = figures["best_code"]
            label = (f"{corner} ({temp:g} C, {vdd:g} V), code nearest 250 kHz {best}, "
                     f"largest step {figures['step_max_pct']:.2f}%, {run.config}")
            axis.plot(codes, fc / 1e3, "o-", markersize=3, color=runs.COLOURS.get(corner), label=label)
            axis.plot(best, fc[best] / 1e3, "s", markersize=8, markerfacecolor="none",
                      color=runs.COLOURS.get(corner))

    # cut-off after trim, 250 kHz within 8%
    axis.axhspan(230, 270, color="#dddddd", zorder=0, label="230 to 270 kHz")
    axis.axhline(250, color="#888888", linewidth=0.8, linestyle=":")
    axis.set_xlim(-0.5, 31.5)
    axis.set_xticks(range(0, 32, 4))
    axis.set_xlabel("trim code")
    axis.set_ylabel("-3 dB cut-off (kHz)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8, loc="upper left")
    axis.set_title("ILLO trim law at each corner's temperature and supply (square: code nearest 250 kHz)",
                   fontsize=10)

    figure.tight_layout(rect=(0, 0.04, 1, 1))
    runs.save(figure, options.output, runs.caption("Trimrange", options))


if __name__ == "__main__":
    runs.start(main)
