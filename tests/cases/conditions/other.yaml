# AZ1's topology at other bench conditions, a test case for the testbenches, the check's and the gate's decks
circuit: az1
kit: sky130A
limits: signoff/az1.limits.toml

# operating conditions of the specification's benches
load_pf: 5.0
output_v: 0.8
vcm_v: [0.3, 1.0]

# a gate of its own, each figure just inside the binding rows of AZ1's limits
gate:
  dc_gain: {min: 86.5, unit: dB}
  unity_gain_bandwidth: {min: 2.05, unit: MHz}
  white_noise: {max: 49, unit: nV/rtHz}
  offset_sigma: {max: 1.08, unit: mV}
  headroom: {min: 40, unit: mV}

# Every nfet sink finger and every bias branch carries the reference current,
# so the sinks, the tail and the bias copies are whole numbers of unit devices.
reference_ua: 0.2

# crossings run once outside CI, with the shortest bench
crossings:
  - {name: ss_cold_low, process: ss, vdd: 1.62, temp: -40}
  - {name: ff_hot_low, process: ff, vdd: 1.62, temp: 125}
  - {name: ss_ref_high, process: ss, vdd: 1.8, temp: 27, reference: 1.2}
  - {name: ss_ref_low, process: ss, vdd: 1.8, temp: 27, reference: 0.8}
  - {name: ff_ref_high, process: ff, vdd: 1.8, temp: 27, reference: 1.2}
  - {name: ff_ref_low, process: ff, vdd: 1.8, temp: 27, reference: 0.8}
  - {name: sf_hot_low, process: sf, vdd: 1.62, temp: 125}
  - {name: sf_cold_low, process: sf, vdd: 1.62, temp: -40}
  - {name: fs_hot_low, process: fs, vdd: 1.62, temp: 125}
  - {name: fs_cold_low, process: fs, vdd: 1.62, temp: -40}

# Each role is drawn from fingers of one width, and the tables are swept at that width.
roles:
  input_pair:
    model: pfet_01v8_lvt
    finger_width_um: 10
    length_um: 6
    current_ua: 3.4
    gm_id: 15.45
  tail:
    model: pfet_01v8
    finger_width_um: 4
    length_um: 2
    current_ua: 6.8
  sink:
    model: nfet_01v8
    finger_width_um: 4
    length_um: 6
    current_ua: 4.0
  degeneration:
    model: nfet_01v8
    finger_width_um: 1
    length_um: 12
  nmos_cascode:
    model: nfet_01v8
    finger_width_um: 4
    length_um: 4
    density_ua_per_um: 0.1
  pmos_cascode:
    model: pfet_01v8
    finger_width_um: 4
    length_um: 4
    density_ua_per_um: 0.05
  mirror:
    model: pfet_01v8
    finger_width_um: 4
    length_um: 2
    density_ua_per_um: 0.05
  ncas_bias:
    model: nfet_01v8
    finger_width_um: 1
    length_um: 6
    series: 2
  pcas_bias:
    model: pfet_01v8
    finger_width_um: 1
    length_um: 12
    series: 1
