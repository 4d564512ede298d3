# Target case: a role names a model that has no tables
circuit: az1
kit: sky130A
limits: signoff/az1.limits.toml
roles:
  input_pair:
    model: nofet
    finger_width_um: 10
