WIGMAT startup bench
* ============================================================================
* startup.sp: bias start-up after 1 us and 10 ns ramps
* ============================================================================

* ============================================================================
* Supplies through bond wires
* ============================================================================
vslow sup_slow 0 pwl(0 0 100n 0 1.1u {vdd})
lslow sup_slow vdda_slow_w 1n
rslow vdda_slow_w vdda_slow 0.5
vfast sup_fast 0 pwl(0 0 100n 0 110n {vdd})
lfast sup_fast vdda_fast_w 1n
rfast vdda_fast_w vdda_fast 0.5

* ============================================================================
* Bias cells, each output into a diode-connected mirror input
* ============================================================================
xslow ib1s ib2s ib3s vcms vbqs vbls readys vdda_slow 0 wigmat_bias
xfast ib1f ib2f ib3f vcmf vbqf vblf readyf vdda_fast 0 wigmat_bias
vms ib1s ib1s_m 0
xms ib1s_m ib1s_m 0 0 sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmf ib1f ib1f_m 0
xmf ib1f_m ib1f_m 0 0 sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl2s ib2s ib2s 0 0 sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl3s ib3s ib3s 0 0 sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl2f ib2f ib2f 0 0 sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl3f ib3f ib3f 0 0 sky130_fd_pr__nfet_01v8 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
save i(vms) i(vmf) v(readys) v(readyf) v(vcms) v(vbqs) v(vbls)
tran 2n 5u

* ============================================================================
* Settling from the start of each ramp, within 5 % of the final current
* ============================================================================
meas tran ifinal_slow find i(vms) at=4.9u
meas tran ifinal_fast find i(vmf) at=4.9u
let err_slow = abs(i(vms) / ifinal_slow - 1)
let err_fast = abs(i(vmf) / ifinal_fast - 1)
meas tran tin_slow when err_slow=0.05 cross=last
meas tran tin_fast when err_fast=0.05 cross=last
let settle_slow_us = (tin_slow - 100n) * 1e6
let settle_fast_us = (tin_fast - 100n) * 1e6
let settle_us = settle_slow_us
if settle_fast_us > settle_us
  let settle_us = settle_fast_us
end
meas tran ready_slow when v(readys)=0.85 rise=1
meas tran ready_fast when v(readyf)=0.85 rise=1
let ready_slow_us = (ready_slow - 100n) * 1e6
let ready_fast_us = (ready_fast - 100n) * 1e6
let ib_ua = ifinal_slow * 1e6
meas tran vcm_v find v(vcms) at=4.9u
meas tran vbq_v find v(vbqs) at=4.9u
meas tran vbl_v find v(vbls) at=4.9u
print settle_slow_us settle_fast_us settle_us ready_slow_us ready_fast_us ib_ua
.endc
.end
