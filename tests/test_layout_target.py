import os
import shutil
import subprocess
from pathlib import Path

import pytest

from tests.test_make import clean_tree

ROOT = Path(__file__).resolve().parent.parent
GDS = Path("build/layout/prescaler.gds")
KIT = os.environ.get("PDK_ROOT", "")


def make_layout(tree, environment):
    return subprocess.run(["make", "--no-print-directory", "layout"], cwd=tree, capture_output=True, text=True,
                          env=environment)


def without_kit(**more):
    environment = {name: value for name, value in os.environ.items() if name != "PDK_ROOT"}
    return environment | more


@pytest.fixture
def tree(tmp_path):
    if shutil.which("magic") is None or not KIT:
        pytest.fail("magic or PDK_ROOT is missing, so the layout target cannot be tried")
    return clean_tree(tmp_path / "tree")


def test_layout_with_the_kit_writes_a_new_gds(tree):
    ran = make_layout(tree, without_kit(PDK_ROOT=KIT))
    assert ran.returncode == 0, ran.stderr
    assert (tree / GDS).stat().st_size > 0


@pytest.mark.parametrize("environment", [{"PDK_ROOT": "nokit"}, {}], ids=["nokit", "unset"])
def test_layout_without_the_kit_fails_and_says_why(tree, environment):
    if environment:
        (tree / "nokit").mkdir()
        environment = {"PDK_ROOT": str(tree / "nokit")}
    ran = make_layout(tree, without_kit(**environment))
    assert ran.returncode != 0
    assert "the kit's Magic rc file" in ran.stderr
    assert not (tree / GDS).exists()


def test_broken_script_fails_and_leaves_no_old_gds(tree):
    (tree / GDS).parent.mkdir(parents=True)
    (tree / GDS).write_bytes(b"an older layout")
    os.utime(tree / GDS, (0, 0))
    patch = ROOT / "tests/cases/layout_pin_missing_argument.patch"
    subprocess.run(["patch", "-s", "-p1", "-i", str(patch)], cwd=tree, check=True)
    ran = make_layout(tree, without_kit(PDK_ROOT=KIT))
    assert ran.returncode != 0
    assert "wrote no build/layout/prescaler.gds" in ran.stderr
    assert "wrong # args" in ran.stderr
    assert not (tree / GDS).exists()
