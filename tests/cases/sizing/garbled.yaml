# Target case: an unclosed flow mapping, so the YAML is garbled
circuit: az1
kit: sky130A
limits: signoff/az1.limits.toml
roles: {input_pair: [model: pfet_01v8_lvt
