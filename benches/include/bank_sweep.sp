* ============================================================================
* bank_sweep.sp: bank in its network, codes 0 to 15 and back
* ============================================================================

* Needs the parameter freq and an antenna from ant_in to ground. The code
* steps once every 100 ns through kit buffers on VDDD.

* ============================================================================
* Supplies through bond wires
* ============================================================================
* The bank has no VDDA pin. VDDD sits at the corner's supply, which is
* VDDA's level too, so it is fed from the corner's vdd.
vvddd vddd_pkg 0 {vdd}
lvddd vddd_pkg vddd_w 1n
rvddd vddd_w vddd_pin 0.5
vsense_vddd vddd_pin VDDD 0
vsense_vss VSS vss_pin 0
lvss vss_pin vss_w 1n
rvss vss_w 0 0.5

* ============================================================================
* Source and series inductor
* ============================================================================
* The carrier ramps up over 10 ns, so the start does not overshoot.
bpa pa_open 0 v = 0.6325 * sin(6.283185307 * freq * time) * min(1, time / 10n)
rpa pa_open pa 50
lser pa ind_mid 26.5n
rser ind_mid ind_out 5
vsense_a ind_out BANK_A 0
vsense_b BANK_B ant_in 0

* ============================================================================
* Codes 0 to 15 and back, one code every 100 ns
* ============================================================================
vcode0 code0_src 0 pwl(0 0
+ 100n 0 100.2n {vdd}
+ 200n {vdd} 200.2n 0
+ 300n 0 300.2n {vdd}
+ 400n {vdd} 400.2n 0
+ 500n 0 500.2n {vdd}
+ 600n {vdd} 600.2n 0
+ 700n 0 700.2n {vdd}
+ 800n {vdd} 800.2n 0
+ 900n 0 900.2n {vdd}
+ 1000n {vdd} 1000.2n 0
+ 1100n 0 1100.2n {vdd}
+ 1200n {vdd} 1200.2n 0
+ 1300n 0 1300.2n {vdd}
+ 1400n {vdd} 1400.2n 0
+ 1500n 0 1500.2n {vdd}
+ 1600n {vdd} 1600.2n 0
+ 1700n 0 1700.2n {vdd}
+ 1800n {vdd} 1800.2n 0
+ 1900n 0 1900.2n {vdd}
+ 2000n {vdd} 2000.2n 0
+ 2100n 0 2100.2n {vdd}
+ 2200n {vdd} 2200.2n 0
+ 2300n 0 2300.2n {vdd}
+ 2400n {vdd} 2400.2n 0
+ 2500n 0 2500.2n {vdd}
+ 2600n {vdd} 2600.2n 0
+ 2700n 0 2700.2n {vdd}
+ 2800n {vdd} 2800.2n 0
+ 2900n 0 2900.2n {vdd}
+ 3000n {vdd} 3000.2n 0)
rcode0 code0_src code0_in 50
xbuf0 code0_in VSS VSS VDDD VDDD B0 sky130_fd_sc_hd__buf_2
vcode1 code1_src 0 pwl(0 0
+ 200n 0 200.2n {vdd}
+ 400n {vdd} 400.2n 0
+ 600n 0 600.2n {vdd}
+ 800n {vdd} 800.2n 0
+ 1000n 0 1000.2n {vdd}
+ 1200n {vdd} 1200.2n 0
+ 1400n 0 1400.2n {vdd}
+ 1700n {vdd} 1700.2n 0
+ 1900n 0 1900.2n {vdd}
+ 2100n {vdd} 2100.2n 0
+ 2300n 0 2300.2n {vdd}
+ 2500n {vdd} 2500.2n 0
+ 2700n 0 2700.2n {vdd}
+ 2900n {vdd} 2900.2n 0)
rcode1 code1_src code1_in 50
xbuf1 code1_in VSS VSS VDDD VDDD B1 sky130_fd_sc_hd__buf_2
vcode2 code2_src 0 pwl(0 0
+ 400n 0 400.2n {vdd}
+ 800n {vdd} 800.2n 0
+ 1200n 0 1200.2n {vdd}
+ 1900n {vdd} 1900.2n 0
+ 2300n 0 2300.2n {vdd}
+ 2700n {vdd} 2700.2n 0)
rcode2 code2_src code2_in 50
xbuf2 code2_in VSS VSS VDDD VDDD B2 sky130_fd_sc_hd__buf_2
vcode3 code3_src 0 pwl(0 0
+ 800n 0 800.2n {vdd}
+ 2300n {vdd} 2300.2n 0)
rcode3 code3_src code3_in 50
xbuf3 code3_in VSS VSS VDDD VDDD B3 sky130_fd_sc_hd__buf_2

x1 BANK_A BANK_B B0 B1 B2 B3 VDDD VSS wigmat_bank
