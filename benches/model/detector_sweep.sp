WIGMAT model: limiters and Gilbert cell against amplitude
* ============================================================================
* detector_sweep.sp: reflected sample stepped in amplitude and phase
* ============================================================================

* Needs freq, side, offset, first, segment and amp1 to amp5. Ten segments:
* each amplitude of the reflected sample is held for two, once at -offset
* and once at +offset deg from the null, so every amplitude gives the
* Gilbert cell's slope and null and both limiters' lags. The first segment
* is long enough for the filter to settle from the operating point, the
* others for it to settle after a step. EN stays low.
.include $ROOT/benches/include/supplies.sp

.param base = {90 * (1 - side)}
.param end1 = {first} end2 = {first + segment} end3 = {first + 2 * segment}
.param end4 = {first + 3 * segment} end5 = {first + 4 * segment} end6 = {first + 5 * segment}
.param end7 = {first + 6 * segment} end8 = {first + 7 * segment} end9 = {first + 8 * segment}
.csparam stop_time = {first + 9 * segment}

vinc inc_open 0 sin(0 0.2 {freq} 0 0 0)
rinc inc_open INC 50
vdelta delta 0 pwl(0 {-offset} {end1} {-offset} {end1 + 1n} {offset} {end3} {offset}
+ {end3 + 1n} {-offset} {end5} {-offset} {end5 + 1n} {offset} {end7} {offset}
+ {end7 + 1n} {-offset} {end9} {-offset} {end9 + 1n} {offset})
vamp amp 0 pwl(0 {amp1} {end2} {amp1} {end2 + 1n} {amp2} {end4} {amp2} {end4 + 1n} {amp3}
+ {end6} {amp3} {end6 + 1n} {amp4} {end8} {amp4} {end8 + 1n} {amp5})
bref ref_open 0 v = v(amp) * sin(6.283185307 * freq * time + (base + side * v(delta)) * pi / 180)
rref ref_open REF 50
.include $ROOT/benches/include/returns.sp

ven EN 0 0
xcore INC INC_RTN REF REF_RTN EN DEC READY VDDA VSS wigmat_core

.control
save v(xcore.sinc) v(INC_RTN) v(xcore.ainc) v(xcore.ainc_b) v(xcore.sref) v(REF_RTN)
+ v(xcore.aref) v(xcore.aref_b) v(xcore.filt_p) v(xcore.filt_n)
tran 20p $&stop_time 0 20p
set wr_singlescale
set wr_vecnames
wrdata detector.dat v(xcore.sinc) v(INC_RTN) v(xcore.ainc) v(xcore.ainc_b) v(xcore.sref) v(REF_RTN)
+ v(xcore.aref) v(xcore.aref_b) v(xcore.filt_p) v(xcore.filt_n)
.endc
.end
