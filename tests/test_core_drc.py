"""Short tests of tools/core_drc.tcl on small layouts: a clean cell, two metal1 shapes too close, no cell."""
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"


def _magic(folder, step, top, mag=None):
    env = dict(os.environ, CORE_DRC_STEP=step, CORE_DRC_GDS="t.gds", CORE_DRC_TOP=top, CORE_DRC_MAG=str(mag or folder))
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(ROOT / "tools/core_drc.tcl")],
                         cwd=folder, env=env, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300)
    return run.stdout


def _cell(folder, gap_um):
    # Two metal1 strips 1 um wide, gap_um apart (the kit's minimum is 0.14 um)
    right = 1 + gap_um
    script = folder / "draw.tcl"
    script.write_text(f"""drc off
snap internal
load cell
box 0um 0um 1um 5um
paint metal1
box {right}um 0um {right + 1}um 5um
paint metal1
save cell
quit -noprompt
""")
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)], cwd=folder,
                   stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=120, check=True)


def _count(stdout):
    lines = [line for line in stdout.splitlines() if line.startswith("DRC_COUNT ")]
    assert len(lines) == 1, stdout[-2000:]
    return int(lines[0].split()[1])


@pytest.mark.parametrize("gap_um, errors", [(1.0, False), (0.07, True)])
def test_known_answer(tmp_path, gap_um, errors):
    _cell(tmp_path, gap_um)
    assert "WRITTEN" in _magic(tmp_path, "write", "cell")
    count = _count(_magic(tmp_path, "check", "cell"))
    assert (count > 0) == errors


def test_a_missing_cell_prints_no_count(tmp_path):
    _cell(tmp_path, 1.0)
    _magic(tmp_path, "write", "cell")
    assert not [line for line in _magic(tmp_path, "check", "other").splitlines() if line.startswith("DRC_COUNT")]
