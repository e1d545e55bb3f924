* ============================================================================
* search.sp: seven decisions on the load's phase, 0.25 deg resolution
* ============================================================================

* Control code, included inside .control. Needs the vectors search_stop (end
* of each run, s), undecided, bounce and track_bounce (1 keeps the largest
* VSS swing in bounce). Leaves the crossing in delta_now. Each decision starts
* again from the operating point and reads DEC 0.1 ns before the run ends.
* The variable search_step_limit, if set, caps the time step (20 ps if not).

if $?search_step_limit = 0
  set search_step_limit = 20p
end

let delta_now = 0
let step = 8
let index = 0
let search_at = search_stop - 1e-10
while index < 7
  alterparam delta = $&delta_now
  reset
  tran 20p $&search_stop 0 $search_step_limit
  meas tran dec_level find v(DEC) at=$&search_at
  meas tran supply_level find v(VDDA) at=$&search_at
  let share = dec_level / supply_level
  if share > 0.2 and share < 0.8
    echo "DEC undecided at delta" $&delta_now
    let undecided = 1
  end
  if share > 0.5
    let delta_now = delta_now - step
  else
    let delta_now = delta_now + step
  end
  if track_bounce > 0
    meas tran vss_high max v(VSS) from=10n to=$&search_stop
    meas tran vss_low min v(VSS) from=10n to=$&search_stop
    if vss_high - vss_low > bounce
      let bounce = vss_high - vss_low
    end
  end
  let step = step / 2
  let index = index + 1
end
