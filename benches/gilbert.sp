WIGMAT Gilbert detector testbench
* ============================================================================
* gilbert.sp: phase slope, settling and ripple of the detector
* ============================================================================

.param freq   = 900e6
.param amp    = 0.4
.param sharp  = 3.1
.param rsrc   = 1.6k
.param vcmsrc = 1.2
.param vtail  = 0.30
.param vstack = 0.40

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
Vdd    vdda   0      {vdd}
Iref   vdda   ibias  25u

* The latch has its own source, so supply_ma is the detector's alone.
Vlatch vlatch 0      {vdd}

* Bias cell stand-in: VBL is the Vgs of a lower-pair finger at its own
* current plus the tail's drop, and VBQ sits a fixed step above it.
Irep   vdda   rep    50u
xrep   rep    rep    0      0      sky130_fd_pr__nfet_01v8 W=5 L=0.3 nf=1
Ebl    vbls   0      rep    0      1
Vtail  vbls   vbl0   {-vtail}
Evbq   vbqs   0      vbl0   0      1
Vstack vbqs   vbq0   {-vstack}
Rbl    vbl0   vbl    5k
Rbq    vbq0   vbq    5k

* ----------------------------------------------------------------------------
* Limited samples
* Square waves with 128 ps edges from tanh(sharp*sin). The phase of the
* reflected sample follows v(phase) in degrees, and the envelope starts at
* zero so that the coupling capacitors hold the operating point.
* ----------------------------------------------------------------------------
Vphase phase  0 pwl(0 90 60n 90 60.01n 80 160n 80 160.01n 85 260n 85 260.01n 95
+                  360n 95 360.01n 10 460n 10 460.01n 90)
Venv   env    0 pwl(0 0 2n 1)
Bap    aps    0 V = vcmsrc + amp*v(env)*tanh(sharp*sin(2*pi*freq*time))
Ban    ans    0 V = vcmsrc - amp*v(env)*tanh(sharp*sin(2*pi*freq*time))
Bbp    bps    0 V = vcmsrc + amp*v(env)*tanh(sharp*sin(2*pi*freq*time - v(phase)*pi/180))
Bbn    bns    0 V = vcmsrc - amp*v(env)*tanh(sharp*sin(2*pi*freq*time - v(phase)*pi/180))
Rap    aps    ap     {rsrc}
Ran    ans    an     {rsrc}
Rbp    bps    bp     {rsrc}
Rbn    bns    bn     {rsrc}

* ----------------------------------------------------------------------------
* Detector, latch load and its logic load
* ----------------------------------------------------------------------------
x1     ap an bp bn outp outn vbq vbl ibias vdda 0 wigmat_gilbert
x2     outp outn en dec vlatch 0 wigmat_latch
x3     dec 0 0 vlatch vlatch decbuf sky130_fd_sc_hd__buf_2
Ven    ens    0 pulse(0 {vdd} 5n 200p 200p 49.8n 100n)
Ren    ens    en     50

* ----------------------------------------------------------------------------
* Measurements
* Phase steps at 60, 160, 260, 360 and 460 ns, each 5 ns after a falling
* edge of EN as the bank moves. Each level is averaged over the 14 ns before
* the next falling edge. The last step lands on the zero from 80 deg away.
* ----------------------------------------------------------------------------
.control
op

* Vds minus Vdsat of both tails and both lower pairs
let ha  = @m.x1.xm2.msky130_fd_pr__nfet_01v8[vds] - @m.x1.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let hb  = @m.x1.xm3.msky130_fd_pr__nfet_01v8[vds] - @m.x1.xm3.msky130_fd_pr__nfet_01v8[vdsat]
let hap = @m.x1.xm4.msky130_fd_pr__nfet_01v8[vds] - @m.x1.xm4.msky130_fd_pr__nfet_01v8[vdsat]
let han = @m.x1.xm5.msky130_fd_pr__nfet_01v8[vds] - @m.x1.xm5.msky130_fd_pr__nfet_01v8[vdsat]
let hbp = @m.x1.xm10.msky130_fd_pr__nfet_01v8[vds] - @m.x1.xm10.msky130_fd_pr__nfet_01v8[vdsat]
let hbn = @m.x1.xm11.msky130_fd_pr__nfet_01v8[vds] - @m.x1.xm11.msky130_fd_pr__nfet_01v8[vdsat]
compose margins values $&ha $&hb $&hap $&han $&hbp $&hbn
let hmin = vecmin(margins)
set headroom = "$&hmin"
let cm_v  = (v(outp) + v(outn))/2
let vbl_v = v(vbl)
let vbq_v = v(vbq)
print cm_v vbl_v vbq_v

save v(outp) v(outn) i(vdd) v(dec)
tran 5p 555n 0 5p
let vdiff = v(outp) - v(outn)
meas tran v90 avg vdiff from=40n to=54n
meas tran v80 avg vdiff from=140n to=154n
meas tran v85 avg vdiff from=240n to=254n
meas tran v95 avg vdiff from=340n to=354n
meas tran vend avg vdiff from=540n to=554n
meas tran vhi max vdiff from=40n to=54n
meas tran vlo min vdiff from=40n to=54n
meas tran idd avg i(vdd) from=40n to=54n

* Decisions at 80 and 95 deg
meas tran dec80 find v(dec) at=150n
meas tran dec95 find v(dec) at=350n

let slope_mv_deg = (v85 - v95)/10*1000
let slope = slope_mv_deg/1000

* Settling is read up to the next rising edge of EN. The decision's kickback
* lands after it and is gone before the level is averaged.
let late = (abs(vdiff - v80) gt slope) * (time gt 60n) * (time lt 104n) * time
let settle_ns = (vecmax(late) - 60n)*1e9
let late = (abs(vdiff - vend) gt slope) * (time gt 460n) * (time lt 504n) * time
let settle_large_ns = (vecmax(late) - 460n)*1e9

let ripple_deg = (vhi - vlo)/slope
let offset_deg = v90/slope
let supply_ma = -idd*1000
let headroom_v = $headroom
print slope_mv_deg settle_ns settle_large_ns ripple_deg supply_ma headroom_v offset_deg
.endc
.end
