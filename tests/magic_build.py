"""Magic builds for the layout tests"""

import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def build_gds(script, gds, cell):
    """Run a layout script through Magic into gds; answer Magic's own DRC error count and its lines."""
    magic = shutil.which("magic")
    assert magic, "magic is not on PATH, so the layout cannot be built"
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set, so the layout cannot be built"
    rcfile = Path(pdk_root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    assert rcfile.is_file(), f"{rcfile} is missing"

    # require the status, the log lines and the file
    environment = {**os.environ, "LAYOUT_SCRIPT": str(script), "CELL": cell, "GDS": str(gds)}
    result = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), "arnsize/tcl/magic_gds.tcl"],
                            cwd=ROOT, env=environment, stdin=subprocess.DEVNULL, capture_output=True,
                            text=True, timeout=120)
    log = result.stdout + result.stderr
    assert result.returncode == 0 and f"magic: wrote {gds}" in log and Path(gds).is_file(), log[-2000:]
    counts = re.findall(rf"^magic drc: (\d+) errors in {cell}$", log, re.MULTILINE)
    assert len(counts) == 1, f"no DRC count for {cell} in the log:\n{log[-2000:]}"
    print(f"built {Path(gds).name} from {Path(script).name} with Magic, {counts[0]} DRC errors")
    return int(counts[0]), [line for line in log.splitlines() if line.startswith("magic drc:")]
