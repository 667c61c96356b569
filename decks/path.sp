* apex-spread ${design} ${purpose}
* ${protocol}
* ${ngspice}
* sha256 ${model_sha256} ${model_name}
${netlist_lines}

${parameters}
.include ${model_name}

${subckts}

.temp ${temp}
VPWR VPWR 0 ${vdd}
VGND VGND 0 0
VPB VPB 0 ${vdd}
VNB VNB 0 0
${sources}
${instances}
${loads}

.control
save ${saved}
${points}
.endc
.end
