# Target case: a finger width 2 nm off the 5 nm grid
circuit: az1
kit: sky130A
limits: signoff/az1.limits.toml
roles:
  sink:
    model: nfet_01v8
    finger_width_um: 4.002
