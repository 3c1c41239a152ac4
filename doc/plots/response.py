#!/usr/bin/env python3
"""Magnitude and phase of the trimmed filter from trim bench runs, one line a corner and run."""

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import runs  # noqa: E402
from illo import measure  # noqa: E402

STYLES = (("-", "solid"), ("--", "dashed"), (":", "dotted"), ("-.", "dash-dot"))
ZOOM_HZ = (150e3, 400e3)


def response(folder):
    """Trimmed code and i(vadc)/i(vpin) at the corner's own temperature and supply."""
    code = int(runs.figure(folder / "command.log", "trimmed_code"))
    temp, vdd = runs.conditions(folder)
    freq, h = measure.read_table(folder / f"ac_{code}_{temp:g}_{vdd:g}.txt", ["freq", "h"], complex_data=True)
    return code, temp, vdd, freq, h


def main():
    options = runs.parser(__doc__).parse_args()
    figure, ((magnitude, zoom_magnitude), (phase, zoom_phase)) = plt.subplots(
        2, 2, sharex="col", figsize=runs.FIGURE_SIZE, gridspec_kw={"width_ratios": (3, 2)})

    for run, (style, _) in zip(runs.runs(options), STYLES):
        for corner in runs.corners(options):
            folder = run.corner(corner)
            code, temp, vdd, freq, h = response(folder)
            fc = measure.cutoff_hz(freq, abs(h))
            label = f"{corner} ({temp:g} C, {vdd:g} V), code {code}, fc {fc / 1e3:.1f} kHz, {run.config}"
            level, angle = 20 * np.log10(abs(h)), np.degrees(np.unwrap(np.angle(h)))
            colour = runs.COLOURS.get(corner)
            for axis in (magnitude, zoom_magnitude):
                axis.semilogx(freq, level, style, color=colour, label=label)
            for axis in (phase, zoom_phase):
                axis.semilogx(freq, angle, style, color=colour)

    # trim target: -135 degrees at 250 kHz, and -3 dB from the DC gain of 0.5
    for axis in (magnitude, zoom_magnitude, phase, zoom_phase):
        axis.axvline(250e3, color="#888888", linewidth=0.8, linestyle=":")
        axis.grid(True, which="both", linewidth=0.3)
    for axis in (magnitude, zoom_magnitude):
        axis.axhline(20 * np.log10(0.5) - 3.01, color="#888888", linewidth=0.8, linestyle=":")
    for axis in (phase, zoom_phase):
        axis.axhline(-135, color="#888888", linewidth=0.8, linestyle=":")
    magnitude.set_ylim(-60, 0)
    phase.set_ylim(-400, 10)
    phase.set_xlim(10e3, 3e6)
    zoom_magnitude.set_ylim(-13, -6)
    zoom_phase.set_ylim(-170, -100)
    zoom_phase.set_xlim(*ZOOM_HZ)
    magnitude.set_ylabel("iout / iin (dB)")
    phase.set_ylabel("phase (degrees)")
    phase.set_xlabel("frequency (Hz)")
    zoom_phase.set_xlabel("frequency (Hz), near the cut-off")
    handles, labels = magnitude.get_legend_handles_labels()
    phase.legend(handles, labels, fontsize=6.5, loc="lower left")
    figure.suptitle("ILLO trimmed response: trim at 27 C and 1.8 V, response at each corner's temperature "
                    "and supply", fontsize=10)

    figure.tight_layout(rect=(0, 0.05, 1, 1))
    runs.save(figure, options.output, runs.caption("Trim", options, [name for _, name in STYLES]))


if __name__ == "__main__":
    runs.start(main)
