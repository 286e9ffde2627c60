"""The fine line's layout script (layout/fine_line.py): what it draws, without the kit's tools.

DRC, LVS and extraction are the sign-off's (signoff/fine_line.toml); these tests hold the script
to the floorplan that its header states: every port labelled, the plates and their islands, and
the four nodes drawn alike.
"""
import importlib.util
import os
import re

import pytest

gdstk = pytest.importorskip("gdstk")

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def _load():
    spec = importlib.util.spec_from_file_location("fine_line_layout",
                                                  os.path.join(ROOT, "layout", "fine_line.py"))
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


LAYOUT = _load()


@pytest.fixture(scope="module")
def cell():
    return LAYOUT.build()


def _rects(cell, layer):
    ly, dt = LAYOUT.LAY[layer]
    out = []
    for p in cell.polygons:
        if (p.layer, p.datatype) == (ly, dt):
            (x0, y0), (x1, y1) = p.bounding_box()
            out.append((round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
    return out


def _schematic_ports():
    text = open(os.path.join(ROOT, "spice", "fine_line.spice")).read()
    m = re.search(r"^\.subckt fine_line (.*)$", text, re.M)
    return m.group(1).split()


def test_every_schematic_port_is_labelled_on_metal(cell):
    labels = {lb.text for lb in cell.labels}
    assert labels == set(_schematic_ports())
    for lb in cell.labels:
        assert lb.layer in (68, 69)          # met1 or met2 label purpose


def test_plates_63_units_and_three_least_plates(cell):
    sizes = {}
    for x0, y0, x1, y1 in _rects(cell, "capm"):
        key = (round(x1 - x0, 3), round(y1 - y0, 3))
        sizes[key] = sizes.get(key, 0) + 1
    assert sizes == {(1.5, 1.5): 63, (1.0, 1.0): 3}


def test_every_plate_sits_on_its_met3_island_with_the_kit_margin(cell):
    islands = _rects(cell, "m3")
    for x0, y0, x1, y1 in _rects(cell, "capm"):
        assert any(a <= x0 - 0.14 + 1e-6 and b <= y0 - 0.14 + 1e-6 and
                   c >= x1 + 0.14 - 1e-6 and d >= y1 + 0.14 - 1e-6
                   for a, b, c, d in islands), (x0, y0)


def test_the_four_nodes_drivers_and_followers_are_drawn_alike(cell):
    """Diffusion and poly of the inverter row in slice k, moved by (k - 1) slices, equal slice 1's."""
    def row(k, layer):
        x0 = LAYOUT.SLICE * k
        return sorted((round(a - x0, 3), b, round(c - x0, 3), d) for a, b, c, d in _rects(cell, layer)
                      if x0 <= a < x0 + LAYOUT.SLICE and d <= LAYOUT.VDD_RAIL[0])
    for layer in ("diff", "poly", "licon"):
        first = row(1, layer)
        assert first
        for k in (2, 3, 4):
            assert row(k, layer) == first, (layer, k)


def test_nodes_1_to_3_arrays_are_the_same(cell):
    def plates(k):
        x0 = LAYOUT.SLICE * k
        return sorted((round(a - x0, 3), b) for a, b, c, d in _rects(cell, "capm")
                      if x0 <= a < x0 + LAYOUT.SLICE)
    assert len(plates(1)) == 16
    assert plates(2) == plates(1) and plates(3) == plates(1)


def test_node4_banks_sit_in_columns_over_their_own_switches():
    cols = LAYOUT.N4_COLS
    units = {}
    for net, rows, plate in cols.values():
        if plate == "unit":
            units[net] = units.get(net, 0) + rows
    assert units == {"3": 8, "2": 4, "1": 2, "0": 1}
    for c, (net, rows, plate) in cols.items():
        if plate != "qlow":
            assert c in LAYOUT.N4_SW


def test_script_writes_gds(tmp_path):
    path = tmp_path / "fl.gds"
    import subprocess
    import sys
    subprocess.run([sys.executable, os.path.join(ROOT, "layout", "fine_line.py"), str(path)],
                   check=True)
    lib = gdstk.read_gds(str(path))
    assert [c.name for c in lib.top_level()] == ["fine_line"]


@pytest.mark.parametrize("patch,plates", [
    ("fine_banks_without_multiplier", {(1.5, 1.5): 18, (1.0, 1.0): 3}),
    ("fine_units_at_least_plate", {(1.0, 1.0): 66}),
    ("fine_top_row_unstrapped", {(1.5, 1.5): 63, (1.0, 1.0): 3}),
])
def test_fault_patches_apply_and_the_layout_builds(tmp_path, patch, plates):
    """Each planted fault that touches the drawing applies to a copy and its layout builds (the
    fault's build step), with the plates the fault means."""
    import shutil
    import subprocess
    import sys
    for d in ("layout", "spice"):
        shutil.copytree(os.path.join(ROOT, d), tmp_path / d)
    subprocess.run(["patch", "-p1", "-s", "-i", os.path.join(ROOT, "tests", "faults", patch + ".patch")],
                   cwd=tmp_path, check=True)
    gds = tmp_path / "f.gds"
    subprocess.run([sys.executable, str(tmp_path / "layout" / "fine_line.py"), str(gds)], check=True)
    top = gdstk.read_gds(str(gds)).top_level()[0]
    sizes = {}
    for p in top.polygons:
        if (p.layer, p.datatype) == LAYOUT.LAY["capm"]:
            (x0, y0), (x1, y1) = p.bounding_box()
            key = (round(x1 - x0, 3), round(y1 - y0, 3))
            sizes[key] = sizes.get(key, 0) + 1
    assert sizes == plates
