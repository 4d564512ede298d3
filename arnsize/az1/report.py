"""Specification rows against the predicted figures"""

import math
from dataclasses import dataclass

from arnsize import kit as kit_module
from arnsize.files import read_mapping
from arnsize.az1 import predict


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    low: float
    high: float
    corners: tuple
    vcm: tuple
    stretch: bool
    unit: str


@dataclass(frozen=True)
class Line:
    row: Row
    corner: str
    vcm: float
    value: float

    @property
    def margin(self):
        """Distance inside the nearer bound, negative when the value misses."""
        margins = []
        if self.row.low is not None:
            margins.append(self.value - self.row.low)
        if self.row.high is not None:
            margins.append(self.row.high - self.value)
        return min(margins) if margins else math.inf

    @property
    def missed(self):
        return not math.isfinite(self.value) or self.margin < 0


def rows(limits):
    """Specification rows of a limits file, with the corners and levels each is judged at."""
    path, data = read_mapping(limits, "limits file", kit_module.KitError)
    corners = {entry["name"]: float(entry["vdd"]) for entry in data.get("corner", [])}
    found = []
    for entry in data.get("spec", []):
        try:
            name, figure = entry["name"], entry["figure"]
        except (KeyError, TypeError):
            raise kit_module.KitError(f"{path}: garbled [[spec]] entry {entry!r}") from None
        levels = tuple(float(v) for v in entry.get("at", {}).get("vcm", []))
        found.append(Row(name, figure, entry.get("min"), entry.get("max"),
                         tuple(entry.get("corners", list(corners))), levels,
                         bool(entry.get("stretch", False)), entry.get("unit", "")))
    if not found:
        raise kit_module.KitError(f"{path}: no [[spec]] rows")
    return corners, found


def judge(limits, predictions, samples_corner="tt", stretch=True):
    """One line for each row, corner and level that a prediction covers; rows with no prediction are left out,
    and so are the stretch rows unless asked for."""
    _, spec = rows(limits)
    lines, unpredicted = [], []
    for row in spec:
        if row.stretch and not stretch:
            continue
        if not row.figure.startswith(("op.", "ac.", "noise.", "offset.")):
            unpredicted.append(row)
            continue
        corners = (samples_corner,) if row.figure.startswith("offset.") else row.corners
        for corner in corners:
            for vcm in row.vcm:
                found = predictions.get((corner, vcm))
                if found is None:
                    raise kit_module.KitError(f"no prediction at {corner}, vcm {vcm:g} V for row {row.name}")
                # offset is predicted as three sigma about a zero mean
                value = found.figures[row.figure]
                lines.append(Line(row, corner, vcm, value))
    return lines, unpredicted


def levels(limits, target_levels):
    """Every (corner, vcm) that some row needs."""
    corners, spec = rows(limits)
    wanted = []
    for row in spec:
        for corner in row.corners:
            for vcm in row.vcm or target_levels:
                if (corner, vcm) not in wanted:
                    wanted.append((corner, vcm))
    return corners, wanted


def text(lines, unpredicted, predictions):
    out = ["Predicted specification rows (from the gm/ID tables)", "",
           f"{'row':<22} {'corner':<8} {'vcm':>5} {'value':>10} {'limit':>14} {'margin':>10}"]
    for line in lines:
        row = line.row
        limit = " ".join(part for part in (f">= {row.low:g}" if row.low is not None else "",
                                           f"<= {row.high:g}" if row.high is not None else "") if part)
        flag = "  miss" if line.missed else ""
        kind = " (stretch)" if row.stretch else ""
        out.append(f"{row.name:<22} {line.corner:<8} {line.vcm:>5.2f} {line.value:>10.4g} {limit:>14} "
                   f"{line.margin:>10.3g}{flag}{kind}")
    for row in unpredicted:
        out.append(f"{row.name:<22} not predicted: {row.figure} comes from the layout")
    out += ["", "Headroom by role, drain-source minus saturation voltage in mV "
            "(degeneration: negative means triode)"]
    roles = list(next(iter(predictions.values())).headroom)
    out.append(f"{'corner':<8} {'vcm':>5} " + " ".join(f"{role:>13}" for role in roles))
    for (corner, vcm), found in predictions.items():
        out.append(f"{corner:<8} {vcm:>5.2f} " + " ".join(f"{found.headroom[role] * 1e3:>13.0f}" for role in roles))
    out += ["", "Noise shares at 100 kHz, fraction of the input-referred power"]
    for (corner, vcm), found in predictions.items():
        shares = " ".join(f"{role} {value:.2f}" for role, value in found.noise_shares.items())
        out.append(f"{corner:<8} {vcm:>5.2f} {shares}")
    out += ["", "Poles and zeros of the linear circuit below ten times the UGB "
            "(a positive real part lies in the right half-plane)"]
    for (corner, vcm), found in predictions.items():
        out.append(f"{corner:<8} {vcm:>5.2f} poles {roots_text(found.poles)}")
        out.append(f"{'':<14} zeros {roots_text(found.zeros)}")
    misses = [line for line in lines if line.missed]
    out += ["", f"Miss list: {len(misses)} predicted misses"]
    for line in misses:
        out.append(f"miss: {line.row.name} at {line.corner}, vcm {line.vcm:g} V: {line.value:.4g} "
                   f"{line.row.unit}{' (stretch)' if line.row.stretch else ''}")
    return "\n".join(out) + "\n"


def hertz(value):
    """A frequency with its SI prefix, three digits."""
    size = abs(value)
    for scale, prefix in ((1e9, "G"), (1e6, "M"), (1e3, "k"), (1.0, "")):
        if size >= scale:
            return f"{value / scale:.3g} {prefix}Hz"
    return f"{value:.3g} Hz"


def roots_text(roots):
    """Roots in Hz, a conjugate pair given once with its imaginary part as plus or minus."""
    parts = []
    for root in sorted(roots, key=lambda item: (abs(item), item.imag)):
        if abs(root.imag) <= 1e-6 * abs(root):
            parts.append(hertz(root.real))
        elif root.imag > 0:
            parts.append(f"{hertz(root.real)} +/- j{hertz(root.imag)}")
    return ", ".join(parts) or "none"
