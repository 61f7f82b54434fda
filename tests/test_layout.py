# ------------------------------------------------------------------------------------------------
# test_layout.py: the ring's drawing script and its layout fault
# ------------------------------------------------------------------------------------------------
import json
import os
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PORTS = "vring vss p0 p1 p2 p3 p4 p5 n0 n1 n2 n3 n4 n5".split()
METALS = {(67, 20): (67, 5), (68, 20): (68, 5), (69, 20): (69, 5)}   # li1, met1, met2: drawing, label
PYTHON = os.environ.get("PYTHON_EXE") or sys.executable

# each label of the top cell with the metal drawn under it, read by klayout.db in the kit's Python
READ = """
import json, sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
found = []
for info in layout.layer_infos():
    for shape in top.shapes(layout.layer(info)).each():
        if shape.is_text():
            point = shape.text.trans.disp
            probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            under = [[i.layer, i.datatype] for i in layout.layer_infos()
                     if i.datatype == 20 and not (db.Region(top.begin_shapes_rec(layout.layer(i))) & probe).is_empty()]
            found.append({"text": shape.text.string, "layer": [info.layer, info.datatype], "under": under})
print(json.dumps({"top": top.name, "tops": len(list(layout.top_cells())), "labels": found}))
"""


def drawn(tmp_path):
    gds = tmp_path / "ring.gds"
    run = subprocess.run([PYTHON, "layout/ring.py", str(gds)], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    read = subprocess.run([PYTHON, "-c", READ, str(gds)], capture_output=True, text=True, timeout=60)
    assert read.returncode == 0, read.stderr
    return json.loads(read.stdout)


def test_gds_top_cell_labels_every_port_on_metal(tmp_path):
    found = drawn(tmp_path)
    assert found["top"] == "ring" and found["tops"] == 1
    labels = {one["text"]: one for one in found["labels"]}
    assert sorted(labels) == sorted(PORTS)
    for name, one in labels.items():
        drawing = [metal for metal, label in METALS.items() if list(label) == one["layer"]]
        assert drawing, f"{name} is labelled on {one['layer']}, not on a metal's label layer"
        assert list(drawing[0]) in one["under"], f"{name}'s label has no {drawing[0]} under it"


def test_fault_patch_applies_to_the_tree():
    faults = tomllib.loads((ROOT / "signoff/ring.toml").read_text())["fault"]
    assert faults, "signoff/ring.toml lists no fault"
    for fault in faults:
        patch = ROOT / fault["patch"]
        assert "deliberate test bug" in patch.read_text().split("\n---", 1)[0]
        res = subprocess.run(["patch", "-p1", "-F0", "--dry-run", "-d", str(ROOT), "-i", str(patch)],
                             capture_output=True, text=True, timeout=30)
        assert res.returncode == 0, res.stdout + res.stderr
        assert "offset" not in res.stdout and "fuzz" not in res.stdout, res.stdout
