* ${title}
.include ${header}
.include ${netlist}

* supply and input vector
vdd vdd 0 {vdd}
${inputs}

* cell, receiver and the receiver's load
xdut 0 vdd ${dut_pins} ${cell}
xrx 0 vdd ${output} rx_out ${receiver}
xload 0 vdd rx_out load_out ${receiver}

.control
set num_threads=1
set numdgt=9
op
${probes}
let rx_level = v(rx_out)
print rx_level
let done = 1
print done
.endc
.end
