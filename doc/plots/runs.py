"""Run folders of signoff, read for the datasheet's plots."""

import argparse
import io
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from illo.measure import MeasureError  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
COLOURS = {"tt": "#1f5fa8", "slow_cold": "#2a8c4a", "fast_hot": "#c0392b"}
FIGURE_SIZE = (9, 6)
DPI = 100


class Run:
    """One bench's folder of corner runs, with the configuration and commit that made it."""

    def __init__(self, config, folder, commit):
        self.config = config
        self.folder = Path(folder)
        self.commit = commit
        if not self.folder.is_dir():
            raise MeasureError(f"run folder {self.folder} is missing")

    def corner(self, name):
        path = self.folder / name
        if not path.is_dir():
            raise MeasureError(f"{self.folder} has no run at {name}")
        return path

    def label(self):
        return f"{self.config} at {self.commit}"


def start(main):
    """Run a plot script's main, turning a bad run folder into a one-line error."""
    try:
        main()
    except MeasureError as error:
        sys.exit(f"{Path(sys.argv[0]).name}: {error}")


def parser(description):
    arguments = argparse.ArgumentParser(description=description)
    arguments.add_argument("output", help="PNG to write")
    arguments.add_argument("--run", nargs=3, action="append", required=True,
                           metavar=("CONFIG", "FOLDER", "COMMIT"),
                           help="configuration, bench folder (build/signoff/NAME/spec/BENCH) and the commit "
                                "of the tree that ran")
    arguments.add_argument("--corners", default=",".join(CORNERS), help="corners, with commas between them")
    return arguments


def runs(options):
    return [Run(*run) for run in options.run]


def corners(options):
    return [name for name in options.corners.split(",") if name]


def figures(path):
    """Every name = value line of a log, the last value of each name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"log {path} is missing")
    found = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise MeasureError(f"{path}: {match[1]} reads {match[2]!r}, not a number") from None
    return found


def figure(path, name):
    found = figures(path)
    if name not in found:
        raise MeasureError(f"{path} prints no {name}")
    return found[name]


def conditions(folder):
    """Temperature and supply of a run, from the header that signoff wrote for it."""
    header = Path(folder) / "header.spice"
    if not header.is_file():
        header = Path(folder) / "run.sp"
    if not header.is_file():
        raise MeasureError(f"{folder} has no header.spice or run.sp")
    text = header.read_text()
    temp = re.search(r"^\.temp\s+(\S+)", text, re.MULTILINE)
    vdd = re.search(r"^\.param\s+vdd\s*=\s*(\S+)", text, re.MULTILINE)
    if not temp or not vdd:
        raise MeasureError(f"{header} sets no .temp or no vdd")
    return float(temp[1]), float(vdd[1])


def extracted(folder):
    """Cells that signoff put into a run extracted from their layout."""
    cells = Path(folder) / "cells.spice"
    if not cells.is_file():
        raise MeasureError(f"{folder} has no cells.spice")
    return re.findall(r"^\*\s*(\S+), extracted by Magic", cells.read_text(), re.MULTILINE)


def netlist(folders):
    """A caption's words on which cells ran extracted in the given run folders."""
    found = sorted({name for folder in folders for name in extracted(folder)})
    if not found:
        return "every cell from its schematic"
    return f"{', '.join(found)} extracted by Magic, the rest from schematics"


def caption(bench, options, styles=None):
    """Names each run: configuration, commit, line style where there are several, and its netlists."""
    names = corners(options)
    parts = []
    for index, run in enumerate(runs(options)):
        style = f"{styles[index]}, " if styles else ""
        parts.append(f"{run.label()} ({style}{netlist(run.corner(name) for name in names)})")
    return f"{bench} bench runs at {', '.join(names)}: {'; '.join(parts)}."


def save(figure, output, caption):
    """Write the figure with its caption, quantized to a small palette to keep the PNG small."""
    from PIL import Image

    figure.text(0.01, 0.01, caption, fontsize=7, color="#444444", va="bottom", wrap=True)
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(output, optimize=True)
