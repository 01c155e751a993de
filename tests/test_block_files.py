import math
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from kazan.spice import ROOT, SimulationError, parse

ANALOG = ROOT / "analog"
# the typical corner as signoff's header loads it from the combined library
MODELS = [
    "continuous/parameters_fet_tt.spice",
    "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice",
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
    "continuous/models_bjt.spice",
    "continuous/models_diodes.spice",
    "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice",
    "corners/tt.spice",
    "corners/tt/specialized_cells.spice",
    "rescap/res_typical__cap_typical.spice",
    "rescap/res_typical__cap_typical__lin.spice",
]
PARAMETERS = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
              ".param process_mc_factor=1", ".param mismatch_factor=1"]
HIGH = ["pll_en", "tune_hold", "tune_sel0", "pump_code5", "pump_code2", "pump_code0",
        "program3", "program2", "program1", "program0", "swallow"]
LOW = ["ref_in", "band1", "band0", "tune_sel1", "pump_code4", "pump_code3", "pump_code1"]
PORTS = ("vdd vss ref_in clk_out_p clk_out_n div_clk pll_en band1 band0 pump_code5 pump_code4 pump_code3 "
         "pump_code2 pump_code1 pump_code0 tune_hold tune_sel1 tune_sel0 program3 program2 program1 program0 swallow")


def combined():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, so the kit's models cannot be read"
    folder = Path(root) / "sky130A" / "libs.tech" / "combined"
    missing = [name for name in MODELS if not (folder / name).is_file()]
    assert not missing, f"the combined library lacks {missing}"
    return folder


def plain_deck(files):
    """A hand-written deck that includes the block files as they are and solves the top level's operating point."""
    folder = combined()
    lines = ["plain include of the block files", *PARAMETERS]
    lines += [f".include {folder / name}" for name in MODELS]
    lines += [f".include {path}" for path in files]
    lines += ["vdd vdd 0 1.8", "vss vss 0 0"]
    lines += [f"v{name} {name} 0 1.8" for name in HIGH]
    lines += [f"v{name} {name} 0 0" for name in LOW]
    lines += [f"xpll {PORTS} pll", ".control", "set num_threads=1", "op",
              "let plain_tune = v(xpll.tune)", "print plain_tune", ".endc", ".end", ""]
    return "\n".join(lines)


def run_plain(folder, files):
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
    deck = folder / "plain.sp"
    deck.write_text(plain_deck(files))
    log = folder / "plain.log"
    with open(log, "w") as stream:
        completed = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream,
                                   stderr=subprocess.STDOUT, timeout=600, check=False)
    result = parse(log, folder, 0.0)
    if completed.returncode != 0:
        raise SimulationError(f"{log}: ngspice exited with {completed.returncode}")
    return result


def block_files():
    files = sorted(ANALOG.glob("*.sp"))
    assert ANALOG / "pll.sp" in files and len(files) >= 15
    return files


def test_every_block_file_reads_by_plain_include(tmp_path):
    result = run_plain(tmp_path, block_files())
    assert math.isfinite(result["plain_tune"])
    assert 0.0 < result["plain_tune"] < 1.8


def test_block_file_opening_with_bare_words_fails(tmp_path):
    files = block_files()
    bare = tmp_path / "bias.sp"
    text = (ANALOG / "bias.sp").read_text()
    assert text.startswith("* ")
    bare.write_text(text[2:])
    files[files.index(ANALOG / "bias.sp")] = bare
    with pytest.raises(SimulationError):
        run_plain(tmp_path, files)
