* ${title}
.include ${header}
.include ${netlist}

* supply and inputs, set to each vector in turn
vdd vdd 0 {vdd}
${inputs}

xdut 0 vdd ${dut_pins} ${cell}

.control
set num_threads=1
set numdgt=9
${vectors}
let done = 1
print done
.endc
.end
