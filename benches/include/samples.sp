* ============================================================================
* samples.sp: coupler samples of a resistive load
* ============================================================================

* Needs freq, gamma and delta. The load is gamma turned by delta degrees
* towards inductive, so a positive delta always reads inductive; 0 dBm
* incident, 10 dB coupling, 100 mV peak across each 50 ohm termination.
* level_db moves the transmit level from 0 dBm and scales both samples.
* It is written into the source lines, because signoff does not follow it
* through another .param and then refuses --at level_db.
.param level_db = 0
.param side = {gamma >= 0 ? 1 : -1}
.param ref_phase = {90 * (1 - side) + side * delta}
vinc inc_open 0 sin(0 {0.2 * pow(10, level_db / 20)} {freq} 0 0 0)
rinc inc_open INC 50
vref ref_open 0 sin(0 {0.2 * pow(10, level_db / 20) * abs(gamma)} {freq} 0 0 {ref_phase})
rref ref_open REF 50
.include $ROOT/benches/include/returns.sp
