* bank_low_r: capacitor bank with a 12.5 ohm antenna, 950 MHz, 0 dBm
* ============================================================================
* bank_low_r.sp: bank junction and oxide, 12.5 ohm antenna
* ============================================================================

.param freq=950e6

* ============================================================================
* Antenna, resistive 12.5 ohm (|G| 0.6)
* ============================================================================
rant ant_in 0 12.5

.include $ROOT/benches/include/bank_sweep.sp

.control
save v(BANK_A) v(BANK_B) vsense_a#branch vsense_b#branch
set bankpath = x1
.include $ROOT/benches/include/junction_save.sp
tran 25p 3100n 0 25p

.include $ROOT/benches/include/junction_measure.sp
.endc

.end
