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
TAP, DIFF, PSDM, NSDM = (65, 44), (65, 20), (94, 20), (93, 44)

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


# every diffusion and tap under an implant, enclosed by it by 0.125 um except where the other
# implant abuts (the kit's rules psd.5a/5b, nsd.5a/5b); each miss as its box's centre in um.
# The kit's KLayout decks pass an implant edge that coincides with a tap's edge, so this stands in.
ENCLOSURE = f"""
import json, sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
def region(layer, datatype):
    return db.Region(top.begin_shapes_rec(layout.layer(layer, datatype))).merged()
active = region{DIFF} + region{TAP}
implants = {{"psdm": region{PSDM}, "nsdm": region{NSDM}}}
found = {{}}
for name, own in implants.items():
    other = implants["nsdm" if name == "psdm" else "psdm"]
    need = (active & own).sized(round(0.125 / layout.dbu))
    miss = need - own - other
    found[name] = [[round(b.center().x * layout.dbu, 3), round(b.center().y * layout.dbu, 3)]
                   for b in (p.bbox() for p in miss.each())]
print(json.dumps(found))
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


def enclosure_misses(gds):
    read = subprocess.run([PYTHON, "-c", ENCLOSURE, str(gds)], capture_output=True, text=True, timeout=60)
    assert read.returncode == 0, read.stderr
    return json.loads(read.stdout)


SMALL = """
import sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("small")
for layer, datatype, x0, y0, x1, y1 in eval(sys.argv[2]):
    top.shapes(layout.layer(layer, datatype)).insert(db.Box(x0, y0, x1, y1))
layout.write(sys.argv[1])
"""


def small(tmp_path, boxes):
    gds = tmp_path / "small.gds"
    rows = [(*layer, *box) for layer, box in boxes]
    run = subprocess.run([PYTHON, "-c", SMALL, str(gds), repr(rows)], capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    return gds


def test_drawn_ring_implants_enclose_every_diffusion_and_tap(tmp_path):
    drawn(tmp_path)
    assert enclosure_misses(tmp_path / "ring.gds") == {"psdm": [], "nsdm": []}


def test_enclosure_finds_a_shared_edge_and_a_short_one_by_implant(tmp_path):
    # a p-tap whose psdm ends on its right edge, and an n-diffusion 5 nm short of its nsdm's 0.125
    gds = small(tmp_path, [(TAP, (0, 0, 1000, 500)), (PSDM, (-125, -125, 1000, 625)),
                           (DIFF, (3000, 0, 4000, 500)), (NSDM, (2875, -125, 4120, 625))])
    found = enclosure_misses(gds)
    assert found["psdm"] == [[1.062, 0.25]]
    assert found["nsdm"] == [[4.122, 0.25]]


def test_enclosure_passes_exact_and_butting_edges_and_reads_both_implants(tmp_path):
    # the p-tap abuts the n-diffusion where psdm meets nsdm; every other edge at 0.125 exactly
    gds = small(tmp_path, [(TAP, (0, 0, 1000, 500)), (PSDM, (-125, -125, 1000, 625)),
                           (DIFF, (1000, 0, 2000, 500)), (NSDM, (1000, -125, 2125, 625))])
    assert enclosure_misses(gds) == {"psdm": [], "nsdm": []}
    swapped = small(tmp_path, [(TAP, (0, 0, 1000, 500)), (NSDM, (-125, -125, 1000, 625)),
                               (DIFF, (1000, 0, 2000, 500)), (PSDM, (1000, -125, 2000, 625))])
    assert enclosure_misses(swapped) == {"psdm": [[2.062, 0.25]], "nsdm": []}


def test_enclosure_fails_on_a_missing_or_garbled_layout(tmp_path):
    for gds in (tmp_path / "none.gds", tmp_path / "garbled.gds"):
        if gds.name == "garbled.gds":
            gds.write_bytes(b"\x00\x06\x00\x02not a stream")
        read = subprocess.run([PYTHON, "-c", ENCLOSURE, str(gds)], capture_output=True, text=True, timeout=60)
        assert read.returncode != 0, read.stdout
