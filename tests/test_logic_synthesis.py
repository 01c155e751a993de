import re
import shutil
import subprocess

from kazan import logic

WARNINGS = re.compile(r"latch inferred|multiple (conflicting )?drivers|driven by multiple|is already driven", re.I)


def synthesise():
    assert shutil.which("yosys"), "yosys is not on the PATH"
    sources = " ".join(str(logic.ROOT / path) for path in logic.SOURCES)
    return subprocess.run(["yosys", "-p", f"read_slang {sources}; synth -top pll_ctrl; check; stat"],
                          capture_output=True, text=True, timeout=600)


def test_pll_ctrl_synthesises_without_latch_or_multiple_driver():
    run = synthesise()
    text = run.stdout + run.stderr
    assert run.returncode == 0, text[-3000:]
    assert not re.search(r"^ERROR", text, re.M), text[-3000:]
    found = [line for line in text.splitlines() if WARNINGS.search(line)]
    assert not found, found
    assert "=== pll_ctrl ===" in text
    assert not re.search(r"\$_?DLATCH|\$dlatch", text, re.I)
