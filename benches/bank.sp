* bank: capacitor bank in the matching network, 900 MHz, 0 dBm
* ============================================================================
* bank.sp: bank Q, junction and oxide over a code sweep
* ============================================================================

.param freq=900e6

* ============================================================================
* Antenna, 63+j83 ohm at 900 MHz
* ============================================================================
rant ant_in ant_mid 63
lant ant_mid 0 14.68n

.include $ROOT/benches/include/bank_sweep.sp

.control
.include $ROOT/benches/include/bank_pins.sp
set bankpath = x1
.include $ROOT/benches/include/junction_save.sp
tran 25p 3100n 0 25p

* Q at every code comes from the table, in the post step
wrdata bank.dat $bankpins

.include $ROOT/benches/include/junction_measure.sp
.endc

.end
