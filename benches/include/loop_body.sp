* ============================================================================
* loop_body.sp: macro and records of the loop benches
* ============================================================================

* Needs the network, the supplies, the EN and RST_N sources and the control
* parameters stop_time and window_start (start of the supply-current
* window, eight periods before the end).

.include $ROOT/benches/include/wigmat_ctrl.sp
.include $ROOT/benches/include/logic_current.sp
.include $ROOT/build/netlist/wigmat_core.spice
.include $ROOT/build/netlist/wigmat_top.spice

* tester pins strapped low through the tester's 50 ohm
vtest test_open 0 0
rtest test_open TEST 50
rcode3 test_open CODE_IN3 50
rcode2 test_open CODE_IN2 50
rcode1 test_open CODE_IN1 50
rcode0 test_open CODE_IN0 50

xtop INC INC_RTN REF REF_RTN BANK_A BANK_B EN RST_N TEST CODE_IN3 CODE_IN2 CODE_IN1 CODE_IN0
+ CODE3 CODE2 CODE1 CODE0 DEC_OUT VDDA VDDD VSS wigmat_top

.control
save v(wave_fwd) v(wave_rev) v(CODE3) v(CODE2) v(CODE1) v(CODE0) v(EN) v(xtop.dec)
+ i(vvdda) i(vvddd)
set bankpath = xtop.xbank
.include $ROOT/benches/include/junction_save.sp
tran 20p $&stop_time 0 20p
.include $ROOT/benches/include/junction_measure.sp

* Supply current over the last eight periods. The counter draws nothing
* under d_cosim, so its share is the flow's power estimate at 10 MHz.
meas tran idd_a avg i(vvdda) from=$&window_start to=$&stop_time
meas tran idd_d avg i(vvddd) from=$&window_start to=$&stop_time
let supply_ma = -(idd_a + idd_d) * 1e3 + $&logic_ma
echo supply_ma = $&supply_ma
echo logic_ma = $&logic_ma

set wr_singlescale
set wr_vecnames
wrdata loop.dat v(wave_fwd) v(wave_rev) v(CODE3) v(CODE2) v(CODE1) v(CODE0) v(EN) v(xtop.dec)
.endc
