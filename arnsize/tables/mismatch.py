"""Threshold spread from the kit's matching constants"""

import math
import os
import re
from functools import lru_cache
from pathlib import Path

from arnsize.tables import TableError

GLOBAL_FILE = "libs.tech/combined/continuous/models_global.spice"
FET_FILE = "libs.tech/combined/continuous/models_fet.spice"


def _kit_file(relative):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TableError("PDK_ROOT is not set; it must name the folder that holds sky130A")
    path = Path(root) / "sky130A" / relative
    if not path.is_file():
        raise TableError(f"{path}: missing from the kit")
    return path


def _joined_lines(text):
    # fold SPICE continuation lines onto the line they continue
    joined = []
    for line in text.splitlines():
        if line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


@lru_cache(maxsize=None)
def matching_constant(model):
    """The kit's threshold matching constant of a model, in V um."""
    text = _kit_file(GLOBAL_FILE).read_text()
    match = re.search(rf"sw_mm_vth0_{re.escape(model)}\s*=\s*([0-9.eE+-]+)", text)
    if not match:
        raise TableError(f"no matching constant sw_mm_vth0_{model} in the kit")
    return float(match.group(1))


@lru_cache(maxsize=None)
def _subckt_expressions(model):
    """The delvto expression of a model's subcircuit, with its own parameters."""
    lines = _joined_lines(_kit_file(FET_FILE).read_text())
    start = next((k for k, line in enumerate(lines)
                  if re.match(rf"\.subckt\s+{re.escape(model)}\s", line)), None)
    if start is None:
        raise TableError(f"no subcircuit {model} in the kit")
    params = {}
    delvto = None
    for line in lines[start + 1:]:
        if line.startswith(".ends"):
            break
        for name, value in re.findall(r"(\w+)\s*=\s*\{([^}]*)\}", line):
            if name == "delvto":
                delvto = value
            else:
                params[name] = value
    if delvto is None:
        raise TableError(f"subcircuit {model} has no delvto expression")
    return delvto, params


def _evaluate(expression, values):
    names = set(re.findall(r"[A-Za-z_]\w*", expression)) - {"sqrt"}
    unknown = names - set(values)
    if unknown:
        raise TableError(f"unknown names {sorted(unknown)} in the kit's expression {expression!r}")
    return eval(expression, {"__builtins__": {}, "sqrt": math.sqrt}, values)


def sigma_vth(model, length_um, width_um, mult=1):
    """1-sigma threshold spread of one device, in V."""
    delvto, params = _subckt_expressions(model)
    expression = delvto.replace("AGAUSS(0,1.0,1)", "gauss")
    if "swx_vth" in expression:
        expression = expression.replace("swx_vth", f"({params['swx_vth'].replace('AGAUSS(0,1.0,1)', 'gauss')})")
    names = set(re.findall(r"[A-Za-z_]\w*", expression))
    values = {name: 0.0 for name in names if name.startswith("sw_")}
    values.update({f"sw_mm_vth0_{model}": matching_constant(model), "mismatch_factor": 1.0,
                   "MC_MM_SWITCH": 1.0, "l": length_um, "w": width_um, "mult": mult})
    shift = _evaluate(expression, dict(values, gauss=1.0)) - _evaluate(expression, dict(values, gauss=0.0))
    if not shift > 0:
        raise TableError(f"{model}: the kit's delvto does not depend on its mismatch draw")
    return shift
