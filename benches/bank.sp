* bank: capacitor bank in the matching network, 900 MHz, 0 dBm
* ============================================================================
* bank.sp: bank Q, junction and oxide over a code sweep
* ============================================================================

.param freq=900e6

* ============================================================================
* Supplies through bond wires
* ============================================================================
* The bank has no VDDA pin. VDDD sits at the corner's supply, which is
* VDDA's level too, so it is fed from the corner's vdd.
vvddd vddd_pkg 0 {vdd}
lvddd vddd_pkg vddd_w 1n
rvddd vddd_w VDDD 0.5
lvss VSS vss_w 1n
rvss vss_w 0 0.5

* ============================================================================
* Source, series inductor and antenna
* ============================================================================
* The carrier ramps up over 10 ns, so the start does not overshoot.
bpa pa_open 0 v = 0.6325 * sin(6.283185307 * freq * time) * min(1, time / 10n)
rpa pa_open pa 50
lser pa ind_mid 26.5n
rser ind_mid ind_out 5
vsense_a ind_out BANK_A 0
vsense_b BANK_B ant_in 0
rant ant_in ant_mid 63
lant ant_mid 0 14.68n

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

.control
save v(BANK_A) v(BANK_B) vsense_a#branch vsense_b#branch
set bankpath = x1
.include $ROOT/benches/include/junction_save.sp
tran 25p 3100n 0 25p

* Q and capacitance from the fundamental over the last 32 cycles of
* each code on the way up
let w = 6.283185307 * 900e6
let vab = v(BANK_A) - v(BANK_B)
let iab = (vsense_a#branch + vsense_b#branch) / 2
let vc = vab * cos(w * time)
let vs = vab * sin(w * time)
let ic = iab * cos(w * time)
let is = iab * sin(w * time)
let q_min = 1e9
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let t_end = ($k + 1) * 100n - 4n
  let t_start = t_end - 35.5556n
  meas tran vr integ vc from=$&t_start to=$&t_end
  meas tran vi integ vs from=$&t_start to=$&t_end
  meas tran ir integ ic from=$&t_start to=$&t_end
  meas tran ii integ is from=$&t_start to=$&t_end
  let den = ir * ir + ii * ii
  let r = (vr * ir + vi * ii) / den
  let x = (ir * vi - vr * ii) / den
  let q = abs(x) / r
  let cap_pf = 1e12 / (w * abs(x))
  echo q$k = $&q
  echo cap_pf_$k = $&cap_pf
  let q_min = (q_min + q - abs(q_min - q)) / 2
  if $k = 0
    let cap_pf_min = cap_pf
  end
  if $k = 15
    let cap_pf_max = cap_pf
  end
end
echo q_min = $&q_min
echo cap_pf_min = $&cap_pf_min
echo cap_pf_max = $&cap_pf_max

.include $ROOT/benches/include/junction_measure.sp
.endc

.end
