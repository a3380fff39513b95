.control
set num_threads=1
set numdgt=9
let half = ${vdd}/2
let move_limit = ${move_fraction}*${vdd}
let floor_amp = ${floor_amp}
let top_amp = ${top_amp}
let ratio = ${ratio}
let max_bisections = ${max_bisections}
let lo = floor_amp
let hi = top_amp
let run = 0
let bisections = 0
let phase = 0

* phase 0 validation, 1 bisection, 2 and 3 confirmation, 4 done
while phase lt 4
  if phase eq 0
    let amp = top_amp
  end
  if phase eq 1
    let amp = sqrt(lo*hi)
  end
  if phase eq 2
    let amp = ${confirm_low}*hi
  end
  if phase eq 3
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

  if phase eq 0
    if move lt move_limit
      let phase = 4
    else
      if flip
        let phase = 1
      else
        let phase = 4
      end
    end
  else
    if phase eq 1
      if flip
        let hi = amp
      else
        let lo = amp
      end
      let bisections = bisections + 1
      if hi le ratio*lo
        let phase = 2
      end
      if bisections ge max_bisections
        let phase = 2
      end
    else
      let phase = phase + 1
    end
  end
end
let done = run
print done
.endc
