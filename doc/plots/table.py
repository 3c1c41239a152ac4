#!/usr/bin/env python3
"""The datasheet's main table in reStructuredText, from spec/values.csv and spec/table.md of a whole run."""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "slow_cold", "fast_hot")
COLUMNS = ["row", "where", "value", "unit", "netlist"]
TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]


class TableError(ValueError):
    """A run whose values or table cannot be read."""


def read_values(path):
    """Every value of each row, in the order of the file: {row: [(where, value, unit, netlist)]}."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} is missing")
    rows = {}
    with path.open(newline="") as stream:
        reader = csv.reader(stream)
        header = next(reader, None)
        if header != COLUMNS:
            raise TableError(f"{path}: header {header} is not {COLUMNS}")
        for number, fields in enumerate(reader, start=2):
            if len(fields) != len(COLUMNS):
                raise TableError(f"{path}:{number} has {len(fields)} fields, {len(COLUMNS)} expected")
            row, where, value, unit, netlist = fields
            try:
                value = float(value)
            except ValueError:
                raise TableError(f"{path}:{number}: value {value!r} is not a number") from None
            if not math.isfinite(value) or not row or not where or not netlist:
                raise TableError(f"{path}:{number} is garbled: {fields}")
            rows.setdefault(row, []).append((where, value, unit, netlist))
    if not rows:
        raise TableError(f"{path} holds no rows")
    return rows


def corner(where):
    return re.split(r"[ ,]", where, maxsplit=1)[0]


def read_table(path):
    """signoff's rows in order, each a dict of TABLE_COLUMNS."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} is missing")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise TableError(f"{path} holds no rows")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if header != TABLE_COLUMNS:
        raise TableError(f"{path}: header {header} is not {TABLE_COLUMNS}")
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(TABLE_COLUMNS):
            raise TableError(f"{path}: {line!r} has {len(cells)} cells, {len(TABLE_COLUMNS)} expected")
        rows.append(dict(zip(TABLE_COLUMNS, cells)))
    return rows


def limits(text):
    """(low, high) from signoff's 'at least A, at most B'."""
    low = re.search(r"at least (\S+?)(,|$)", text)
    high = re.search(r"at most (\S+?)(,|$)", text)
    if not low and not high:
        raise TableError(f"limit {text!r} names neither a minimum nor a maximum")
    return (float(low[1]) if low else None), (float(high[1]) if high else None)


def number(text, what):
    try:
        return float(text)
    except ValueError:
        raise TableError(f"{what} {text!r} is not a number") from None


def margin(low, high, least, greatest):
    """Distance from the limit to the worst value, positive where the row is met."""
    sides = []
    if low is not None:
        sides.append(least - low)
    if high is not None:
        sides.append(high - greatest)
    return min(sides)


def extracted_cells(run):
    """Cells that ran extracted in each bench, from the cells.spice of its runs. {bench: set}"""
    found = {}
    for cells in sorted(Path(run, "spec").glob("*/*/cells.spice")):
        names = re.findall(r"^\*\s*(\S+), extracted by Magic", cells.read_text(), re.MULTILINE)
        found.setdefault(cells.parent.parent.name, set()).update(names)
    return found


def specification(config):
    """Name and bench of each row by its description, from the configuration and what it includes."""
    path = Path(config)
    if not path.is_file():
        raise TableError(f"configuration {path} is missing")
    settings = tomllib.loads(path.read_text())
    specs = list(settings.get("spec", []))
    if "include" in settings:
        specs += tomllib.loads(Path(settings["include"]).read_text()).get("spec", [])
    return {spec["about"]: (spec["name"], spec.get("figure", "").split(".")[0])
            for spec in specs if "about" in spec}


def show(value):
    return "" if value is None else f"{value:.4g}"


