* diag
.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.temp 27.0
.param vdd=1.8
.param vcm=0.3
.param servo_k=100
.param servo_r=1e+09
.param servo_c=10
vvdd vdd 0 {vdd}
vvss vss 0 0
iref vdd ibias 0.4u
vinp inp 0 dc {vcm} ac 1
iout 0 out dc 0 ac 0
cload out 0 2p
bservo inn 0 v = {vcm} + 0.3*tanh({servo_k}*(v(lp) - 0.9))
eservo sense 0 out 0 1
rservo sense lp {servo_r} noisy=0
cservo lp 0 {servo_c}
.nodeset v(inn)={vcm} v(out)=0.9
xdut vdd vss inp inn out ibias az1
.include /work/main/build/az1/az1.spice
.control
op
let input_pair_gm = 16*@m.xdut.xmpb1.msky130_fd_pr__pfet_01v8_lvt[gm]
let input_pair_gds = 16*@m.xdut.xmpb1.msky130_fd_pr__pfet_01v8_lvt[gds]
let input_pair_gmbs = 16*@m.xdut.xmpb1.msky130_fd_pr__pfet_01v8_lvt[gmbs]
let input_pair_cgg = 16*@m.xdut.xmpb1.msky130_fd_pr__pfet_01v8_lvt[cgg]
let input_pair_cdd = 16*@m.xdut.xmpb1.msky130_fd_pr__pfet_01v8_lvt[cdd]
let input_pair_id = 16*@m.xdut.xmpb1.msky130_fd_pr__pfet_01v8_lvt[id]
let input_pair_vds = 16*@m.xdut.xmpb1.msky130_fd_pr__pfet_01v8_lvt[vds]
let input_pair_vdsat = 16*@m.xdut.xmpb1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let input_pair_a_gm = 16*@m.xdut.xmpa1.msky130_fd_pr__pfet_01v8_lvt[gm]
let input_pair_a_gds = 16*@m.xdut.xmpa1.msky130_fd_pr__pfet_01v8_lvt[gds]
let input_pair_a_gmbs = 16*@m.xdut.xmpa1.msky130_fd_pr__pfet_01v8_lvt[gmbs]
let input_pair_a_cgg = 16*@m.xdut.xmpa1.msky130_fd_pr__pfet_01v8_lvt[cgg]
let input_pair_a_cdd = 16*@m.xdut.xmpa1.msky130_fd_pr__pfet_01v8_lvt[cdd]
let input_pair_a_id = 16*@m.xdut.xmpa1.msky130_fd_pr__pfet_01v8_lvt[id]
let input_pair_a_vds = 16*@m.xdut.xmpa1.msky130_fd_pr__pfet_01v8_lvt[vds]
let input_pair_a_vdsat = 16*@m.xdut.xmpa1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let sink_gm = 10*@m.xdut.xmsb1.msky130_fd_pr__nfet_01v8[gm]
let sink_gds = 10*@m.xdut.xmsb1.msky130_fd_pr__nfet_01v8[gds]
let sink_gmbs = 10*@m.xdut.xmsb1.msky130_fd_pr__nfet_01v8[gmbs]
let sink_cgg = 10*@m.xdut.xmsb1.msky130_fd_pr__nfet_01v8[cgg]
let sink_cdd = 10*@m.xdut.xmsb1.msky130_fd_pr__nfet_01v8[cdd]
let sink_id = 10*@m.xdut.xmsb1.msky130_fd_pr__nfet_01v8[id]
let sink_vds = 10*@m.xdut.xmsb1.msky130_fd_pr__nfet_01v8[vds]
let sink_vdsat = 10*@m.xdut.xmsb1.msky130_fd_pr__nfet_01v8[vdsat]
let degeneration_gm = 10*@m.xdut.xmdb1.msky130_fd_pr__nfet_01v8[gm]
let degeneration_gds = 10*@m.xdut.xmdb1.msky130_fd_pr__nfet_01v8[gds]
let degeneration_gmbs = 10*@m.xdut.xmdb1.msky130_fd_pr__nfet_01v8[gmbs]
let degeneration_cgg = 10*@m.xdut.xmdb1.msky130_fd_pr__nfet_01v8[cgg]
let degeneration_cdd = 10*@m.xdut.xmdb1.msky130_fd_pr__nfet_01v8[cdd]
let degeneration_id = 10*@m.xdut.xmdb1.msky130_fd_pr__nfet_01v8[id]
let degeneration_vds = 10*@m.xdut.xmdb1.msky130_fd_pr__nfet_01v8[vds]
let degeneration_vdsat = 10*@m.xdut.xmdb1.msky130_fd_pr__nfet_01v8[vdsat]
let nmos_cascode_gm = 2*@m.xdut.xmnb1.msky130_fd_pr__nfet_01v8[gm]
let nmos_cascode_gds = 2*@m.xdut.xmnb1.msky130_fd_pr__nfet_01v8[gds]
let nmos_cascode_gmbs = 2*@m.xdut.xmnb1.msky130_fd_pr__nfet_01v8[gmbs]
let nmos_cascode_cgg = 2*@m.xdut.xmnb1.msky130_fd_pr__nfet_01v8[cgg]
let nmos_cascode_cdd = 2*@m.xdut.xmnb1.msky130_fd_pr__nfet_01v8[cdd]
let nmos_cascode_id = 2*@m.xdut.xmnb1.msky130_fd_pr__nfet_01v8[id]
let nmos_cascode_vds = 2*@m.xdut.xmnb1.msky130_fd_pr__nfet_01v8[vds]
let nmos_cascode_vdsat = 2*@m.xdut.xmnb1.msky130_fd_pr__nfet_01v8[vdsat]
let nmos_cascode_diode_side_gm = 2*@m.xdut.xmna1.msky130_fd_pr__nfet_01v8[gm]
let nmos_cascode_diode_side_gds = 2*@m.xdut.xmna1.msky130_fd_pr__nfet_01v8[gds]
let nmos_cascode_diode_side_gmbs = 2*@m.xdut.xmna1.msky130_fd_pr__nfet_01v8[gmbs]
let nmos_cascode_diode_side_cgg = 2*@m.xdut.xmna1.msky130_fd_pr__nfet_01v8[cgg]
let nmos_cascode_diode_side_cdd = 2*@m.xdut.xmna1.msky130_fd_pr__nfet_01v8[cdd]
let nmos_cascode_diode_side_id = 2*@m.xdut.xmna1.msky130_fd_pr__nfet_01v8[id]
let nmos_cascode_diode_side_vds = 2*@m.xdut.xmna1.msky130_fd_pr__nfet_01v8[vds]
let nmos_cascode_diode_side_vdsat = 2*@m.xdut.xmna1.msky130_fd_pr__nfet_01v8[vdsat]
let pmos_cascode_gm = 4*@m.xdut.xmqb1.msky130_fd_pr__pfet_01v8[gm]
let pmos_cascode_gds = 4*@m.xdut.xmqb1.msky130_fd_pr__pfet_01v8[gds]
let pmos_cascode_gmbs = 4*@m.xdut.xmqb1.msky130_fd_pr__pfet_01v8[gmbs]
let pmos_cascode_cgg = 4*@m.xdut.xmqb1.msky130_fd_pr__pfet_01v8[cgg]
let pmos_cascode_cdd = 4*@m.xdut.xmqb1.msky130_fd_pr__pfet_01v8[cdd]
let pmos_cascode_id = 4*@m.xdut.xmqb1.msky130_fd_pr__pfet_01v8[id]
let pmos_cascode_vds = 4*@m.xdut.xmqb1.msky130_fd_pr__pfet_01v8[vds]
let pmos_cascode_vdsat = 4*@m.xdut.xmqb1.msky130_fd_pr__pfet_01v8[vdsat]
let pmos_cascode_diode_side_gm = 4*@m.xdut.xmqa1.msky130_fd_pr__pfet_01v8[gm]
let pmos_cascode_diode_side_gds = 4*@m.xdut.xmqa1.msky130_fd_pr__pfet_01v8[gds]
let pmos_cascode_diode_side_gmbs = 4*@m.xdut.xmqa1.msky130_fd_pr__pfet_01v8[gmbs]
let pmos_cascode_diode_side_cgg = 4*@m.xdut.xmqa1.msky130_fd_pr__pfet_01v8[cgg]
let pmos_cascode_diode_side_cdd = 4*@m.xdut.xmqa1.msky130_fd_pr__pfet_01v8[cdd]
let pmos_cascode_diode_side_id = 4*@m.xdut.xmqa1.msky130_fd_pr__pfet_01v8[id]
let pmos_cascode_diode_side_vds = 4*@m.xdut.xmqa1.msky130_fd_pr__pfet_01v8[vds]
let pmos_cascode_diode_side_vdsat = 4*@m.xdut.xmqa1.msky130_fd_pr__pfet_01v8[vdsat]
let mirror_gm = 4*@m.xdut.xmlb1.msky130_fd_pr__pfet_01v8[gm]
let mirror_gds = 4*@m.xdut.xmlb1.msky130_fd_pr__pfet_01v8[gds]
let mirror_gmbs = 4*@m.xdut.xmlb1.msky130_fd_pr__pfet_01v8[gmbs]
let mirror_cgg = 4*@m.xdut.xmlb1.msky130_fd_pr__pfet_01v8[cgg]
let mirror_cdd = 4*@m.xdut.xmlb1.msky130_fd_pr__pfet_01v8[cdd]
let mirror_id = 4*@m.xdut.xmlb1.msky130_fd_pr__pfet_01v8[id]
let mirror_vds = 4*@m.xdut.xmlb1.msky130_fd_pr__pfet_01v8[vds]
let mirror_vdsat = 4*@m.xdut.xmlb1.msky130_fd_pr__pfet_01v8[vdsat]
let mirror_diode_side_gm = 4*@m.xdut.xmla1.msky130_fd_pr__pfet_01v8[gm]
let mirror_diode_side_gds = 4*@m.xdut.xmla1.msky130_fd_pr__pfet_01v8[gds]
let mirror_diode_side_gmbs = 4*@m.xdut.xmla1.msky130_fd_pr__pfet_01v8[gmbs]
let mirror_diode_side_cgg = 4*@m.xdut.xmla1.msky130_fd_pr__pfet_01v8[cgg]
let mirror_diode_side_cdd = 4*@m.xdut.xmla1.msky130_fd_pr__pfet_01v8[cdd]
let mirror_diode_side_id = 4*@m.xdut.xmla1.msky130_fd_pr__pfet_01v8[id]
let mirror_diode_side_vds = 4*@m.xdut.xmla1.msky130_fd_pr__pfet_01v8[vds]
let mirror_diode_side_vdsat = 4*@m.xdut.xmla1.msky130_fd_pr__pfet_01v8[vdsat]
let tail_gm = 16*@m.xdut.xmt1.msky130_fd_pr__pfet_01v8[gm]
let tail_gds = 16*@m.xdut.xmt1.msky130_fd_pr__pfet_01v8[gds]
let tail_gmbs = 16*@m.xdut.xmt1.msky130_fd_pr__pfet_01v8[gmbs]
let tail_cgg = 16*@m.xdut.xmt1.msky130_fd_pr__pfet_01v8[cgg]
let tail_cdd = 16*@m.xdut.xmt1.msky130_fd_pr__pfet_01v8[cdd]
let tail_id = 16*@m.xdut.xmt1.msky130_fd_pr__pfet_01v8[id]
let tail_vds = 16*@m.xdut.xmt1.msky130_fd_pr__pfet_01v8[vds]
let tail_vdsat = 16*@m.xdut.xmt1.msky130_fd_pr__pfet_01v8[vdsat]
print input_pair_gm input_pair_gds input_pair_gmbs input_pair_cgg input_pair_cdd input_pair_id input_pair_vds input_pair_vdsat input_pair_a_gm input_pair_a_gds input_pair_a_gmbs input_pair_a_cgg input_pair_a_cdd input_pair_a_id input_pair_a_vds input_pair_a_vdsat sink_gm sink_gds sink_gmbs sink_cgg sink_cdd sink_id sink_vds sink_vdsat degeneration_gm degeneration_gds degeneration_gmbs degeneration_cgg degeneration_cdd degeneration_id degeneration_vds degeneration_vdsat nmos_cascode_gm nmos_cascode_gds nmos_cascode_gmbs nmos_cascode_cgg nmos_cascode_cdd nmos_cascode_id nmos_cascode_vds nmos_cascode_vdsat nmos_cascode_diode_side_gm nmos_cascode_diode_side_gds nmos_cascode_diode_side_gmbs nmos_cascode_diode_side_cgg nmos_cascode_diode_side_cdd nmos_cascode_diode_side_id nmos_cascode_diode_side_vds nmos_cascode_diode_side_vdsat pmos_cascode_gm pmos_cascode_gds pmos_cascode_gmbs pmos_cascode_cgg pmos_cascode_cdd pmos_cascode_id pmos_cascode_vds pmos_cascode_vdsat pmos_cascode_diode_side_gm pmos_cascode_diode_side_gds pmos_cascode_diode_side_gmbs pmos_cascode_diode_side_cgg pmos_cascode_diode_side_cdd pmos_cascode_diode_side_id pmos_cascode_diode_side_vds pmos_cascode_diode_side_vdsat mirror_gm mirror_gds mirror_gmbs mirror_cgg mirror_cdd mirror_id mirror_vds mirror_vdsat mirror_diode_side_gm mirror_diode_side_gds mirror_diode_side_gmbs mirror_diode_side_cgg mirror_diode_side_cdd mirror_diode_side_id mirror_diode_side_vds mirror_diode_side_vdsat tail_gm tail_gds tail_gmbs tail_cgg tail_cdd tail_id tail_vds tail_vdsat
print v(xdut.fn) v(xdut.fp) v(xdut.tail) v(xdut.d1)
.endc
.end
