"""Voltage across the terminals of the IP's lv devices, which the kit's model cards hold to 1.6 V.

The devices come from the netlist a run simulated (schematic or extraction), walked down from the
bench's instance of reveille_ldo; each terminal is named as ngspice saves it (xdut.xmeter.o1).

python3 -m reveille.stress CELLS_FOLDER  writes the .save cards for those nodes (benches/lv_nodes.inc).
"""

import re
import sys
from itertools import combinations
from pathlib import Path

import numpy as np

from reveille.measure import MeasureError, read_table

LV_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
GROUND = ("0", "gnd")
TOP = "reveille_ldo"


def _cards(text):
    """Netlist lines with continuations joined and comments dropped, lower case."""
    cards = []
    for line in text.splitlines():
        line = line.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not cards:
                raise MeasureError("a continuation line opens the netlist")
            cards[-1] += " " + line[1:]
        else:
            cards.append(line.strip())
    return [card.lower() for card in cards]


def subcircuits(text):
    """{name: (ports, [(instance, nets, model)])} of every .subckt in a netlist."""
    found, current = {}, None
    for card in _cards(text):
        words = card.split()
        if words[0] == ".subckt":
            if current is not None:
                raise MeasureError(f".subckt {words[1]} opens inside .subckt {current}")
            current = words[1]
            found[current] = ([w for w in words[2:] if "=" not in w], [])
        elif words[0] == ".ends":
            if current is None:
                raise MeasureError(".ends without .subckt")
            current = None
        elif current is not None and words[0][0] == "x":
            nets = [w for w in words[1:] if "=" not in w]
            if len(nets) < 2:
                raise MeasureError(f"instance {words[0]} in {current} has no model")
            found[current][1].append((words[0], nets[:-1], nets[-1]))
    if current is not None:
        raise MeasureError(f".subckt {current} has no .ends")
    return found


def dut_nets(run_text, top=TOP):
    """The nets that the bench's instance of the top cell connects, and its instance name."""
    for card in _cards(run_text):
        words = [w for w in card.split() if "=" not in w]
        if words[0].startswith("x") and words[-1] == top:
            return words[0], words[1:-1]
    raise MeasureError(f"the bench has no instance of {top}")


def lv_devices(cells_text, run_text, top=TOP):
    """[(path, [d, g, s, b vector names])] of every lv device under the bench's top instance."""
    cells = subcircuits(cells_text + "\n" + run_text)
    if top not in cells:
        raise MeasureError(f"no .subckt {top} in the netlist")
    instance, nets = dut_nets(run_text, top)
    found = []

    def walk(name, path, binding):
        ports, members = cells[name]
        for child, child_nets, model in members:
            names = [binding.get(net, f"{path}.{net}") for net in child_nets]
            if model in LV_MODELS:
                if len(names) != 4:
                    raise MeasureError(f"{path}.{child} has {len(names)} terminals, not 4")
                found.append((f"{path}.{child}", names))
            elif model in cells:
                child_ports = cells[model][0]
                if len(child_ports) != len(names):
                    raise MeasureError(f"{path}.{child} connects {len(names)} nets to {len(child_ports)} ports of {model}")
                walk(model, f"{path}.{child}", dict(zip(child_ports, names)))

    top_ports = cells[top][0]
    if len(top_ports) != len(nets):
        raise MeasureError(f"{instance} connects {len(nets)} nets to {len(top_ports)} ports of {top}")
    walk(top, instance, dict(zip(top_ports, nets)))
    if not found:
        raise MeasureError(f"no lv device under {instance}")
    return found


def largest_stress(table, devices):
    """(volts, device) of the largest |V| across any terminal pair of any device at any time."""
    worst, where = -1.0, None
    for path, names in devices:
        waves = []
        for name in names:
            if name in GROUND:
                waves.append(None)
            elif name in table:
                waves.append(table[name])
            else:
                raise MeasureError(f"{path}: node {name} was not saved")
        for first, second in combinations(waves, 2):
            if first is None and second is None:
                continue
            difference = np.abs(first if second is None else (second if first is None else first - second))
            peak = float(difference.max())
            if peak > worst:
                worst, where = peak, path
    return worst, where


def read_waves(path):
    """Every column of a wrdata file, keyed by node name (v(x) read as x)."""
    path = Path(path)
    try:
        header = path.read_text().splitlines()[0].split()
    except FileNotFoundError:
        raise MeasureError(f"{path}: missing") from None
    except (OSError, UnicodeDecodeError, IndexError) as exc:
        raise MeasureError(f"{path}: cannot be read ({exc})") from None
    # wrdata all writes the time vector beside its own scale: a repeated column is left out
    names = [name for name in dict.fromkeys(header) if header.count(name) == 1]
    table = read_table(path, names)
    return {re.sub(r"^v\((.*)\)$", r"\1", name.lower()): values for name, values in table.items()}


def figure(folder, files=("lv.txt",)):
    """lv_max_v over the runs in folder (files, cells.spice, run.sp), with the device that sets it."""
    folder = Path(folder)
    texts = []
    for name in ("cells.spice", "run.sp"):
        try:
            texts.append((folder / name).read_text())
        except FileNotFoundError:
            raise MeasureError(f"{folder / name}: missing") from None
    devices = lv_devices(*texts)
    return max(largest_stress(read_waves(folder / name), devices) for name in files)


def save_cards(cells_text, top_text, instance="xdut", nets=("vin", "vout", "vsense", "vref", "ibias", "0")):
    """.save cards for every lv terminal of the cells, with the bench's instance and nets."""
    run_text = top_text + f"\n{instance} {' '.join(nets)} {TOP}\n"
    names = sorted({name for _, terminals in lv_devices(cells_text, run_text)
                    for name in terminals if name not in GROUND})
    return [f".save v({name})" for name in names]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m reveille.stress CELLS_FOLDER", file=sys.stderr)
        return 2
    folder = Path(argv[0])
    top = folder / f"{TOP}.spice"
    try:
        if not top.is_file():
            raise MeasureError(f"{top}: missing")
        cells = "\n".join(path.read_text() for path in sorted(folder.glob("*.spice")) if path != top)
        cards = save_cards(cells, top.read_text())
    except MeasureError as exc:
        print(f"stress: error: {exc}", file=sys.stderr)
        return 1
    print("* lv device terminals, saved for the voltage-stress figure")
    print(f"* generated by python3 -m reveille.stress {argv[0]}; do not edit")
    print("\n".join(cards))
    return 0


if __name__ == "__main__":
    sys.exit(main())
