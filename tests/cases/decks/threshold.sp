* threshold and process terms of one device of each type, at mismatch_z 0 and 1
${models}
.temp 25
VD d 0 0.9
VG g 0 0.9
VPWR vpwr 0 1.8
XN0 d g 0 0 sky130_fd_pr__nfet_01v8 ${nfet} mismatch_z=0
XN1 d g 0 0 sky130_fd_pr__nfet_01v8 ${nfet} mismatch_z=1
XP0 d g vpwr vpwr sky130_fd_pr__pfet_01v8_hvt ${pfet} mismatch_z=0
XP1 d g vpwr vpwr sky130_fd_pr__pfet_01v8_hvt ${pfet} mismatch_z=1
.end
