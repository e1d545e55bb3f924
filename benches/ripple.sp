WIGMAT ripple bench
* ============================================================================
* ripple.sp: zero-crossing shift under supply ripple
* ============================================================================

.param delta=0

.include $ROOT/benches/include/supplies.sp
.include $ROOT/benches/include/samples.sp
.include $ROOT/build/netlist/wigmat_core.spice

* ============================================================================
* One decision per run at 110 ns, after the ripple's first rising edge
* ============================================================================
ven en_open 0 pulse(0 {vdd} 109.9n 200p 200p 20n 200n)
ren en_open EN 50
xcore INC INC_RTN REF REF_RTN EN DEC READY VDDA VSS wigmat_core
xload DEC VSS VSS VDDD VDDD dec_buf sky130_fd_sc_hd__buf_2

* Gear integration: with trapezoidal steps the bond wires' node vdda_w rang
* at the ripple edges on the extracted core, and some runs stopped at their
* last time point with "timestep too small"
.option method=gear

.control
save v(DEC) v(VDDA) v(VSS)

* ripple rising edge against the decision: -90 -70 -50 -30 -20 -10 -3 +2 ns,
* so its edges sweep the whole EN period; the first case has no ripple
let delays = vector(9)
let delays[1] = 20n
let delays[2] = 40n
let delays[3] = 60n
let delays[4] = 80n
let delays[5] = 90n
let delays[6] = 0
let delays[7] = 7n
let delays[8] = 12n
let errors = vector(9)
let bounce = 0
let undecided = 0
* DEC is read 3.9 ns after EN rises, as in the zc bench
let search_stop = 114e-9

* Steps of up to 50 ps, 22 a carrier period, against 20 ps in the zc bench:
* at 20 ps the 63 decisions overran the bench's CPU budget. Three crossings
* at tt moved by 0.04 deg or less; at 60 ps one of them moved by 0.11 deg.
set search_step_limit = 50p

let case = 0
while case < 9
  let delay_now = delays[case]
  alterparam ripple_delay = $&delay_now
  if case = 0
    alterparam ripple = 0
  else
    alterparam ripple = 0.1
  end

  let track_bounce = 0
  if case > 0
    let track_bounce = 1
  end
.include $ROOT/benches/include/search.sp
  let errors[case] = delta_now
  echo "case" $&case "error_deg" $&delta_now
  let case = case + 1
end

* an undecided latch voids the figure
let shifts = abs(errors - errors[0])
let shift_deg = vecmax(shifts) + 100 * undecided
let error_deg = errors[0]
let vss_bounce_mv = bounce * 1e3
print error_deg shift_deg vss_bounce_mv
.endc
.end
