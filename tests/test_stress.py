import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from reveille import stress
from reveille.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "tests" / "cases" / "post"


@pytest.fixture
def folder(tmp_path):
    for name in ("lv.txt", "lv_instant.txt", "cells.spice", "run.sp"):
        shutil.copy(POST / name, tmp_path / name)
    return tmp_path


def test_devices_walk_the_hierarchy():
    devices = stress.lv_devices((POST / "cells.spice").read_text(), (POST / "run.sp").read_text())
    assert devices == [("xdut.xa.xm1", ["vin", "xdut.n1", "0", "0"]),
                       ("xdut.xb.xm1", ["vout", "xdut.n2", "0", "xdut.n3"])]


def test_worst_device_either_order(folder):
    assert stress.figure(folder) == (pytest.approx(1.55), "xdut.xa.xm1")
    both = stress.figure(folder, ("lv.txt", "lv_instant.txt"))
    assert both == (pytest.approx(1.58), "xdut.xb.xm1")
    assert stress.figure(folder, ("lv_instant.txt", "lv.txt")) == both


def test_difference_not_sum():
    devices = [("d", ["a", "b", "0", "0"])]
    table = {"a": np.array([1.0, 1.4]), "b": np.array([0.9, 1.3])}
    # a - b stays at 0.1 V; the pair with ground gives 1.4 V
    assert stress.largest_stress(table, devices) == (pytest.approx(1.4), "d")
    table = {"a": np.array([1.0, -0.2]), "b": np.array([-0.7, 1.3])}
    assert stress.largest_stress(table, devices) == (pytest.approx(1.7), "d")


def test_unsaved_node_fails(folder):
    lines = (folder / "lv.txt").read_text().splitlines()
    header = lines[0].split()
    keep = [k for k, name in enumerate(header) if name != "xdut.n2"]
    rows = [" ".join(line.split()[k] for k in keep) for line in lines]
    (folder / "lv.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(MeasureError, match="node xdut.n2 was not saved"):
        stress.figure(folder)


@pytest.mark.parametrize("name, text, message", [
    ("run.sp", "Xdut vin vout vsense vref ibias 0 reveille_ldo\n", "no .subckt reveille_ldo"),
    ("cells.spice", ".subckt leaf D G S B\nXM1 D G S B sg13_lv_nmos\n", "opens inside .subckt leaf"),
    ("cells.spice", ".subckt leaf D G S B\nXM1 D G S sg13_lv_nmos\n.ends leaf\n", "has 3 terminals"),
    ("run.sp", "* no instance\n.subckt reveille_ldo A\n.ends reveille_ldo\n", "no instance of reveille_ldo"),
])
def test_bad_netlist_fails(folder, name, text, message):
    (folder / name).write_text(text)
    with pytest.raises(MeasureError, match=message):
        stress.figure(folder)


def test_wrong_port_count_fails(folder):
    run = (folder / "run.sp").read_text().replace("Xa VIN N1 VSS VSS leaf", "Xa VIN N1 VSS leaf")
    (folder / "run.sp").write_text(run)
    with pytest.raises(MeasureError, match="connects 3 nets to 4 ports of leaf"):
        stress.figure(folder)


@pytest.mark.parametrize("name", ["lv.txt", "cells.spice", "run.sp"])
def test_missing_file_fails(folder, name):
    (folder / name).unlink()
    with pytest.raises(MeasureError, match="missing"):
        stress.figure(folder)


def test_save_cards():
    cards = stress.save_cards((POST / "cells.spice").read_text(),
                              (POST / "run.sp").read_text().split("Xdut")[0])
    assert cards == [".save v(vin)", ".save v(vout)", ".save v(xdut.n1)", ".save v(xdut.n2)",
                     ".save v(xdut.n3)"]


def test_bench_include_matches_its_generator():
    made = subprocess.run([sys.executable, "-m", "reveille.stress", "cells"], cwd=ROOT,
                          capture_output=True, text=True, timeout=60, check=True).stdout
    assert made == (ROOT / "benches" / "lv_nodes.inc").read_text()


def test_generator_without_top_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "reveille.stress", str(tmp_path)], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0 and "reveille_ldo.spice: missing" in result.stderr
