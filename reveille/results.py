"""The results table of the README: each row's worst figure at each corner, from a signoff run.

python3 -m reveille.results [build/signoff/reveille_ldo/spec/values.csv [signoff/reveille_ldo.toml [ROW,ROW...]]]
"""

import csv
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "slow_cold", "fast_hot")


class ResultsError(Exception):
    pass


def rows_of(config):
    """{row name: (figure, min, max, unit, stretch)} of a configuration and what it includes."""
    config = Path(config)
    table = tomllib.loads(config.read_text())
    rows = {}
    for name in [table.get("include")] if table.get("include") else []:
        rows.update(rows_of(config.parent.parent / name))
    for row in table.get("spec", []):
        rows[row["name"]] = (row.get("figure", ""), row.get("min"), row.get("max"), row.get("unit", ""),
                             bool(row.get("stretch")))
    return rows


def deck_text(path, seen=None):
    """A deck with the files it .includes, as far as they exist."""
    path = Path(path).resolve()
    seen = set() if seen is None else seen
    if path in seen or not path.is_file():
        return ""
    seen.add(path)
    text = path.read_text(errors="replace")
    for name in re.findall(r"^\s*\.include\s+(\S+)", text, re.IGNORECASE | re.MULTILINE):
        text += deck_text(path.parent / name, seen)
    return text


def sources_of(config):
    """The benches that are commands (the model's), and the benches with an instance of a drawn cell."""
    config = Path(config)
    root = config.parent.parent
    table = tomllib.loads(config.read_text())
    commands = {bench["name"] for bench in table.get("bench", []) if "command" in bench}
    drawn = [cell["name"] for cell in table.get("cell", []) if "layout" in cell]
    reach = {bench["name"] for bench in table.get("bench", []) if "deck" in bench
             and any(re.search(rf"^\s*x\S*\s[^\n]*\b{name}\b", deck_text(root / bench["deck"]),
                               re.IGNORECASE | re.MULTILINE) for name in drawn)}
    return commands, reach


def source(figure, netlists, commands, reach):
    """What made a row's figures: the model, or the transistors of an extracted or schematic netlist."""
    bench = figure.split(".")[0]
    if bench in commands:
        return "model"
    if not netlists:
        return "-"
    if bench not in reach:
        return "schematic"
    return "extracted + schematic" if "schematic" in netlists else "extracted"


def read_values(path):
    """{(row, corner): [values]} and {row: set of netlists} from values.csv."""
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"{path}: missing")
    values, netlists = {}, {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise ResultsError(f"{path}: not a values table (columns row, where, value, netlist)")
        for number, entry in enumerate(reader, 2):
            # "tt", "tt sample 3", "tt vdd=1.5, 3sigma of 30 samples" or "tt, 3sigma of 30 samples"
            corner = entry["where"].replace(",", " ").split()[0] if entry["where"] else ""
            if corner not in CORNERS:
                raise ResultsError(f"{path}, line {number}: unknown corner in {entry['where']!r}")
            try:
                value = float(entry["value"])
            except (TypeError, ValueError):
                raise ResultsError(f"{path}, line {number}: {entry['value']!r} is not a number") from None
            values.setdefault((entry["row"], corner), []).append(value)
            netlists.setdefault(entry["row"], set()).add(entry["netlist"])
    if not values:
        raise ResultsError(f"{path}: no values")
    return values, netlists


def worst(found, low, high):
    """The figure that comes nearest to failing: the least against a minimum, the greatest against a maximum."""
    if low is not None and high is not None:
        return f"{min(found):.4g} .. {max(found):.4g}"
    return f"{(min(found) if low is not None else max(found)):.4g}"


def limit_text(low, high):
    if low is not None and high is not None:
        return f"{low:g} .. {high:g}"
    return f">= {low:g}" if low is not None else f"<= {high:g}"


def table(values_path, config_path, only=None):
    """The whole table, or with only, those rows alone, each of which must have been measured."""
    rows = rows_of(config_path)
    commands, reach = sources_of(config_path)
    values, netlists = read_values(values_path)
    unknown = sorted({row for row, _ in values} - set(rows))
    if unknown:
        raise ResultsError(f"{values_path}: rows not in {config_path}: {', '.join(unknown)}")
    if only is not None:
        missing = [name for name in only if not any(row == name for row, _ in values)]
        if missing:
            raise ResultsError(f"{values_path}: no figure for {', '.join(missing)}")
        rows = {name: rows[name] for name in only}
    lines = ["| Row | Limit | Unit | " + " | ".join(CORNERS) + " | Source |",
             "|---|---|---|" + "---|" * len(CORNERS) + "---|"]
    for name, (figure, low, high, unit, stretch) in rows.items():
        cells = [worst(values[name, corner], low, high) if (name, corner) in values else "" for corner in CORNERS]
        if not any(cells):
            cells[0] = "not measured"
        label = name + (" (stretch)" if stretch else "")
        lines.append(f"| {label} | {limit_text(low, high)} | {unit} | " + " | ".join(cells)
                     + f" | {source(figure, netlists.get(name, set()), commands, reach)} |")
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    values = argv[0] if argv else "build/signoff/reveille_ldo/spec/values.csv"
    config = argv[1] if len(argv) > 1 else "signoff/reveille_ldo.toml"
    only = argv[2].split(",") if len(argv) > 2 else None
    try:
        print(table(values, config, only))
    except (ResultsError, OSError, tomllib.TOMLDecodeError) as exc:
        print(f"results: error: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
