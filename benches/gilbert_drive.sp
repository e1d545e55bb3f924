WIGMAT Gilbert null against the reflected drive
* ============================================================================
* gilbert_drive.sp: null of the Gilbert cell against the drive of input B
* ============================================================================

.param freq   = 900e6
.param rsrc   = 1.29k
.param sharp  = 3.1
.param group  = 1
.param vcmsrc = 1.2
.param vtail  = 0.30
.param vstack = 0.40
.param seg    = 160n
.param lead   = 0
.param kservo = 10m

.csparam rsrc_now  = {rsrc}
.csparam sharp_now = {sharp}
.csparam seg_now   = {seg}
.csparam lead_now  = {lead}
.csparam group_now = {group}
.csparam freq_now  = {freq}

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
Vdd    vdda   0      {vdd}
Iref   vdda   ibias  25u
Vlatch vlatch 0      {vdd}

* Bias cell stand-in, as in the Gilbert bench
Irep   vdda   rep    50u
xrep   rep    rep    0      0      sky130_fd_pr__nfet_01v8 W=5 L=0.3 nf=1
Ebl    vbls   0      rep    0      1
Vtail  vbls   vbl0   {-vtail}
Evbq   vbqs   0      vbl0   0      1
Vstack vbqs   vbq0   {-vstack}
Rbl    vbl0   vbl    5k
Rbq    vbq0   vbq    5k

* ----------------------------------------------------------------------------
* Drive schedule
* The first segment is the reference (B equal to A, hard-limited), then B
* steps down through three amplitudes in the chosen shape: 0.45, 0.35 and
* 0.30 V peak in group 1, 0.25, 0.20 and 0.15 V in group 2. Every shape is
* scaled so that its peak is the amplitude. lead lengthens the reference
* segment for a half-cell alone, whose null lies 15 deg from the start with
* half the slope.
* ----------------------------------------------------------------------------
Vampb  ampb   0 pwl(0 0.40 {10n+lead+seg} 0.40
+                   {10n+lead+seg+10p}   {group == 1 ? 0.45 : 0.25} {10n+lead+2*seg} {group == 1 ? 0.45 : 0.25}
+                   {10n+lead+2*seg+10p} {group == 1 ? 0.35 : 0.20} {10n+lead+3*seg} {group == 1 ? 0.35 : 0.20}
+                   {10n+lead+3*seg+10p} {group == 1 ? 0.30 : 0.15})
Vsharp sharpb 0 pwl(0 3.1 {10n+lead+seg} 3.1 {10n+lead+seg+10p} {sharp})
Venv   env    0 pwl(0 0 2n 1)

Bap    aps    0 V = vcmsrc + 0.4*v(env)*tanh(3.1*sin(2*pi*freq*time))/tanh(3.1)
Ban    ans    0 V = vcmsrc - 0.4*v(env)*tanh(3.1*sin(2*pi*freq*time))/tanh(3.1)
Bbp    bps    0 V = vcmsrc + v(ampb)*v(env)*tanh(v(sharpb)*sin(2*pi*freq*time - v(phase)*pi/180))/tanh(v(sharpb))
Bbn    bns    0 V = vcmsrc - v(ampb)*v(env)*tanh(v(sharpb)*sin(2*pi*freq*time - v(phase)*pi/180))/tanh(v(sharpb))
Rap    aps    ap     {rsrc}
Ran    ans    an     {rsrc}
Rbp    bps    bp     {rsrc}
Rbn    bns    bn     {rsrc}

* ----------------------------------------------------------------------------
* Phase servo
* The phase of B integrates the filter output, so it settles where the
* output's average is zero, wherever that lies. kservo sets a loop time
* constant near 17 ns at 6 mV/deg. Twice that gain rang for over 100 ns at
* ss_hot, where the filter's poles are lowest. The servo starts at 5 ns,
* after the envelope, so the operating point holds 90 deg.
* ----------------------------------------------------------------------------
Vrun   run    0 pwl(0 0 5n 0 5.1n 1)
Bservo 0      servo  I = kservo*v(run)*(v(outp) - v(outn))
Cservo servo  0      1p
Rservo servo  0      1T
Bphase phase  0      V = 90 + v(servo)

