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
