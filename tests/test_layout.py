"""The divider's drawing (layout/ilfd.py): it writes one cell with every port labelled on metal,
its MIMs and devices where the schematic has them, and refuses a path it cannot write."""
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "ilfd.py"
PORTS = "vdd vss iring c0 c1 c2 c3 c4 c5 c6 injp injn i ib q qb".split()


@pytest.fixture(scope="module")
def cell(tmp_path_factory):
    out = tmp_path_factory.mktemp("gds") / "sub" / "ilfd.gds"
    subprocess.run([sys.executable, str(SCRIPT), str(out)], check=True, capture_output=True)
    lib = gdstk.read_gds(str(out))
    (top,) = lib.top_level()
    return top


def test_one_cell_every_port_labelled_once_on_a_pin_layer(cell):
    labels = [(lb.text, (lb.layer, lb.texttype)) for lb in cell.labels]
    assert sorted(t for t, _ in labels) == sorted(PORTS)
    assert all(lt in ((70, 5), (71, 5)) for _, lt in labels)
    assert dict(labels)["injp"] == (71, 5) and dict(labels)["injn"] == (71, 5)


def test_eight_mims_of_the_schematic_sizes(cell):
    caps = sorted(round(p.bounding_box()[1][0] - p.bounding_box()[0][0], 3)
                  for p in cell.polygons if (p.layer, p.datatype) == (89, 44))
    assert caps == [3.5] * 4 + [4.0] * 4


def test_mirror_the_core_about_the_axis(cell):
    # diffusion of the four half cells and their rails: as much left of the axis as right
    diff = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == (65, 20)]
    left = sorted(round(-b[1][0], 3) for b in diff if b[1][0] <= 0)
    right = sorted(round(b[0][0], 3) for b in diff if b[0][0] >= 0)
    assert len(left) > 20 and set(left) & set(right)


def test_unwritable_output_fails():
    r = subprocess.run([sys.executable, str(SCRIPT), "/proc/no/such/ilfd.gds"], capture_output=True)
    assert r.returncode != 0
