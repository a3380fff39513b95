alterparam amp = ${amp}
reset
stop after ${max_points}
tran ${step} ${tstop} 0 ${max_step}
let ${tag}_amp = ${amp}
let ${tag}_start = v(${node})[0]
meas tran ${tag}_cross1 when v(${node})=${half} cross=1 from=${t0}
meas tran ${tag}_cross2 when v(${node})=${half} cross=2 from=${t0}
print ${tag}_amp ${tag}_start ${tag}_cross1 ${tag}_cross2
