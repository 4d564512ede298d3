"""AZ1 sign-off testbenches"""

BENCHES = ("op", "ac", "noise", "offset")
DUT = "xdut vdd vss inp inn out ibias az1"

# operating point held by the servo
OUTPUT_V = 0.9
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
NOISE_START_HZ = 10
NOISE_STOP_HZ = 100e3
NOISE_POINTS = 20
WHITE_INDEX = 80
RIPPLE_OFFSET_V = 2e-3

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


# One circuit serves every bench, so the benches differ only in their analyses. The servo's
# low-pass is a noiseless resistor and a capacitor of farads, which keeps the loop open
# at every ac and noise frequency. It senses the output through a unity-gain buffer, because
# its resistor would otherwise load the output with 1 GOhm and halve the measured gain and
# output resistance.
CIRCUIT = f"""\
.param vcm=0.65
.param servo_k={SERVO_K}
.param servo_r={SERVO_R:g}
.param servo_c={SERVO_C:g}
vvdd vdd 0 {{vdd}}
vvss vss 0 0
iref vdd ibias 0.4u
vinp inp 0 dc {{vcm}} ac 1
iout 0 out dc 0 ac 0
cload out 0 2p
bservo inn 0 v = {{vcm}} + {SERVO_BOUND_V:g}*tanh({{servo_k}}*(v(lp) - {OUTPUT_V:g}))
eservo sense 0 out 0 1
rservo sense lp {{servo_r}} noisy=0
cservo lp 0 {{servo_c}}
.nodeset v(inn)={{vcm}} v(out)={OUTPUT_V:g}
"""

# A residual out of range prints an error line and ends ngspice with exit code 1, and
# sign-off voids the run on either, so no figure of it is judged.
RESIDUAL_CHECK = f"""\
let residual_inn_mv = abs(v(inn) - v(inp))*1e3
let residual_out_mv = abs(v(out) - {OUTPUT_V:g})*1e3
print residual_inn_mv residual_out_mv
if residual_inn_mv > {RESIDUAL_INN_MV} | residual_out_mv > {RESIDUAL_OUT_MV}
  echo Error: servo residual out of range so the run is void
  quit 1
end
"""
OPERATING_POINT = ".control\nop\n" + RESIDUAL_CHECK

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
  echo noise: corner_khz not measured as the density stays below 1.414 times its 100 kHz value down to {NOISE_START_HZ:g} Hz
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


def code(bench):
    """The bench's SPICE lines, without title line and DUT instance."""
    _check(bench)
    return CIRCUIT + OPERATING_POINT + ANALYSES[bench] + ".endc\n"


def deck(bench, dut_include=None):
    """A whole deck of the bench, for runs outside sign-off."""
    _check(bench)
    lines = [f"* AZ1 {bench} testbench", code(bench).rstrip("\n"), DUT]
    if dut_include is not None:
        lines.append(f".include {dut_include}")
    lines.append(".end")
    return "\n".join(lines) + "\n"
