* evalsigma transparent latch testbench: ${cell}, ${corner}
.include "${models}"
.include "${netlist}"
.option klu
.temp ${temp}

VVDD VDD 0 ${vdd}
VVSS VSS 0 0
${sources}

XDUT ${ports} ${cell}
CLOAD ${output} 0 ${load}

${initial}
.save ${saves}
.end
