WIGMAT loop_ramp bench
* ============================================================================
* loop_ramp.sp: closed loop after a 1 us supply ramp
* ============================================================================

.param freq=900e6 rload=63 xload=83
.csparam stop_time=3.55e-6
.csparam window_start=2.75e-6

* ============================================================================
* Both supplies ramp over 1 us through their bond wires; EN runs from
* t = 0 and RST_N is released at the end of the ramp. RST_N starts high for
* 20 ns and then falls: the counter's model resets on a falling edge, and a
* level held low from t = 0 gives it none.
* ============================================================================
vvdda vdda_pkg 0 pwl(0 0 1u {vdd})
lvdda vdda_pkg vdda_w 1n
rvdda vdda_w VDDA 0.5
vvddd vddd_pkg 0 pwl(0 0 1u {vddd})
lvddd vddd_pkg vddd_w 1n
rvddd vddd_w VDDD 0.5
lvss VSS vss_w 1n
rvss vss_w vss_pkg 0.5
vvss vss_pkg 0 0

ven en_open 0 pulse(0 {vddd} 49.9n 200p 200p 49.8n 100n)
ren en_open EN 50
vrst rst_open 0 pwl(0 {vddd} 20n {vddd} 20.2n 0 1u 0 1.0002u {vddd})
rrst rst_open RST_N 50

.include $ROOT/benches/include/network.sp
.include $ROOT/benches/include/loop_body.sp
.end
