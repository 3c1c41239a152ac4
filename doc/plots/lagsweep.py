#!/usr/bin/env python3
"""Net excess phase of each integrator in place against frequency, from lagsweep bench runs."""

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import runs  # noqa: E402
from illo import measure  # noqa: E402

INTEGRATORS = (("excess1", "integrator 1 (illo_int_c)", "#1f5fa8"),
               ("excess2", "integrator 2 (illo_int_l)", "#2a8c4a"),
               ("excess3", "integrator 3 (illo_int_c)", "#c0392b"))
STYLES = ("-", "--", ":", "-.")


def main():
    arguments = runs.parser(__doc__)
    arguments.set_defaults(corners="tt")
    options = arguments.parse_args()
    figure, (whole, axis) = plt.subplots(2, 1, sharex=True, figsize=runs.FIGURE_SIZE,
                                         gridspec_kw={"height_ratios": (1, 2)})

    for run, style in zip(runs.runs(options), STYLES):
        for corner in runs.corners(options):
            folder = run.corner(corner)
            columns = ["freq"] + [name for name, _, _ in INTEGRATORS]
            freq, *excess = measure.read_table(folder / "lagsweep.txt", columns)
            temp, vdd = runs.conditions(folder)
            for values, (_, name, colour) in zip(excess, INTEGRATORS):
                whole.semilogx(freq, values, style, color=colour)
                axis.semilogx(freq, values, style, color=colour,
                              label=f"{name}, {corner} ({temp:g} C, {vdd:g} V), {run.config}")

    # the trim frequency and the 0.25 degree budget of each integrator there
    for panel in (whole, axis):
        panel.axvline(250e3, color="#888888", linewidth=0.8, linestyle=":")
        panel.axhline(0, color="#888888", linewidth=0.8)
        panel.grid(True, which="both", linewidth=0.3)
    axis.axhspan(-0.25, 0.25, color="#dddddd", zorder=0, label="within 0.25 degrees")
    axis.set_ylim(-3, 3)
    axis.set_xlim(10e3, 2e6)
    axis.set_xlabel("frequency (Hz)")
    whole.set_ylabel("degrees")
    axis.set_ylabel("excess phase (degrees)")
    axis.legend(fontsize=8, loc="lower left")
    whole.set_title("ILLO excess phase of each integrator in place (output over net input current, "
                    "plus 90 degrees), code 13", fontsize=10)

    figure.tight_layout(rect=(0, 0.04, 1, 1))
    runs.save(figure, options.output, runs.caption("Lagsweep", options))


if __name__ == "__main__":
    runs.start(main)
