import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_every_fault_is_listed_or_pending(kit):
    # a fault is in a configuration once its target passes there, and its pending row goes with it
    configuration = (ROOT / "signoff" / f"trimdac8_{kit}.toml").read_text()
    pending = (ROOT / "signoff" / "pending").read_text().split()
    assert PATCHES
    for patch in PATCHES:
        listed = f'patch = "tests/faults/{patch.name}"' in configuration
        waiting = f"checkercell:{kit}:fault_{patch.stem}" in pending
        assert listed != waiting, f"{patch.name} on {kit}: listed {listed}, pending {waiting}"


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_patch_says_it_is_a_test_bug(patch):
    assert patch.read_text().splitlines()[0].startswith("Deliberate test bug")


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_patch_applies_to_a_copy(tmp_path, patch):
    if shutil.which("patch") is None:
        pytest.fail("patch is not on PATH")
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "checkercell", copy / "checkercell")
    applied = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=copy,
                             capture_output=True, text=True, check=False)
    assert applied.returncode == 0, applied.stdout + applied.stderr
