* ============================================================================
* loop_body.sp: macro and records of the loop benches
* ============================================================================

* Needs the network, the supplies, the EN and RST_N sources and the control
* parameters stop_time and window_start (start of the supply-current
* window, eight periods before the end).

.include $ROOT/benches/include/wigmat_ctrl.sp
.include $ROOT/build/netlist/wigmat_core.spice
.include $ROOT/build/netlist/wigmat_top.spice

xtop INC INC_RTN REF REF_RTN BANK_A BANK_B EN RST_N CODE3 CODE2 CODE1 CODE0
+ VDDA VDDD VSS wigmat_top

.control
save v(wave_fwd) v(wave_rev) v(CODE3) v(CODE2) v(CODE1) v(CODE0) v(EN) v(xtop.dec)
+ i(vvdda) i(vvddd)
set bankpath = xtop.xbank
.include $ROOT/benches/include/junction_save.sp
tran 20p $&stop_time 0 20p
.include $ROOT/benches/include/junction_measure.sp

* supply current over the last eight periods; the counter's 0.05 mA is the
* budget's estimate, since the logic draws nothing under d_cosim
meas tran idd_a avg i(vvdda) from=$&window_start to=$&stop_time
meas tran idd_d avg i(vvddd) from=$&window_start to=$&stop_time
let logic_ma = 0.05
let supply_ma = -(idd_a + idd_d) * 1e3 + logic_ma
print supply_ma logic_ma

set wr_singlescale
set wr_vecnames
wrdata loop.dat v(wave_fwd) v(wave_rev) v(CODE3) v(CODE2) v(CODE1) v(CODE0) v(EN) v(xtop.dec)
.endc
