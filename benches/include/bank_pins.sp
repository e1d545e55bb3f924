* ============================================================================
* bank_pins.sp: bank pin waves for its Q, into bank.dat
* ============================================================================

* Include once before the run; write the table after it with
* wrdata bank.dat $bankpins.
set bankpins = ( v(BANK_A) v(BANK_B) v(VDDD) v(VSS) vsense_a#branch vsense_b#branch vsense_vddd#branch vsense_vss#branch v(B0) v(B1) v(B2) v(B3) )
save $bankpins
set wr_singlescale
set wr_vecnames
