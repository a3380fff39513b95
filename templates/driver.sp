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

* restoring current at VDD/2 and at the rail, and integrated over the swing. the sweep starts at
* VDD/2, because a sweep that starts at the rail printed a first current of -5e18 A with no
* warning (NAND2xp5 Y, A = B = 0, ff_low)
dc vforce ${half} ${rail} ${sweep_step}
let sweep = i(vforce)
let points = length(sweep)
let half_current = sweep[0]
let rail_current = sweep[points - 1]
let sweep_peak = vecmax(abs(sweep))
let sweep_integral = (mean(sweep)*points - (sweep[0] + sweep[points - 1])/2)*${sweep_width}
print half_current rail_current sweep_peak sweep_integral

* charge drawn by the ramp and the settling after it
stop after ${max_points}
tran ${step} ${tstop} 0 ${max_step}
meas tran ramp_charge integ i(vforce) from=0 to=${tstop}
print ramp_charge
let done = 1
print done
.endc
.end
