limiter bench
* ============================================================================
* limiter.sp: gain, swing, delay spread and current of the limiter
* ============================================================================

.param amp  = 0.01
.param fsig = 900e6
.param vcm  = 1.1

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
vdd    vdd_pad  0        {vdd}
lvdd   vdd_pad  vdd_bond 1n
rvdd   vdd_bond vdda     0.5
lvss   vssa     vss_bond 1n
rvss   vss_bond 0        0.5

ibias  vdda     ibias    25u
vvcm   vcm_src  vssa     {vcm}
rvcm   vcm_src  vcm      5k

* ----------------------------------------------------------------------------
* Split output and sample return
* ----------------------------------------------------------------------------
vsig   src      0        dc 0 ac 1 sin(0 {amp} {fsig})
rsrc   src      src_r    50
rser   src_r    in       1.5k
cshunt in       rtn      354f
lrtn   rtn      rtn_bond 1n
rrtn   rtn_bond 0        0.5

* Zero-volt sources measure the input current of IN and INB.
vsin   in       in_pin   0
vsinb  rtn      inb_pin  0

* ----------------------------------------------------------------------------
* Limiter and Gilbert-cell input loads
* ----------------------------------------------------------------------------
x1     in_pin inb_pin out outb vcm ibias vdda vssa wigmat_limiter
cout   out      vssa     60f
coutb  outb     vssa     60f

bvid   vid      0        v = v(in) - v(rtn)
bvod   vod      0        v = v(out) - v(outb)

.control
save v(vid) v(vod) v(in) i(vsin) i(vdd)

* ----------------------------------------------------------------------------
* Small-signal gain, input capacitance and source level per amplitude
* ----------------------------------------------------------------------------
ac lin 3 850e6 950e6
let hod = mag(v(vod) / v(vid))
let gain_db = db(hod[2])
print gain_db
let yin = i(vsin) / v(in)
let cin_ff = imag(yin[1]) / (2 * pi * 900e6) * 1e15
print cin_ff
let hid = mag(v(vid))
let h850 = hid[0]
let h900 = hid[1]
let h950 = hid[2]
set hv850 = "$&h850"
set hv900 = "$&h900"
set hv950 = "$&h950"

* ----------------------------------------------------------------------------
* Swing and current at 18 mV, 900 MHz
* ----------------------------------------------------------------------------
* The run starts from the operating point, so the coupling capacitors hold
* their bias and 8 ns covers the settling.
let level = 0.018 / $hv900
set levelv = "$&level"
alterparam amp = $levelv
alterparam fsig = 900e6
reset
tran 1p 14n 0 2p
meas tran vmax max v(vod) from=8n to=14n
meas tran vmin min v(vod) from=8n to=14n
let swing_v = (vmax - vmin) / 2
print swing_v
meas tran iavg avg i(vdd) from=8n to=14n
let supply_ma = -iavg * 1000
print supply_ma

* ----------------------------------------------------------------------------
* Zero-crossing delay against amplitude at each band edge
* ----------------------------------------------------------------------------
* Rising and falling crossings are averaged so that a residual offset from
* the coupling networks cancels.
set worst = 0
foreach freq 850e6 950e6
  if $freq < 900e6
    set hin = $hv850
  else
    set hin = $hv950
  end
  set first = 1
  set dmax = 0
  set dmin = 0
  set ref = 0
  foreach ain 0.018 0.024 0.033 0.042 0.058
    let level = $ain / $hin
    set levelv = "$&level"
    alterparam amp = $levelv
    alterparam fsig = $freq
    reset
    tran 1p 14n 0 2p
    let total = 0
    foreach cycle 1 2 3 4
      meas tran tir when v(vid)=0 rise=$cycle td=8n
      set tirv = "$&tir"
      meas tran tor when v(vod)=0 rise=1 td=$tirv
      meas tran tif when v(vid)=0 fall=$cycle td=8n
      set tifv = "$&tif"
      meas tran tof when v(vod)=0 fall=1 td=$tifv
      let total = total + (tor - tir) + (tof - tif)
    end
    let deg = 360 * $freq * total / 8
    if $first = 1
      set ref = "$&deg"
      set first = 0
    end
    let diff = deg - $ref
    if diff > 180
      let diff = diff - 360
    end
    if diff < -180
      let diff = diff + 360
    end
    echo "delay_deg $freq $ain $&deg"
    if diff > $dmax
      set dmax = "$&diff"
    end
    if diff < $dmin
      set dmin = "$&diff"
    end
  end
  let spread = $dmax - $dmin
  echo "spread $freq $&spread"
  if spread > $worst
    set worst = "$&spread"
  end
end
let delay_spread_deg = $worst
print delay_spread_deg
.endc
.end
