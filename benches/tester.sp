WIGMAT tester bench
* ============================================================================
* tester.sp: one code sweep, decision flips counted
* ============================================================================

.param freq=900e6 rload=63 xload=83

.include $ROOT/benches/include/supplies.sp
.include $ROOT/benches/include/network.sp
.include $ROOT/build/netlist/wigmat_core.spice

* ============================================================================
* EN at 10 MHz; the code steps on each falling edge, from bench sources
* through the kit buffers that the counter drives in the macro
* ============================================================================
ven en_open 0 pulse(0 {vddd} 99.9n 200p 200p 49.8n 100n)
ren en_open EN 50
vc0 c0_open 0 pulse(0 {vddd} 149.9n 200p 200p 99.8n 200n)
vc1 c1_open 0 pulse(0 {vddd} 249.9n 200p 200p 199.8n 400n)
vc2 c2_open 0 pulse(0 {vddd} 449.9n 200p 200p 399.8n 800n)
vc3 c3_open 0 pulse(0 {vddd} 849.9n 200p 200p 799.8n 1600n)
rc0 c0_open CODE0 50
rc1 c1_open CODE1 50
rc2 c2_open CODE2 50
rc3 c3_open CODE3 50

xcore INC INC_RTN REF REF_RTN EN DEC READY VDDA VSS wigmat_core
xbuf0 CODE0 VSS VSS VDDD VDDD b0 sky130_fd_sc_hd__buf_2
xbuf1 CODE1 VSS VSS VDDD VDDD b1 sky130_fd_sc_hd__buf_2
xbuf2 CODE2 VSS VSS VDDD VDDD b2 sky130_fd_sc_hd__buf_2
xbuf3 CODE3 VSS VSS VDDD VDDD b3 sky130_fd_sc_hd__buf_2
xbank BANK_A BANK_B b0 b1 b2 b3 VDDD VSS wigmat_bank
xload DEC VSS VSS VDDD VDDD dec_buf sky130_fd_sc_hd__buf_2

.control
save v(CODE3) v(CODE2) v(CODE1) v(CODE0) v(EN) v(DEC)
set bankpath = xbank
.include $ROOT/benches/include/junction_save.sp
tran 20p 1.65u 0 20p
.include $ROOT/benches/include/junction_measure.sp
set wr_singlescale
set wr_vecnames
wrdata tester.dat v(CODE3) v(CODE2) v(CODE1) v(CODE0) v(EN) v(DEC)
.endc
.end
