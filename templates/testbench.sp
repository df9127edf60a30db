* jetskew ${cell} ${purpose}
.lib "${models}" ${section}
.include "${netlist}"
.option seed=${seed}
.temp ${temp}

vpwr vpwr 0 ${vdd}
vgnd vgnd 0 0
${sources}
cload ${output_node} 0 1f

xdut ${connections} ${cell}

.control
set num_threads=1
${readback}
${points}
.endc
.end
