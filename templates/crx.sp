* ${title}
.include ${header}
.include ${netlist}

* supply, and a ramp up and back down on the pin
vdd vdd 0 {vdd}
vpin pin 0 PWL(0 0 ${rise_start} 0 ${rise_end} {vdd} ${fall_start} {vdd} ${fall_end} 0)

* what the pin drives
${pin_load}

.control
set num_threads=1
set numdgt=9
stop after ${max_points}
tran ${step} ${tstop}
meas tran rise_charge integ i(vpin) from=0 to=${fall_start}
meas tran fall_charge integ i(vpin) from=${fall_start} to=${tstop}
print rise_charge fall_charge
let done = 1
print done
.endc
.end
