* rc step through a point bound of 300 transient points
* stop after N must follow any reset, because reset clears the stop condition
v1 in 0 pulse(0 1 1n 1n 1n 1 2)
r1 in out 1k
c1 out 0 1p
.control
stop after 300
tran 10p 20n
let points = length(time)
meas tran settle when v(out)=0.5 rise=1
let done = 1
print points settle done
.endc
.end
