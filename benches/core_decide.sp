WIGMAT core_decide bench
* ============================================================================
* core_decide.sp: decisions of the core on clearly reactive loads
* ============================================================================

* Four decisions at |G| 0.2 and 0.6, both signs, each load turned 20 deg
* inductive or capacitive. DEC must read inductive exactly when delta is
* positive.
.param freq=900e6 gamma=0.2 delta=20

.include $ROOT/benches/include/supplies.sp
.include $ROOT/benches/include/samples.sp
.include $ROOT/build/netlist/wigmat_core.spice

ven en_open 0 pulse(0 {vdd} 59.9n 200p 200p 20n 100n)
ren en_open EN 50
xcore INC INC_RTN REF REF_RTN EN DEC READY VDDA VSS wigmat_core
xload DEC VSS VSS VDDA VDDA dec_buf sky130_fd_sc_hd__buf_2

.control
save v(DEC) v(VDDA)
set wrong = 0
foreach k 1 2 3 4
  set g = 0.2
  set d = 20
  if $k = 2
    set g = -0.2
    set d = -20
  end
  if $k = 3
    set g = 0.6
    set d = -20
  end
  if $k = 4
    set g = -0.6
  end
  alterparam gamma = $g
  alterparam delta = $d
  reset
  tran 20p 64n 0 20p
  meas tran dec_level find v(DEC) at=63.9n
  meas tran supply_level find v(VDDA) at=63.9n
  let share = dec_level / supply_level
  echo "gamma $g delta $d dec_share $&share"
  set miss = 0
  if share > 0.2 and share < 0.8
    set miss = 1
  end
  if $d > 0 and share < 0.5
    set miss = 1
  end
  if $d < 0 and share > 0.5
    set miss = 1
  end
  let total = $wrong + $miss
  set wrong = "$&total"
end
echo "wrong_decisions = $wrong"
.endc
.end
