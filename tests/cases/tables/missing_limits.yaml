# Target case: the limits file does not exist
circuit: az1
kit: sky130A
limits: signoff/absent.limits.toml
roles:
  input_pair:
    model: pfet_01v8_lvt
    finger_width_um: 10
