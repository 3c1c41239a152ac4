#!/usr/bin/env python3
"""Gain change against input amplitude at 50 kHz and 250 kHz, from amplitude bench runs."""

import re

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import runs  # noqa: E402

TONES_KHZ = (50, 250)
STYLES = ("-", "--", ":", "-.")


def changes(folder, khz):
    """Gain change in percent against the 1 uA gain, by level in uA, from the bench's post.log."""
    found = runs.figures(folder / "post.log")
    levels = {1.0: 0.0}
    for name, value in found.items():
        match = re.fullmatch(rf"gain_change_pct_{khz}khz_(\d+)ua", name)
        if match:
            levels[float(match[1])] = value
    if len(levels) < 3:
        raise runs.MeasureError(f"{folder}/post.log has {len(levels) - 1} gain changes at {khz} kHz")
    if f"gain_{khz}khz_1ua" not in found:
        raise runs.MeasureError(f"{folder}/post.log prints no gain_{khz}khz_1ua")
    return found[f"gain_{khz}khz_1ua"], sorted(levels.items())


def main():
    options = runs.parser(__doc__).parse_args()
    figure, panels = plt.subplots(1, 2, figsize=runs.FIGURE_SIZE)

    for run, style in zip(runs.runs(options), STYLES):
        for corner in runs.corners(options):
            folder = run.corner(corner)
            temp, vdd = runs.conditions(folder)
            found = {khz: changes(folder, khz) for khz in TONES_KHZ}
            gains = " and ".join(f"{found[khz][0]:.3f}" for khz in TONES_KHZ)
            source = f", {run.config}" if len(options.run) > 1 else ""
            for panel, khz in zip(panels, TONES_KHZ):
                levels, values = zip(*found[khz][1])
                panel.plot(levels, values, "o" + style, markersize=4, color=runs.COLOURS.get(corner),
                           label=f"{corner} ({temp:g} C, {vdd:g} V), gain {gains} at 1 uA{source}")

    # full scale: 10 uA peak within 2% of the small-signal gain
    for panel, khz in zip(panels, TONES_KHZ):
        panel.axhspan(-2, 2, color="#dddddd", zorder=0, label="within 2% (full_scale row at 250 kHz)")
        panel.axhline(0, color="#888888", linewidth=0.8)
        panel.set_xlim(0, 10.5)
        panel.set_xlabel("input amplitude (uA peak)")
        panel.set_title(f"{khz} kHz", fontsize=10)
        panel.grid(True, linewidth=0.3)
    panels[0].legend(fontsize=7, loc="lower left")
    panels[0].set_ylabel("gain change against 1 uA peak (%)")
    figure.suptitle("ILLO gain against input amplitude, code 13", fontsize=10)

    figure.tight_layout(rect=(0, 0.04, 1, 1))
    runs.save(figure, options.output, runs.caption("Amplitude", options))


if __name__ == "__main__":
    runs.start(main)
