import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# a stand-in for the sign-off command that logs its arguments and fails on the configuration or bench it is told to
FAKE_SIGNOFF = """#!/bin/sh
echo "$@" >> "$SIGNOFF_LOG"
for word in "$@"; do [ "$word" = "$SIGNOFF_FAILS" ] && exit 1; done
exit 0
"""


def clean_tree(folder):
    """A copy of the tracked files, with no build folder."""
    listed = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, check=True).stdout
    for name in listed.decode().split("\0"):
        if name and (ROOT / name).is_file():
            (folder / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(ROOT / name, folder / name)
    assert not (folder / "build").exists()
    return folder


def built(folder):
    """The venv and the layout taken as made, so that a target runs only its own recipe."""
    (folder / "build/venv").mkdir(parents=True)
    (folder / "build/venv/.installed").touch()
    (folder / "build/layout").mkdir(parents=True)
    (folder / "build/layout/prescaler.gds").touch()
    return folder


def make(folder, *arguments, environment=None):
    return subprocess.run(["make", "--no-print-directory", *arguments], cwd=folder, capture_output=True, text=True,
                          env=os.environ | (environment or {}))


@pytest.fixture
def fake_signoff(tmp_path):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    (bin_folder / "signoff").write_text(FAKE_SIGNOFF)
    (bin_folder / "signoff").chmod(0o755)
    log = tmp_path / "signoff.log"
    return {"PATH": f"{bin_folder}:{os.environ['PATH']}", "SIGNOFF_LOG": str(log)}, log


def test_dry_run_builds_the_layout_before_the_first_bench(tmp_path):
    tree = clean_tree(tmp_path / "tree")
    ran = make(tree, "-n", environment={"PDK_ROOT": "/kit"})
    assert ran.returncode == 0, ran.stderr
    lines = ran.stdout.splitlines()
    layout = next(index for index, line in enumerate(lines) if "magic" in line and "layout/prescaler.tcl" in line)
    bench = next(index for index, line in enumerate(lines) if "signoff sim" in line)
    plots = [index for index, line in enumerate(lines) if "kazan.plots" in line or "kazan.benches.loop --plot" in line]
    assert layout < bench < min(plots)


def test_plots_read_the_runs_that_typical_writes(tmp_path):
    tree = clean_tree(tmp_path / "tree")
    text = make(tree, "-n", "typical", "plots").stdout
    assert "--out build/typical/$bench" in text
    assert "kazan.plots --from build/typical/blocks/spec/blocks/tt" in text
    assert "kazan.benches.loop --plot-bench build/typical/loop/spec/loop/tt doc/lock_bench_tt.png" in text
    assert "build/settle" not in text


def test_signoff_runs_every_configuration_and_fails_at_the_end(tmp_path, fake_signoff):
    environment, log = fake_signoff
    tree = built(clean_tree(tmp_path / "tree"))
    ran = make(tree, "signoff", environment=environment | {"SIGNOFF_FAILS": "signoff/pll.toml"})
    assert ran.returncode != 0
    assert log.read_text().splitlines() == ["run signoff/crossings.toml", "run signoff/pll.toml", "run signoff/prescaler.toml"]
    assert "signoff failed: signoff/pll.toml" in ran.stdout


def test_typical_runs_every_bench_and_fails_at_the_end(tmp_path, fake_signoff):
    environment, log = fake_signoff
    tree = built(clean_tree(tmp_path / "tree"))
    ran = make(tree, "typical", environment=environment | {"SIGNOFF_FAILS": "blocks"})
    assert ran.returncode != 0
    assert [line.split()[2] for line in log.read_text().splitlines()] == ["blocks", "divider", "pump", "loop"]
    assert "failed or missed a row at tt: blocks" in ran.stdout


def test_defaults_name_folders_that_a_target_writes(tmp_path):
    tree = clean_tree(tmp_path / "tree")
    for target, folder in (("datasheet", "--runs build/signoff/pll --prescaler build/signoff/prescaler "
                                         "--logic build/signoff/pll/spec/logic/tt"),
                           ("phase-noise-plot", "--plot build/signoff/pll/spec/blocks/ss_hot")):
        assert folder in make(tree, "-n", target).stdout
