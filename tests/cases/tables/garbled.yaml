# Target case: the roles mapping is never closed
circuit: az1
kit: sky130A
limits: signoff/az1.limits.toml
roles: [input_pair: {model: pfet_01v8_lvt, finger_width_um: 10
