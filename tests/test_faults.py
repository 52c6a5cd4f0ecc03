import shutil
import subprocess

import pytest

from conftest import ROOT
from flank_quad.netlist import read_cell

FAULTS = ROOT / "tests" / "faults"
PATCHES = sorted(FAULTS.glob("*.patch"))


def repository_copy(destination):
    listed = subprocess.run(
        ["git", "ls-files", "-z"], cwd=ROOT, check=True, stdout=subprocess.PIPE, text=True
    ).stdout
    for name in filter(None, listed.split("\0")):
        source = ROOT / name
        if source.is_file():
            target = destination / name
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, target)
    return destination


def planted(patch, tmp_path):
    copy = repository_copy(tmp_path / "copy")
    result = subprocess.run(
        ["git", "apply", str(patch)], cwd=copy, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True
    )
    assert result.returncode == 0, f"{patch.name} does not apply: {result.stdout}"
    return copy


def test_cs_gap_patch_is_present():
    assert "cs_gap.patch" in [patch.name for patch in PATCHES]


@pytest.mark.parametrize("patch", PATCHES, ids=lambda patch: patch.stem)
def test_patch_opens_by_naming_a_deliberate_test_bug(patch):
    assert "deliberate test bug" in patch.read_text().splitlines()[0].lower()


@pytest.mark.parametrize("patch", PATCHES, ids=lambda patch: patch.stem)
def test_patch_applies_to_a_copy(patch, tmp_path):
    planted(patch, tmp_path)


# The layout generator finds devices by name, so the fault may only rewire them
def test_cs_gap_keeps_the_devices_of_fq_cs_x1(tmp_path):
    copy = planted(FAULTS / "cs_gap.patch", tmp_path)
    netlist = "cells/fq_cs_x1/fq_cs_x1.spice"
    clean = read_cell(ROOT / netlist, "fq_cs_x1")
    faulty = read_cell(copy / netlist, "fq_cs_x1")

    assert faulty.ports == clean.ports
    assert [device.name for device in faulty.devices] == [device.name for device in clean.devices]
    rewired = [device.name for device, before in zip(faulty.devices, clean.devices) if device != before]
    assert rewired == ["XP4MID_N", "XP4MID_P"]
    assert all(device.gate == "ss1_inverted" for device in faulty.devices if device.name in rewired)
