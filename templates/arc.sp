* ${title}
.include ${header}
.include ${netlist}
.param t1=30p t2=40p t3=50p cl=1f
${solver}

* supply, the switching pin's ramp and the side inputs
vdd vdd 0 {vdd}
vin pin 0 PWL(0 0 ${start} 0 {t1} {vdd} {t2} {vdd} {t3} 0)
${sides}

* cell and its load
xdut 0 vdd ${dut_pins} ${cell}
cload y 0 {cl}

.control
set num_threads=1
set numdgt=9
${points}
let done = 1
print done
.endc
.end
