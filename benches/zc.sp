WIGMAT zc bench
* ============================================================================
* zc.sp: zero-crossing error at a resistive load
* ============================================================================

.param delta=0

.include $ROOT/benches/include/supplies.sp
.include $ROOT/benches/include/samples.sp
.include $ROOT/build/netlist/wigmat_core.spice

* ============================================================================
* One decision per run: EN rises at 60 ns, after the filter has settled
* ============================================================================
ven en_open 0 pulse(0 {vdd} 59.9n 200p 200p 20n 100n)
ren en_open EN 50
xcore INC INC_RTN REF REF_RTN EN DEC READY VDDA VSS wigmat_core
xload DEC VSS VSS VDDA VDDA dec_buf sky130_fd_sc_hd__buf_2

.control
save v(DEC) v(VDDA)

* ============================================================================
* Search on delta over +-16 deg: 7 decisions, 0.25 deg resolution
* ============================================================================
let delta_now = 0
let undecided = 0
let step = 8
let index = 0
while index < 7
  alterparam delta = $&delta_now
  reset
  tran 20p 62n 0 20p
  meas tran dec_level find v(DEC) at=61.9n
  meas tran supply_level find v(VDDA) at=61.9n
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
  let step = step / 2
  let index = index + 1
end
* an undecided latch voids the search
let error_deg = delta_now + 100 * undecided
print error_deg
.endc
.end
