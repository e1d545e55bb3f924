* bank_ideal: the bank bench's network around an ideal 1 pF and 10 ohm
* ============================================================================
* bank_ideal.sp: known Q through each of the bank's return pins
* ============================================================================

* The part runs from BANK_A to BANK_B, VSS or VDDD, whichever of rb, rs
* and rd is 10 ohm; the others are open.
.param rb=10 rs=1e9 rd=1e9
.param vdd=1.8
.param freq=900e6

* ============================================================================
* Ideal stand-ins for the bank and the kit buffer
* ============================================================================
.subckt wigmat_bank BANK_A BANK_B B0 B1 B2 B3 VDDD VSS
cpart BANK_A part 1p
rb part BANK_B {rb}
rs part VSS {rs}
rd part VDDD {rd}
.ends

.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
eout X VGND A VGND 1
rout X VGND 1meg
.ends

* ============================================================================
* Antenna, 63+j83 ohm at 900 MHz
* ============================================================================
rant ant_in ant_mid 63
lant ant_mid 0 14.68n

.include $ROOT/benches/include/bank_sweep.sp

.control
.include $ROOT/benches/include/bank_pins.sp
tran 25p 3100n 0 25p
wrdata bank.dat $bankpins
.endc

.end
