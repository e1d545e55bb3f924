WIGMAT model: latch offset
* ============================================================================
* latch_null.sp: latch alone, decision searched on its input
* ============================================================================

* Needs vcm, the filter's common mode.
.param vdiff = 0

vdd vdda 0 {vdd}
ven ens 0 pulse(0 {vdd} 20n 200p 200p 20n 100n)
ren ens en 50
bp ps 0 v = vcm + 0.5 * vdiff
bn ns 0 v = vcm - 0.5 * vdiff
.include $ROOT/benches/include/filter_output.sp
x1 inp inn en dec vdda 0 wigmat_latch
x2 dec 0 0 vdda vdda decbuf sky130_fd_sc_hd__buf_2

* ============================================================================
* Search on vdiff over +-8 mV: 9 decisions, 0.02 mV resolution
* ============================================================================
.control
save v(dec) v(vdda)
let vdiff_now = 0
let undecided = 0
let step = 4e-3
let index = 0
while index < 9
  alterparam vdiff = $&vdiff_now
  reset
  tran 20p 24n 0 20p
  meas tran dec_level find v(dec) at=23.9n
  meas tran supply_level find v(vdda) at=23.9n
  let share = dec_level / supply_level
  if share > 0.2 and share < 0.8
    echo "DEC undecided at vdiff" $&vdiff_now
    let undecided = 1
  end
  if share > 0.5
    let vdiff_now = vdiff_now - step
  else
    let vdiff_now = vdiff_now + step
  end
  let step = step / 2
  let index = index + 1
end
let offset_mv = vdiff_now * 1000
echo offset_mv = $&offset_mv
echo undecided = $&undecided
.endc
.end