def names(table, values, config):
    """(name, bench) of each table.md row, by description from the configuration or else by order."""
    if config:
        rows = specification(config)
        missing = [row["Row"] for row in table if row["Row"] not in rows]
        if missing:
            raise TableError(f"{config} has no row described as {missing[0]!r}")
        return [rows[row["Row"]] for row in table]
    measured = iter(values)
    try:
        return [(next(measured), None) if row["Worst"] else (row["Row"], None) for row in table]
    except StopIteration:
        raise TableError("table.md has more measured rows than values.csv") from None


def rows_of(run, config):
    values = read_values(Path(run, "spec", "values.csv"))
    table = read_table(Path(run, "spec", "table.md"))
    judged = [row for row in table if row["Worst"]]
    if len(judged) != len(values):
        raise TableError(f"table.md has {len(judged)} measured rows and values.csv {len(values)}")
    extracted = extracted_cells(run)

    result = []
    for (name, bench), row in zip(names(table, values, config), table):
        if not row["Worst"]:
            result.append({"row": name, "unit": row["Unit"], "limit": row["Limit"], "status": row["Status"]})
            continue
        if name not in values:
            raise TableError(f"row {name} is in table.md and not in values.csv")
        every = [value for _, value, _, _ in values[name]]
        if not math.isclose(min(every), number(row["Least"], "Least"), rel_tol=1e-3, abs_tol=1e-9) or \
                not math.isclose(max(every), number(row["Greatest"], "Greatest"), rel_tol=1e-3, abs_tol=1e-9):
            raise TableError(f"row {name}: values.csv spans {min(every):g} to {max(every):g}, "
                             f"table.md {row['Least']} to {row['Greatest']}")
        found = [entry for entry in values[name] if corner(entry[0]) in CORNERS]
        if not found:
            continue
        numbers = [value for _, value, _, _ in found]
        least, greatest = min(numbers), max(numbers)
        typical = [value for where, value, _, _ in found if where in ("tt", "tt temp=27")]
        if not typical and len(found) == 1:
            typical = numbers
        low, high = limits(row["Limit"])
        netlist = ", ".join(dict.fromkeys(netlist for _, _, _, netlist in found))
        cells = sorted(extracted.get(bench, ()))
        if cells:
            netlist += f", {', '.join(cells)} extracted"
        result.append({
            "row": name,
            "unit": found[0][2],
            "min": least,
            "typ": typical[0] if len(typical) == 1 else None,
            "max": greatest,
            "limit": row["Limit"],
            "margin": margin(low, high, least, greatest),
            "status": row["Status"],
            "netlist": netlist,
        })
    return result


def main():
    arguments = argparse.ArgumentParser(description=__doc__)
    arguments.add_argument("run", help="folder of a whole run, build/signoff/NAME")
    arguments.add_argument("commit", help="commit of the tree that ran")
    arguments.add_argument("--config", help="configuration of the run, to name every row and find its bench")
    options = arguments.parse_args()
    try:
        rows = rows_of(options.run, options.config)
    except (TableError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"table.py: {error}")

    headers = ["row", "unit", "min", "typ (tt)", "max", "limit", "margin", "status", "netlist"]
    print(".. Generated by doc/plots/table.py from spec/values.csv and spec/table.md of the run named below; "
          "rerun it rather than edit this file.")
    print()
    title = f"ILLO at tt, slow_cold and fast_hot, whole run of {options.config or Path(options.run).name}"
    print(f".. list-table:: {title} at commit {options.commit}")
    print("   :header-rows: 1")
    print()
    for index, header in enumerate(headers):
        print(f"   {'* -' if index == 0 else '  -'} {header}")
    for row in rows:
        cells = [row["row"], row["unit"], show(row.get("min")), show(row.get("typ")), show(row.get("max")),
                 row["limit"], show(row.get("margin")), row["status"], row.get("netlist", "")]
        for index, cell in enumerate(cells):
            print(f"   {'* -' if index == 0 else '  -'} {cell}".rstrip())


if __name__ == "__main__":
    main()
