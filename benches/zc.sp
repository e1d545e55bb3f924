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
* DEC is read 3.9 ns after EN rises: near the crossing the drawn latch
* takes up to 1.9 ns to resolve, and the counter reads DEC 50 ns later
let search_stop = 64e-9
let undecided = 0
let bounce = 0
let track_bounce = 0
.include $ROOT/benches/include/search.sp

* an undecided latch voids the search
let error_deg = delta_now + 100 * undecided
print error_deg
.endc
.end
