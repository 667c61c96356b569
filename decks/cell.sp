* apex-spread ${cell} ${purpose}
* ${protocol}
* ${ngspice}
* sha256 ${model_sha256} ${model_name}
* sha256 ${netlist_sha256} ${netlist_name}
* parameters ${vector}

${parameters}
.include ${model_name}

${subckt}

.temp ${temp}
VPWR VPWR 0 ${vdd}
VGND VGND 0 0
VPB VPB 0 ${vdd}
VNB VNB 0 0
${sources}
XDUT ${ports} ${cell}
${loads}

.control
save ${saved}
${points}
.endc
.end
