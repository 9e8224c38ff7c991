* evalsigma timed path testbench: ${cell} u1 QN to ${cell} u2 D, ${corner}
.include "${models}"
.include "${netlist}"
.option klu
.temp ${temp}

VVDD VDD 0 ${vdd}
VVSS VSS 0 0
VCLK clk 0 ${clock}
VDATA data 0 ${data}

XU1 ${launch} ${cell}
XU2 ${capture} ${cell}
CLINK link 0 ${load}

${initial}

.save ${saves}
.end
