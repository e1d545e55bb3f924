* ============================================================================
* loop_drive.sp: supplies, EN and reset of the closed-loop benches
* ============================================================================

* Needs the parameters freq, rload and xload. 24 EN periods from code 0.
.csparam stop_time=2.45e-6
.csparam window_start=1.65e-6

.include $ROOT/benches/include/supplies.sp

* EN at 10 MHz, first rising edge at 100 ns. RST_N falls at 5 ns and is
* released at 30 ns: the counter's asynchronous reset acts on a falling edge.
ven en_open 0 pulse(0 {vddd} 99.9n 200p 200p 49.8n 100n)
ren en_open EN 50
vrst rst_open 0 pwl(0 {vddd} 5n {vddd} 5.2n 0 30n 0 30.2n {vddd})
rrst rst_open RST_N 50

.include $ROOT/benches/include/loop_body.sp
