WIGMAT model: filter-output noise
* ============================================================================
* filter_noise.sp: .noise at the latch input, core at rest
* ============================================================================

* KLU breaks .noise, so this run goes back to the sparse solver. The core
* sits at its operating point with no carrier: the Gilbert quad is balanced
* rather than switching, which makes the figure an estimate.
.options sparse
.include $ROOT/benches/include/supplies.sp

vinc inc_open 0 dc 0 ac 1
rinc inc_open INC 50
rref ref_open REF 50
vref ref_open 0 0
.include $ROOT/benches/include/returns.sp

ven EN 0 0
xcore INC INC_RTN REF REF_RTN EN DEC READY VDDA VSS wigmat_core

.control
noise v(xcore.filt_p, xcore.filt_n) vinc dec 20 10k 3g
setplot noise2
print onoise_total
.endc
.end
