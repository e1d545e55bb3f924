WIGMAT latch testbench
* ============================================================================
* latch_offset.sp: input-referred offset and resolution time
* ============================================================================

.param vcm   = {vdd - 0.3}
.param span  = 15m
.param mode  = 0
.param vlow  = 0
.param vhigh = 0

* ----------------------------------------------------------------------------
* Supply and clock
* ----------------------------------------------------------------------------
Vdd    vdda  0     {vdd}
Ven    ens   0     pulse(0 {vdd} 50n 200p 200p 49.8n 100n)
Ren    ens   en    50

* ----------------------------------------------------------------------------
* Differential drive
* mode 0 ramps from -span to +span over 61 EN periods, 0.49 mV an edge.
* mode 1 steps between vlow and vhigh, 60 ns ahead of the edges at 150 ns and 250 ns.
* ----------------------------------------------------------------------------
Vramp  ramp  0     pwl(0 {-span} 6.1u {span})
Vstep  step  0     pwl(0 {vlow} 90n {vlow} 91n {vhigh} 190n {vhigh} 191n {vlow})
Bp     ps    0     V = vcm + 0.5*((1 - mode)*v(ramp) + mode*v(step))
Bn     ns    0     V = vcm - 0.5*((1 - mode)*v(ramp) + mode*v(step))

* Detector output impedance: load, both filter sections
.include $ROOT/benches/include/filter_output.sp

* ----------------------------------------------------------------------------
* Latch and its logic load
* ----------------------------------------------------------------------------
x1     inp inn en dec vdda 0 wigmat_latch
x2     dec 0 0 vdda vdda decbuf sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
.control
save v(inp) v(inn) v(dec) v(vdda) i(vdd)
tran 20p 6.1u 0 50p
let vd   = v(inp) - v(inn)
let half = mean(v(vdda))/2

* The flip edge is the last edge before DEC leaves low for good. A metastable
* decision can only glitch DEC high, so glitches before the flip do not move
* it. With no flip inside the ramp the edge falls past the end and the
* measure fails. The offset is taken half a ramp step below the flip edge.
let low   = (v(dec) lt half) * time
let tlow  = vecmax(low)
let first = floor((tlow - 50.1n)/100n)
if tlow > 6.09u
  let first = 99
end
let tedge = 50.1n + first*100n
meas tran vflip find vd at=$&tedge
let offset_mv = vflip*1000 - 0.246
set offset = "$&offset_mv"

* 1 mV either side of the offset. Resolution ends when DEC last crosses half
* supply after the edge.
alterparam mode = 1
alterparam vlow = {$offset/1000 - 1m}
alterparam vhigh = {$offset/1000 + 1m}
reset
tran 5p 300n 0 10p
let half = mean(v(vdda))/2
let rising  = (v(dec) lt half) * (time gt 150.1n) * (time lt 200n) * time
let falling = (v(dec) gt half) * (time gt 250.1n) * (time lt 300n) * time
let trise = vecmax(rising) - 150.1n
let tfall = vecmax(falling) - 250.1n
meas tran iavg avg i(vdd) from=50n to=250n
let resolve_ns = trise*1e9
if tfall > trise
  let resolve_ns = tfall*1e9
end
let supply_ua = -iavg*1e6
let offset_mv = $offset
print offset_mv resolve_ns supply_ua
.endc
.end
