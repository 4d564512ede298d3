# Target case: the roles mapping is never closed
circuit: az1
kit: sky130A
limits: signoff/az1.limits.toml

# gate before layout, simulated on the schematic at every corner and input level; each figure is
# strictly tighter than the binding rows it stands for, and headroom is kept by every saturated device
gate:
  dc_gain: {min: 88, unit: dB}
  unity_gain_bandwidth: {min: 2.4, unit: MHz}
  white_noise: {max: 45, unit: nV/rtHz}
  offset_sigma: {max: 1.0, unit: mV}
  headroom: {min: 50, unit: mV}

roles: [input_pair: {model: pfet_01v8_lvt, finger_width_um: 10
