"""Every [[fault]] of the sign-off configuration names a patch that says it is a deliberate test bug
and applies cleanly to a copy of the tree as it stands; a patch left stale by a cell's edit must fail
here, not in the faults check at the end of a sign-off run."""
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FAULTS = tomllib.loads((ROOT / "signoff/bamtune.toml").read_text())["fault"]


def applies(patch, tree):
    """True when `patch -p1` applies every hunk of `patch` to `tree` with no fuzz and no offset."""
    res = subprocess.run(["patch", "-p1", "-F0", "--dry-run", "-d", str(tree), "-i", str(patch)],
                         capture_output=True, text=True)
    return res.returncode == 0 and "offset" not in res.stdout and "fuzz" not in res.stdout


def copy_of(tmp_path, patch):
    """A copy of the files that `patch` names, at their paths under tmp_path."""
    for line in patch.read_text().splitlines():
        if line.startswith("--- a/"):
            rel = line[len("--- a/"):].split("\t")[0].strip()
            (tmp_path / rel).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(ROOT / rel, tmp_path / rel)
    return tmp_path


@pytest.mark.parametrize("fault", FAULTS, ids=[f["name"] for f in FAULTS])
def test_fault_patch_applies(fault, tmp_path):
    patch = ROOT / fault["patch"]
    assert patch.read_text().startswith("This is a deliberate test bug"), patch
    assert applies(patch, copy_of(tmp_path, patch)), f"{fault['name']}: the patch no longer applies"


def test_a_stale_patch_is_refused(tmp_path):
    # the dac patch against a copy whose fine bit 3 line was edited after the patch was written
    patch = ROOT / "tests/faults/dac_fine_weight.patch"
    tree = copy_of(tmp_path, patch)
    dac = tree / "analog/dac.sp"
    text = dac.read_text()
    assert "mult=16 m=16  $ 2^3 U" in text
    dac.write_text(text.replace("mult=16 m=16  $ 2^3 U", "m=16  $ 2^3 U"))
    assert not applies(patch, tree)


def test_a_missing_patch_is_refused(tmp_path):
    assert not applies(tmp_path / "none.patch", tmp_path)
