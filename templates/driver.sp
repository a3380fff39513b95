* ${title}
.include ${header}
.include ${netlist}
${struck_subckt}

* supply and input vector
vdd vdd 0 {vdd}
${inputs}

${circuit}

* the struck node held by a source that ramps from its rail to VDD/2 and then stays there
vforce ${forced_node} 0 DC ${rail} PWL(0 ${rail} ${ramp} ${half})

.control
set num_threads=1
set numdgt=9

* restoring current from VDD/2 to the rail, every point printed so that a bad one is seen
dc vforce ${half} ${sweep_stop} ${sweep_step}
let sweep = i(vforce)
let points = length(sweep)
let index = 0
while index lt points
  let sweep_current = sweep[index]
  print sweep_current
  let index = index + 1
end

* charge drawn by the ramp and the settling after it
stop after ${max_points}
tran ${step} ${tstop} 0 ${max_step}
meas tran ramp_charge integ i(vforce) from=0 to=${tstop}
print ramp_charge
let done = 1
print done
.endc
.end
