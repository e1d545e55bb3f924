WIGMAT tester bench
* ============================================================================
* tester.sp: code sweep through tester mode, decision flips counted
* ============================================================================

.param freq=900e6 rload=63 xload=83

.include $ROOT/benches/include/supplies.sp
.include $ROOT/benches/include/network.sp
.include $ROOT/benches/include/wigmat_ctrl.sp
.include $ROOT/build/netlist/wigmat_core.spice
.include $ROOT/build/netlist/wigmat_top.spice

* ============================================================================
* EN, reset and tester pins, each through 50 ohm with 200 ps edges
* ============================================================================
* EN rises at 10 ns and every 100 ns. The counter leaves reset at the
* falling edge at 160 ns and TEST, high from the start, is in force after
* the one at 360 ns, so CODE_IN is loaded from 460 ns on. CODE_IN moves
* 20 ns after each falling edge: 0 to 15 one code a period, then the
* full-scale jumps to 0 and back to 15.
ven en_open 0 pulse(0 {vddd} 9.9n 200p 200p 49.8n 100n)
ren en_open EN 50
vrst rst_open 0 pwl(0 {vddd} 5n {vddd} 5.2n 0 30n 0 30.2n {vddd})
rrst rst_open RST_N 50
vtest test_open 0 {vddd}
rtest test_open TEST 50

vcode3 code3_open 0 pwl(0 0 1179.9n 0 1180.1n {vddd} 1979.9n {vddd} 1980.1n 0 2079.9n 0
+ 2080.1n {vddd})
vcode2 code2_open 0 pwl(0 0 779.9n 0 780.1n {vddd} 1179.9n {vddd} 1180.1n 0 1579.9n 0
+ 1580.1n {vddd} 1979.9n {vddd} 1980.1n 0 2079.9n 0 2080.1n {vddd})
vcode1 code1_open 0 pwl(0 0 579.9n 0 580.1n {vddd} 779.9n {vddd} 780.1n 0 979.9n 0
+ 980.1n {vddd} 1179.9n {vddd} 1180.1n 0 1379.9n 0 1380.1n {vddd} 1579.9n {vddd} 1580.1n 0
+ 1779.9n 0 1780.1n {vddd} 1979.9n {vddd} 1980.1n 0 2079.9n 0 2080.1n {vddd})
vcode0 code0_open 0 pwl(0 0 479.9n 0 480.1n {vddd} 579.9n {vddd} 580.1n 0 679.9n 0
+ 680.1n {vddd} 779.9n {vddd} 780.1n 0 879.9n 0 880.1n {vddd} 979.9n {vddd} 980.1n 0
+ 1079.9n 0 1080.1n {vddd} 1179.9n {vddd} 1180.1n 0 1279.9n 0 1280.1n {vddd} 1379.9n {vddd}
+ 1380.1n 0 1479.9n 0 1480.1n {vddd} 1579.9n {vddd} 1580.1n 0 1679.9n 0 1680.1n {vddd}
+ 1779.9n {vddd} 1780.1n 0 1879.9n 0 1880.1n {vddd} 1979.9n {vddd} 1980.1n 0 2079.9n 0
+ 2080.1n {vddd})
rcode3 code3_open CODE_IN3 50
rcode2 code2_open CODE_IN2 50
rcode1 code1_open CODE_IN1 50
rcode0 code0_open CODE_IN0 50

xtop INC INC_RTN REF REF_RTN BANK_A BANK_B EN RST_N TEST CODE_IN3 CODE_IN2 CODE_IN1 CODE_IN0
+ CODE3 CODE2 CODE1 CODE0 DEC_OUT VDDA VDDD VSS wigmat_top

* pad and probe on DEC_OUT
cdec_out DEC_OUT 0 2p

.control
save v(CODE3) v(CODE2) v(CODE1) v(CODE0) v(EN) v(DEC_OUT)
set bankpath = xtop.xbank
.include $ROOT/benches/include/junction_save.sp
tran 20p 2.28u 0 20p
.include $ROOT/benches/include/junction_measure.sp
set wr_singlescale
set wr_vecnames
wrdata tester.dat v(CODE3) v(CODE2) v(CODE1) v(CODE0) v(EN) v(DEC_OUT)
.endc
.end
