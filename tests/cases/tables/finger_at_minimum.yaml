# Target case: a finger exactly at the kit's 0.42 um
circuit: az1
kit: sky130A
limits: signoff/az1.limits.toml
roles:
  sink:
    model: nfet_01v8
    finger_width_um: 0.42
