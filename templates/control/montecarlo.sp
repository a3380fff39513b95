.control
set num_threads=1
set numdgt=9
let half = ${vdd}/2
let move_limit = ${move_fraction}*${vdd}
let top_amp = ${top_amp}
let widen = ${widen}
let max_widenings = ${max_widenings}
let ratio = ${ratio}
let max_bisections = ${max_bisections}
let lo = ${low_amp}
let hi = ${high_amp}
let run = 0
let bisections = 0
let widenings = 0
let phase = 0

* phase 0 validation, 1 and 2 the bracket's ends, 3 bisection, 4 and 5 confirmation, 6 done,
* 7 the bracket widened past its limit
while phase lt 6
  if phase eq 0
    let amp = top_amp
  end
  if phase eq 1
    let amp = lo
  end
  if phase eq 2
    let amp = hi
  end
  if phase eq 3
    let amp = sqrt(lo*hi)
  end
  if phase eq 4
    let amp = ${confirm_low}*hi
  end
  if phase eq 5
    let amp = ${confirm_high}*hi
  end
  alterparam amp = $$&amp
  reset
  stop after ${max_points}
  tran ${step} ${tstop} 0 ${max_step}
  meas tran rx_min min v(rx_out) from=${t0}
  meas tran rx_max max v(rx_out) from=${t0}
  meas tran net_min min v(${struck_node}) from=${t0}
  meas tran net_max max v(${struck_node}) from=${t0}
  meas tran charge integ i(vsense) from=0 to=${tstop}
  let rx_start = v(rx_out)[0]
  let net_start = v(${struck_node})[0]
  let run = run + 1
  print run phase amp charge rx_start rx_min rx_max net_start net_min net_max

  let rx_high = rx_start gt half
  let flip = (rx_high and (rx_min lt half)) or ((not rx_high) and (rx_max gt half))
  let move = rx_max - rx_start
  if rx_start - rx_min gt move
    let move = rx_start - rx_min
  end

  let next = phase
  if phase eq 0
    let next = 6
    if move ge move_limit
      if flip
        let next = 1
      end
    end
  end
  if phase eq 1
    let next = 2
    if flip
      let lo = lo/widen
      let widenings = widenings + 1
      let next = 1
    end
  end
  if phase eq 2
    let next = 3
    if not flip
      let hi = hi*widen
      let widenings = widenings + 1
      let next = 2
    end
  end
  if phase eq 3
    if flip
      let hi = amp
    else
      let lo = amp
    end
    let bisections = bisections + 1
    if hi le ratio*lo
      let next = 4
    end
    if bisections ge max_bisections
      let next = 4
    end
  end
  if phase eq 4
    let next = 5
  end
  if phase eq 5
    let next = 6
  end
  if widenings gt max_widenings
    let next = 7
  end
  let phase = next
end
let done = run
print done
.endc
