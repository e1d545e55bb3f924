WIGMAT model: split transfer
* ============================================================================
* split_ac.sp: small-signal transfer from each source to its limiter input
* ============================================================================

.include $ROOT/benches/include/supplies.sp

* each coupler source through 50 ohm, returns bonded apart
vinc inc_open 0 dc 0 ac 1
rinc inc_open INC 50
vref ref_open 0 dc 0 ac 0
rref ref_open REF 50
.include $ROOT/benches/include/returns.sp

ven EN 0 0
xcore INC INC_RTN REF REF_RTN EN DEC READY VDDA VSS wigmat_core

.control
set wr_singlescale
set wr_vecnames
ac lin 11 850e6 950e6
let incident_re = real(v(xcore.sinc) - v(INC_RTN))
let incident_im = imag(v(xcore.sinc) - v(INC_RTN))
wrdata split_inc.dat incident_re incident_im
alter vinc ac = 0
alter vref ac = 1
ac lin 11 850e6 950e6
let reflected_re = real(v(xcore.sref) - v(REF_RTN))
let reflected_im = imag(v(xcore.sref) - v(REF_RTN))
wrdata split_ref.dat reflected_re reflected_im
.endc
.end
