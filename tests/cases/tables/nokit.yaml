# Target case: a kit that is not on this machine
circuit: az1
kit: nokit
limits: signoff/az1.limits.toml
roles:
  sink:
    model: nfet_01v8
    finger_width_um: 4
