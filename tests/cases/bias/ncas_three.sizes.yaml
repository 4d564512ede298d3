# AZ1 sizes with a three-finger NMOS cascode bias stack, a test case for the bias solve (the committed sizes otherwise)
circuit: az1
kit: sky130A
origin: test case
target: targets/az1.yaml
reference_ua: 0.4
devices:
  input_pair: {model: sky130_fd_pr__pfet_01v8_lvt, fingers: 16, finger_width_um: 10.0, length_um: 6.0, rows: 2, current_ua: 3.4}
  tail: {model: sky130_fd_pr__pfet_01v8, fingers: 17, finger_width_um: 4.0, length_um: 2.0, current_ua: 6.8}
  sink: {model: sky130_fd_pr__nfet_01v8, fingers: 10, finger_width_um: 4.0, length_um: 6.0, current_ua: 4.0}
  degeneration: {model: sky130_fd_pr__nfet_01v8, fingers: 10, finger_width_um: 1.0, length_um: 12.0, current_ua: 4.0}
  nmos_cascode: {model: sky130_fd_pr__nfet_01v8, fingers: 2, finger_width_um: 4.0, length_um: 4.0, current_ua: 0.6}
  pmos_cascode: {model: sky130_fd_pr__pfet_01v8, fingers: 3, finger_width_um: 4.0, length_um: 4.0, current_ua: 0.6}
  mirror: {model: sky130_fd_pr__pfet_01v8, fingers: 3, finger_width_um: 4.0, length_um: 2.0, current_ua: 0.6}
  ncas_bias: {model: sky130_fd_pr__nfet_01v8, fingers: 1, series: 3, finger_width_um: 1.0, length_um: 6.0, current_ua: 0.4}
  pcas_bias: {model: sky130_fd_pr__pfet_01v8, fingers: 1, series: 1, finger_width_um: 1.0, length_um: 12.0, current_ua: 0.4}