* ----------------------------------------------------------------------------
* Cell and idle latch load
* EN is held low, so the latch loads the filter as in operation but no
* decision kicks the output that the servo nulls.
* ----------------------------------------------------------------------------
x1     ap an bp bn outp outn vbq vbl ibias vdda 0 wigmat_gilbert
x2     outp outn en dec vlatch 0 wigmat_latch
x3     dec 0 0 vlatch vlatch decbuf sky130_fd_sc_hd__buf_2
Ven    en     0      0

* ----------------------------------------------------------------------------
* Measurements
* Each segment's null is the phase averaged over its last 20 ns, and drift is
* its change from the 20 ns before. B's waveform at the cell's pins is read
* over the last 9 carrier cycles of each segment.
* ----------------------------------------------------------------------------
.control

* Tail currents name the half-cells that conduct, so each line says which
* netlist ran.
op
let tail_a_ua = @m.x1.xm2.msky130_fd_pr__nfet_01v8[id]*1e6
let tail_b_ua = @m.x1.xm3.msky130_fd_pr__nfet_01v8[id]*1e6
set cell = none
if tail_a_ua > 1 & tail_b_ua > 1
  set cell = both
end
if tail_a_ua > 1 & tail_b_ua < 0.01
  set cell = aq
end
if tail_a_ua < 0.01 & tail_b_ua > 1
  set cell = bq
end
echo "tail_a_ua = $&tail_a_ua"
echo "tail_b_ua = $&tail_b_ua"

save phase bp bn
let t_stop = 10n + lead_now + 4*seg_now
set ts = "$&t_stop"
tran 5p $ts 0 10p

let vb = v(bp) - v(bn)
let wt = 2*pi*freq_now*time
let b1c = vb*cos(wt)
let b1s = vb*sin(wt)
let b3c = vb*cos(3*wt)
let b3s = vb*sin(3*wt)

* ----------------------------------------------------------------------------
* One line per segment
* ----------------------------------------------------------------------------
let index = 0
let drift_max = 0
let null_hi = -1000
let null_lo = 1000
if group_now eq 1
  set amps = ( 0.45 0.35 0.30 )
else
  set amps = ( 0.25 0.20 0.15 )
end
set shape = 3.1
foreach amp 0.40 $amps
  let t_end = 10n + lead_now + (index + 1)*seg_now
  let t_mid = t_end - 20n
  let t_pre = t_end - 40n
  let t_win = t_end - 9/freq_now
  set te = "$&t_end"
  set tm = "$&t_mid"
  set tp = "$&t_pre"
  set tw = "$&t_win"

  meas tran null_now avg phase from=$tm to=$te
  meas tran null_pre avg phase from=$tp to=$tm
  let null_deg = null_now - 90
  let drift_deg = abs(null_now - null_pre)
  if drift_deg > drift_max
    let drift_max = drift_deg
  end
  if index eq 0
    let null_ref = null_deg
  else
    if null_deg > null_hi
      let null_hi = null_deg
    end
    if null_deg < null_lo
      let null_lo = null_deg
    end
  end

  meas tran vb_hi max vb from=$tw to=$te
  meas tran vb_lo min vb from=$tw to=$te
  meas tran c1 avg b1c from=$tw to=$te
  meas tran s1 avg b1s from=$tw to=$te
  meas tran c3 avg b3c from=$tw to=$te
  meas tran s3 avg b3s from=$tw to=$te
  let vb_pk = (vb_hi - vb_lo)/2
  let h3_ratio = sqrt(c3^2 + s3^2)/sqrt(c1^2 + s1^2)
  let level_lo = vb_lo + 0.1*(vb_hi - vb_lo)
  let level_hi = vb_lo + 0.9*(vb_hi - vb_lo)
  set l10 = "$&level_lo"
  set l90 = "$&level_hi"
  meas tran t10 when vb=$l10 rise=1 td=$tw
  set t10v = "$&t10"
  meas tran t90 when vb=$l90 rise=1 td=$t10v
  let rise_ps = (t90 - t10)*1e12

  echo "drive cell $cell rsrc $&rsrc_now sharp $shape amp $amp null_deg $&null_deg drift_deg $&drift_deg vb_pk $&vb_pk rise_ps $&rise_ps h3_ratio $&h3_ratio"
  let index = index + 1
  set shape = "$&sharp_now"
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
let null_spread = null_hi - null_lo
echo "null_ref_deg = $&null_ref"
echo "null_spread_deg = $&null_spread"
echo "drift_max_deg = $&drift_max"
.endc
.end
