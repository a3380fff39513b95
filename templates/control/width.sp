.control
set num_threads=1
set numdgt=9
${runs}
let done = 1
print done
.endc
