WIGMAT limiter bench
* ============================================================================
* limiter.sp: both limiters on the bias cell, fed by the split
* ============================================================================

* Each run drives the core's pin pairs as the coupler does at a resistive
* load of reflection coefficient gamma_now, so the limiters see exactly the
* amplitudes that the split delivers at this corner and frequency.
.param gamma_now = 0.2
.param fsig      = 900e6


.include $ROOT/benches/include/supplies.sp
.include $ROOT/build/netlist/wigmat_core.spice

* ============================================================================
* Coupler samples, 100 mV peak incident across 50 ohm, each on its return
* ============================================================================
* The carrier ramps up over 2 ns, so the coupling capacitors keep their bias.
vinc inc_open 0 sin(0 0.2 {fsig} 0 0 0)
binc inc_ramp 0 v = v(inc_open) * min(1, time / 2n)
vinc_ac inc_ramp inc_drive dc 0 ac 1
rinc inc_drive INC 50
vref ref_open 0 dc 0 sin(0 {0.2 * gamma_now} {fsig} 0 0 90)
bref ref_ramp 0 v = v(ref_open) * min(1, time / 2n)
rref ref_ramp REF 50
.include $ROOT/benches/include/returns.sp

* The latch is held idle, so the limiters and the Gilbert cell load it as in
* operation but no decision kicks the filter.
ven EN 0 0
xcore INC INC_RTN REF REF_RTN EN DEC READY VDDA VSS wigmat_core
xload DEC VSS VSS VDDA VDDA dec_buf sky130_fd_sc_hd__buf_2

bvin_i vin_i 0 v = v(xcore.sinc) - v(INC_RTN)
bvout_i vout_i 0 v = v(xcore.ainc) - v(xcore.ainc_b)
bvin_r vin_r 0 v = v(xcore.sref) - v(REF_RTN)
bvout_r vout_r 0 v = v(xcore.aref) - v(xcore.aref_b)

.control
save vin_i vout_i vin_r vout_r

* ============================================================================
* Small-signal gain of the incident limiter at 950 MHz
* ============================================================================
ac lin 1 950e6 950e6
let gain_db = db(mag(v(vout_i) / v(vin_i)))
print gain_db

* ============================================================================
* Delay against amplitude, both limiters, both band edges
* ============================================================================
* Rising and falling crossings over four cycles are averaged, so an offset
* cancels. The spread at one frequency is the largest difference between
* any two delays, incident or reflected, over |G| 0.2 to 0.6.
set delay_spread_deg = 0
set swing_v = 10
set amp_min_mv = 1000
set amp_max_mv = 0
foreach freq 850e6 950e6
  set dmax = -1000
  set dmin = 1000
  foreach g 0.2 0.4 0.6
    alterparam fsig = $freq
    alterparam gamma_now = $g
    reset
    tran 2p 16n 0 2p
    foreach side i r
      let total = 0
      foreach cycle 1 2 3 4
        meas tran tir when v(vin_{$side})=0 rise=$cycle td=10n
        set tirv = "$&tir"
        meas tran tor when v(vout_{$side})=0 rise=1 td=$tirv
        meas tran tif when v(vin_{$side})=0 fall=$cycle td=10n
        set tifv = "$&tif"
        meas tran tof when v(vout_{$side})=0 fall=1 td=$tifv
        let total = total + (tor - tir) + (tof - tif)
      end
      let deg = 360 * $freq * total / 8
      meas tran ain_hi max v(vin_{$side}) from=10n to=16n
      meas tran ain_lo min v(vin_{$side}) from=10n to=16n
      meas tran aout_hi max v(vout_{$side}) from=10n to=16n
      meas tran aout_lo min v(vout_{$side}) from=10n to=16n
      let ain_mv = (ain_hi - ain_lo) / 2 * 1e3
      let aout = (aout_hi - aout_lo) / 2
      echo "limiter $side $freq gamma $g input_mv $&ain_mv swing_v $&aout delay_deg $&deg"
      if deg > $dmax
        set dmax = "$&deg"
      end
      if deg < $dmin
        set dmin = "$&deg"
      end
      if aout < $swing_v
        set swing_v = "$&aout"
      end
      if ain_mv < $amp_min_mv
        set amp_min_mv = "$&ain_mv"
      end
      if ain_mv > $amp_max_mv
        set amp_max_mv = "$&ain_mv"
      end
    end
  end
  let spread = $dmax - $dmin
  echo "spread $freq $&spread"
  if spread > $delay_spread_deg
    set delay_spread_deg = "$&spread"
  end
end
echo "swing_v = $swing_v"
echo "delay_spread_deg = $delay_spread_deg"
echo "amp_min_mv = $amp_min_mv"
echo "amp_max_mv = $amp_max_mv"
.endc
.end
