* ${title}
.include ${header}
.include ${netlist}
${struck_subckt}
.param amp=0

* the default chgtol (10 fC) is more than these nodes ever hold, which leaves the
* time step without truncation-error control while the struck node slews
.options chgtol=${chgtol}

* trapezoidal integration rings at the junction diode as it turns on under the largest
* pulses and stops with "timestep too small" (NAND2xp5 Y through 100 um of M7), so
* second-order gear is used
.options method=gear maxord=2

* empty, except in a rerun of a deck that stopped with "timestep too small"
${solver}

* supply and input vector
vdd vdd 0 {vdd}
${inputs}

* struck cell, net on its output, receiver and the receiver's load
xdut 0 vdd ${dut_pins} ${struck_cell}
${net}
xrx 0 vdd ${rx_in} rx_out ${receiver}
xload 0 vdd rx_out load_out ${receiver}

* double-exponential strike with the junction of the struck diffusion
istrike ${source_plus} ${source_minus} EXP(0 {amp} ${t0} ${tau_r} ${t0} ${tau_f})
vsense ${sense_plus} ${sense_minus} 0
djunction ${diode_anode} ${diode_cathode} strike_junction
.model strike_junction d is=${diode_is}

* ngspice sets no breakpoint at the start of an EXP source, so a 5 ps step can land
* well into the pulse and fail to converge. this idle source puts a breakpoint at t0.
vmark strike_mark 0 PWL(0 0 ${t0} 0 ${t0_after} 1)
rmark strike_mark 0 1e9

${control}
.end
