"""AZ1 sign-off testbenches"""

import math
from dataclasses import dataclass

BENCHES = ("op", "ac", "noise", "offset")
DUT = "xdut vdd vss inp inn out ibias az1"

# the servo's loop
SERVO_BOUND_V = 0.3
SERVO_K = 100
SERVO_R = 1e9
SERVO_C = 10.0
RESIDUAL_INN_MV = 20
RESIDUAL_OUT_MV = 1

# analyses
AC_START_HZ = 0.1
AC_STOP_HZ = 100e6
AC_POINTS = 20
# The noise sweep starts more than four decades below AZ1's 1/f corner, since the corner falls
# about as the inverse of the gate area.
NOISE_START_HZ = 0.1
NOISE_STOP_HZ = 100e3
NOISE_POINTS = 20
WHITE_INDEX = round(NOISE_POINTS * math.log10(NOISE_STOP_HZ / NOISE_START_HZ))
RIPPLE_OFFSET_V = 2e-3
# echoed where the density stays below the corner over the whole noise sweep
BELOW_SWEEP_TEXT = "noise: corner_khz not measured as the density stays below 1.414 times its 100 kHz value down to"

FIGURES = {
    "op": ("supply_current_ua",),
    "ac": ("dc_gain_db", "rout_mohm", "ripple_nv", "ugb_mhz", "phase_margin_deg"),
    "noise": ("white_nv", "corner_khz"),
    "offset": ("vos_mv",),
}

# measures that fail where the gain never crosses 0 dB
MAY_FAIL = {"ac": ("ugb_hz",)}


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Conditions:
    """What a bench holds the circuit to: the reference current of the sizes file, and the load and
    the output level of the target."""
    reference_ua: float
    load_pf: float
    output_v: float

    def scaled(self, reference):
        """The conditions with the reference current moved by a factor, as a crossing moves it."""
        return Conditions(self.reference_ua * reference, self.load_pf, self.output_v)


def conditions_of(sizes, target):
    """The bench conditions of a sizes file and its target; a missing or non-positive one stops with
    the file and the key."""
    found = {}
    for key, source, where in (("reference_ua", sizes, sizes.path), ("load_pf", target, target.path),
                               ("output_v", target, target.path)):
        value = getattr(source, key, None)
        if value is None:
            raise BenchError(f"{where}: no {key}, which the benches need")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise BenchError(f"{where}: {key} {value!r} must be a number above 0")
        found[key] = float(value)
    return Conditions(**found)


# One circuit serves every bench, so the benches differ only in their analyses. The servo's
# low-pass is a noiseless resistor and a capacitor of farads, which keeps the loop open
# at every ac and noise frequency. It senses the output through a unity-gain buffer, because
# its resistor would otherwise load the output with 1 GOhm and halve the measured gain and
# output resistance.
def circuit(conditions):
    """The sources, the load and the servo, at the given conditions."""
    return f"""\
.param vcm=0.65
.param servo_k={SERVO_K}
.param servo_r={SERVO_R:g}
.param servo_c={SERVO_C:g}
vvdd vdd 0 {{vdd}}
vvss vss 0 0
iref vdd ibias {conditions.reference_ua:g}u
vinp inp 0 dc {{vcm}} ac 1
iout 0 out dc 0 ac 0
cload out 0 {conditions.load_pf:g}p
bservo inn 0 v = {{vcm}} + {SERVO_BOUND_V:g}*tanh({{servo_k}}*(v(lp) - {conditions.output_v:g}))
eservo sense 0 out 0 1
rservo sense lp {{servo_r}} noisy=0
cservo lp 0 {{servo_c}}
.nodeset v(inn)={{vcm}} v(out)={conditions.output_v:g}
"""


# A residual out of range prints an error line and ends ngspice with exit code 1, and
# sign-off voids the run on either, so no figure of it is judged.
def residual_check(conditions):
    return f"""\
let residual_inn_mv = abs(v(inn) - v(inp))*1e3
let residual_out_mv = abs(v(out) - {conditions.output_v:g})*1e3
print residual_inn_mv residual_out_mv
if residual_inn_mv > {RESIDUAL_INN_MV} | residual_out_mv > {RESIDUAL_OUT_MV}
  echo Error: servo residual out of range so the run is void
  quit 1
end
"""


def operating_point(conditions):
    return ".control\nop\n" + residual_check(conditions)

ANALYSES = {
    "op": """\
let supply_current_ua = -i(vvdd)*1e6
print supply_current_ua
""",
    # ugb_hz stays 0 where its measure fails, and then neither UGB nor phase margin is printed
    "ac": f"""\
ac dec {AC_POINTS} {AC_START_HZ:g} {AC_STOP_HZ:g}
meas ac dc_gain_db find vdb(out) at={AC_START_HZ:g}
let ripple_nv = {RIPPLE_OFFSET_V:g}/10^(dc_gain_db/20)*1e9
print ripple_nv
let ugb_hz = 0
meas ac ugb_hz when vdb(out)=0 fall=1
if ugb_hz > 0
  let ugb_mhz = ugb_hz/1e6
  print ugb_mhz
  let phase_deg = cph(v(out))*180/pi
  meas ac phase_ugb_deg find phase_deg at=$&ugb_hz
  let phase_margin_deg = 180 + phase_ugb_deg
  print phase_margin_deg
end
alter vinp acmag=0
alter iout acmag=1
ac lin 1 {AC_START_HZ:g} {AC_START_HZ:g}
let rout_mohm = mag(v(out))/1e6
print rout_mohm
""",
    # meas does not read noise plots, so the corner is found by a walk down from 100 kHz
    # and interpolated on log scales
    "noise": f"""\
noise v(out) vinp dec {NOISE_POINTS} {NOISE_START_HZ:g} {NOISE_STOP_HZ:g}
setplot previous
if abs(frequency[{WHITE_INDEX}] - {NOISE_STOP_HZ:g}) > 1
  echo Error: the noise grid misses 100 kHz
  quit 1
end
let white_nv = inoise_spectrum[{WHITE_INDEX}]*1e9
print white_nv
let target = sqrt(2)*inoise_spectrum[{WHITE_INDEX}]
let upper = {WHITE_INDEX}
let lower = upper - 1
while upper > 0
  let lower = upper - 1
  if inoise_spectrum[lower] >= target
    break
  end
  let upper = lower
end
if upper > 0
  let rise = ln(inoise_spectrum[lower]/target)/ln(inoise_spectrum[lower]/inoise_spectrum[upper])
  let corner_khz = frequency[lower]*(frequency[upper]/frequency[lower])^rise/1e3
  print corner_khz
else
  echo {BELOW_SWEEP_TEXT} {NOISE_START_HZ:g} Hz
end
""",
    "offset": """\
let vos_mv = (v(inn) - v(inp))*1e3
print vos_mv
""",
}


def _check(bench):
    if bench not in BENCHES:
        raise BenchError(f"no bench {bench!r} (benches: {', '.join(BENCHES)})")


def code(bench, conditions):
    """The bench's SPICE lines at the given conditions, without title line and DUT instance."""
    _check(bench)
    return circuit(conditions) + operating_point(conditions) + ANALYSES[bench] + ".endc\n"


def deck(bench, conditions, dut_include=None):
    """A whole deck of the bench, for runs outside sign-off."""
    _check(bench)
    lines = [f"* AZ1 {bench} testbench", code(bench, conditions).rstrip("\n"), DUT]
    if dut_include is not None:
        lines.append(f".include {dut_include}")
    lines.append(".end")
    return "\n".join(lines) + "\n"
