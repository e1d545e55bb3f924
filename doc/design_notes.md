# WIGMAT design notes

Each design failure met while building the circuit, with its cause and its fix.
Figures name the run that made them and whether they come from the schematic
or the extracted core.

## 1 Netlisting and benches

**Netlist without a subcircuit line.** xschem 3.4.7 wrote `**.subckt` (commented
out) for every block. The variable that makes the top level a subcircuit is
`top_is_subckt` in this version. The Makefile sets it, and each netlist rule
fails when the file has no `.subckt` line.

**Search decks refused by ngspice.** A parameter named `sgn` clashed with the
built-in function of that name, and `pi` is not defined inside `.param`
expressions. Both gave `Formula() error` and voided every zc run. The load
side is now called `side` and the network uses the number for two pi.

## 2 Split and terminations

**Termination spread.** res_high_po moves by -12 % (ff_hot) to +11 % (ss_cold)
against tt in `startup`-style operating-point runs of a 5.73 um wide unit, so a
single poly termination cannot hold 50 ohm within 10 % at every corner. Both
pairs use the same four units in parallel, so both samples move together and
the sign-only decision does not see it; only the sample amplitude changes,
which the limiter input range covers.

## 3 Limiter

**Gain of 24 dB with nfet_01v8 pairs.** With about 0.2 V left on the tail the
pairs needed a Vgs near 0.8 V and ran at a gm/Id near 7. The pairs are now
nfet_01v8_lvt, which raised gm/Id and the tails' headroom (35.4 dB at 950 MHz,
`limiter` at tt).

**Supply current 1.29 mA instead of 1.5 mA.** A 2 um reference diode sat at
0.85 V and left the tails 0.2 V, so they lost current. The reference is now
5 um wide, the tails are sized 7 % over the ideal ratio, and VCM is 1.10 V.

**Delay spread of 1.8 to 5 deg between 18 and 58 mV.** As a later stage
compresses, its Miller input capacitance falls and the stage before it speeds
up with amplitude. Cross-coupled neutralising devices, 0.88 of the pair width,
roughly halved the spread and added 1.7 dB of gain on the schematic. On the
drawn core their junctions cost more than they gave, and they were removed
(section 16).

**Residual spread from stage 3.** Stage 3 drives the Gilbert cell's inputs and
its delay falls as its input edges sharpen. The interstage high-pass corners
of 50 to 58 MHz add a lead that grows with compression and offsets part of it;
the offset does not track the RC corners, since one resistor type sets both.

**Spread of 1.6 deg at ss_cold with VCM at 1.0 V.** The tails came near the
triode region. VCM is 1.10 V from a divider of VDDA in the bias cell, which
gives 1.048 V at 1.71 V and 1.158 V at 1.89 V (`startup` runs).

**Swing of 0.49 V at ff_hot from an ideal 25 uA bias.** A fixed tail current
with res_high_po at 0.89 of its typical value leaves 28.9 dB of gain at
ff_hot, too little to limit 18 mV. A load raised for ff_hot pushed the delay
spread to 2.3 deg elsewhere. The constant-gm bias cell scales the tails with
the resistor, which holds the gain between 30.9 and 33.0 dB over the corners
in a run with the bias cell in place of the ideal source.

## 4 Gilbert cell and filter

**Tail in the triode region.** With a fixed VBL of 0.9 V only 0.27 mA flowed.
VBL is now the Vgs of a lower-pair replica plus 0.3 V, and the tail is wider
at L 0.5 um (Vdsat near 0.13 V).

**Lower-pair skew of -13 deg.** With the incident sample on the quad and the
reflected one on the lower pair, the cell read -12.9 deg at 90 deg at tt
(-11.8 to -14.1 deg over the corners). The lower pair's current reaches the
drains about 40 ps late, while the quad switches at once, because the quad's
shared source swings about 0.35 V on each reflected edge. A keep-alive
current of 25 uA per source node gave -11 deg and L 0.15 um quads -8 deg. The
cell is now two half-current cells on shared loads, one with each sample on
its quad, so the skew cancels: 0.000 deg nominal and 0.22 deg sigma over 20
mismatch samples at tt. Each input drives two identical coupling networks, one
biased from VBQ and one from VBL, so all inputs see the same load.

**Filter at 32 and 90 MHz.** The 2f residue was 0.23 deg at tt and 0.32 deg at
ff_hot with one cell. After the change to two cells, a filter with poles near
25 and 54 MHz missed settling after a large step (over 44 ns at ss_hot). Both
sections now have time constants near 3.5 ns, with a light 10 kohm second
section and 0.30 pF plus the latch on each output (poles near 32 and 65 MHz).

## 5 Latch

**Offset that followed the held state.** A NAND SR latch straight on the
StrongARM outputs gave 6.5 mV of offset, because the NAND input capacitance
depends on the state that it holds. Inverters now buffer the StrongARM
outputs into a NOR SR latch.

**Offset sigma of 6.7 mV.** Minimum-size cross-coupled pairs set it. They are
now 2 um2 at L 0.15 um with a current-limited tail: 2.79 mV sigma over 20
samples at tt (`latch`). At L 0.5 um the same pairs resolved in 1.98 ns at
ss_hot; at L 0.15 um they take 1.49 ns.

**DEC glitch.** A metastable decision can pulse DEC high for about 0.5 ns
before it settles. The counter samples DEC on the falling edge of EN, 50 ns
later, so the glitch never reaches the code.

## 6 Counter under d_cosim

**Code held at X.** The first loop run kept every code bit low for 24
periods. The counter's asynchronous reset acts on the falling edge of RST_N,
and a bench that held RST_N low from t = 0 gave the Verilog model no edge, so
CODE stayed X. The loop benches now pull RST_N low a few nanoseconds after
the start (after 20 ns of the supply ramp in `loop_ramp`).

**Two steps for each falling edge.** The next run dithered between codes 0
and 2. The input bridge had thresholds at 40 % and 60 % of VDDD, and an input
between them reads as X; with 20 ps time steps EN passed 1, X and 0, and
Verilog counts both 1 to X and X to 0 as falling edges. The bridge now has a
single threshold at half of VDDD. A run of the bridge alone with 20 ps steps
counted 4, 6, 8 and 10 before the change and 1, 2, 3 and 4 after it.

## 7 Capacitor bank

The first cut keeps one DC level on every switch terminal and moves only the
gates. Each branch is MIM, two nfet_01v8 in series, MIM; each device sits in
its own p-well in deep n-well, the p-well fed from VPW and the deep n-well
from VDDD through high-value res_high_po. A string sets the source and drain
level VSD at 0.35 of VDDD (0.63 V at 1.8 V) and VPW near 8 mV. The gates are
driven through resistors (about 5 ns) by two inverters on VDDD.

**Junctions forward at turn-on.** When a gate rises it pulls the floating
p-well up before the channel forms, while the source and drain sit on 2 to
5 pF of MIM and move much less: 0.2 to 0.34 V forward within about 5 ns of a
bit turning on in the first version, and 0.15 V in the last one before the
fix (`bank` at ss_cold, bit 0 at 100 ns, read from the saved p-well and
source nodes).

**Junctions forward in the off state at low codes.** The A-side node follows
BANK_A (0.93 V peak at code 0), the p-well followed about a third of that
through its junctions and gate, and the middle node barely moves, so the
two-device stack did not share the voltage and the margin at code 0 was
0.01 V at ss_cold. VSD at 0.72 V cut the forward voltage to 0.06 V but
dropped Q to 10.8.

**Fix: p-wells bootstrapped to their channels.** Each p-well now has two MIM
capacitors of 1 fF per um of switch width, one to each of its device's
source and drain, so at RF the well sits at the mean of the two and a gate
step shares its charge with them. The fixed capacitor CF was removed,
because the bootstrap capacitors raise the off-state capacitance of every
branch by about the same amount. The attempts, all on the schematic:

| Attempt | Change | junction_fwd_v, worst | q_min, worst | Range at ss_cold |
|---|---|---|---|---|
| 0 | first cut, VSD 0.35 of VDDD | +0.144 V (ss_cold) | 11.2 | 0.67 to 2.90 pF |
| 1a | ideal capacitors, 4 fF/um, CF kept | -0.405 V (ss_cold only) | 18.2 | 1.46 to 2.90 pF |
| 1b | ideal capacitors, 1 fF/um, CF kept | -0.159 V (ss_cold only) | 15.1 | 0.94 to 2.90 pF |
| 1c | kit MIM, 1 fF/um, CF removed | -0.064 V (ss_cold) | 12.1 (ss_hot) | 0.55 to 2.47 pF |

Attempt 1a proved the mechanism but raised code 0 so far that 63+j83 ohm
fell below the bank. Attempt 1c is the design: in the `bank` bench the
worst junction is -0.064 V (ss_cold) to -0.120 V (ff_hot), the oxide reaches
1.933 V at ff_hot, and in `bank_low_r` (12.5 ohm, 950 MHz) the junction is
-0.080 V and the oxide 1.933 V at ff_hot. The worst Q rose from 11.2 to 12.1 with the change; the
cause of that rise was not isolated.

**Reactance range.** The `bank` bench of attempt 1c gives the bank's
capacitance at 900 MHz from code 0 to code 15 as 0.495 to 2.205 pF at tt,
0.548 to 2.474 pF at ss_cold and 0.444 to 1.948 pF at ff_hot (schematic).
Taken as fixed over the band, that is a series reactance of:

| Corner | 850 MHz, code 0 to 15 | 950 MHz, code 0 to 15 |
|---|---|---|
| tt | -378 to -85 ohm | -338 to -76 ohm |
| ss_cold | -342 to -76 ohm | -306 to -68 ohm |
| ff_hot | -422 to -96 ohm | -377 to -86 ohm |

In the whole sign-off run (extracted core, schematic bank) the loop on
63+j83 ohm dithers with its upper code at 2 at 950 MHz on ss_cold, ss_hot
and tt and at 3 to 4 elsewhere, so the load sits a code or more above the
bottom of the bank everywhere (review case R5).

**Q of 7.7 after a large bit turned on.** The gate step moved the source and
drain DC by 0.2 to 0.3 V, which took microseconds to recover through bias
resistors of 200 kohm scale. They are now of 50 kohm scale, and Q at code 8 is
24 (q_min 20.9 at code 15, `bank` at tt).

**Kit diodes stalled the time step.** With `area` in um2 the kit's diode
subcircuits went singular at the operating point, since their models scale
the area once more under the header's `scale` option, and a workaround with
the whole capacitance entered as perimeter made every run with conducting
junctions crawl: the bank bench at ff_hot ran over 13 minutes against 45 s at
tt, and the capacitive loop did not finish in 30 minutes. The well junctions
are now estimated as capacitors, like wire loads: p-well to deep n-well and
deep n-well to substrate, from the kit's pw2dn and ps2dn parameters at about
1.8 V of reverse bias and the drawn well size (28 to 182 fF and 32 to 151 fF
from bit 0 to bit 3). Their forward voltage is read from the well nodes, so
`junction_fwd_v` still sees them; what the estimate leaves out is the current
that a forward-biased junction would conduct.

**Bond-wire ringing.** The 1 nH wires rang with an undamped decoupling
capacitor and forced 4 ps steps. A 10 pF MIM in series with an always-on
100 um nfet damps it, and the steps are back at 25 ps.

## 8 Limiter on its bias and its real input range

The `limiter` bench drives the core's pin pairs as the coupler does at a
resistive load of |G| 0.2, 0.4 and 0.6, at 850 and 950 MHz, so both limiters
run on `wigmat_bias` through the split and see the amplitudes that it
delivers: 16.2 to 59.7 mV over the corners on the schematic. Since the core
is drawn, the bench simulates the extracted core.

**Schematic figures** (`signoff sim signoff/wigmat.toml limiter --schematic`,
each corner, before the split's trim of section 9): gain 32.6 to 37.3 dB, smallest swing 0.687 V (ff_hot), delay
spread 1.34 deg (tt), 1.68 deg (ss_cold, over the 1.5 deg row), 1.27 deg
(ss_hot), 0.63 deg (ff_hot). The delay falls with amplitude at ss_cold and
rises with it at tt and ss_hot.

**Extracted figures** (`signoff sim signoff/wigmat.toml limiter --corner tt`,
extracted core, before the fixes of section 9): gain 29.2 dB, smallest
swing 0.45 V (reflected limiter at 16.3 mV, 950 MHz), delay spread 3.77 deg.
The limiter is now 118 deg late at 850 MHz against 51 deg on the schematic.

**Cause.** Runs of the same deck with groups of the extracted wiring
capacitors deleted (outside CI, tt, 850 MHz) give the delay at |G| 0.2 as
117.9 deg with all of them, 94.5 deg without those on the stage inputs (g
nodes), 97.2 deg without those on the stage outputs (d nodes), 105.5 deg
without those on the outputs to the Gilbert cell, 108.4 deg without those
on the tails, and 72.6 deg without any; deleting the junction areas of the
lvt devices alone gives 100.9 deg. Each stage node carries 20 to 25 fF of
wiring, about as much as its devices, and each stage's pole falls to near
the carrier, so the gain at 950 MHz drops by 7 dB and the reflected limiter
no longer limits at 16 mV. The tail wiring (58 fF on the output stage's
tail) and the output load make the delay depend on amplitude.

**Attempts on the limiter rows** (tt unless named):

| Attempt | Change | Gain dB | Swing V | Spread deg | Source |
|---|---|---|---|---|---|
| A1 | bias MP3/MP4 W 16 to 20 um | - | - | 0.65 (ss_cold only) | schematic |
| A2 | mirror diode M16 W 5 to 4.4 um | - | - | 2.35 tt, 0.77 ss_cold, 1.86 ss_hot, 1.27 ff_hot | schematic |
| A3 | first-stage loads L 16.53 to 12 um | - | - | run lost before its figures were read | schematic |
| E1 | stage 1/2 loads L x0.67, tails x1.6/x1.5; stage 3 load 7 um, tail x0.65 (same current) | 29.5 | 0.43 | 6.35 | extracted |
| E2 | stage 3 load 3.52 um, tail 262 um (+0.3 mA a limiter) | 29.4 | 0.47 | 2.78 | extracted |
| E3 | stage 1/2 tails x1.5 (+0.28 mA a limiter) | 32.8 | 0.63 | 6.56 | extracted |
| E4 | layout only: each tail under its own pair row, loads standing on their rows (not kept) | 26.77 ss_hot | 0.369 ff_hot | 6.85 ss_cold | extracted |

More gain in the early stages makes the output stage limit harder at large
samples and doubles the spread (E3); more current in the output stage
halves its share of the spread but leaves the gain short (E2). Closing all
three rows at once needs both, about 1.2 mA more for the two limiters by
the tail ratios, which puts the active current near 4.6 mA at tt, on the
`active_current` limit; or stage nodes with a third of the wiring, which
means redrawing the limiter with its coupling capacitors and tails beside
their pairs. E1 to E3 were not kept. The limiter was then re-sized from a
stage budget of the extracted core (section 16).

**Redraw of the limiter (E4).** Each stage's tail is drawn as two mirrored
halves between dummies directly under its own pair row, with the IBIAS diode
in the middle of the stage 2 group, and each load pair stands on top of its
row instead of hanging from the VDDA rail. Sizes and the schematic are
unchanged. The tails of stages 1 and 3 now mirror a diode about 50 um away
instead of sharing a common centroid with it. Figures are from
`signoff sim signoff/wigmat.toml limiter --corner ss_hot`, `--corner ff_hot`
and `--corner ss_cold` on the extracted core (before: 26.67 dB, 0.366 V and
7.20 deg).

| Corner | Gain dB | Swing V | Spread deg |
|---|---|---|---|
| ss_hot | 26.77 | 0.377 | 5.09 |
| ff_hot | 28.06 | 0.369 | 1.32 |
| ss_cold | 28.34 | 0.418 | 6.85 |

The wiring capacitance of the incident limiter's nets, summed over every
extracted capacitor on the net in build/extracted/wigmat_core.spice, is
given below. The reflected limiter is the same to within 0.1 fF.

| Net | Before fF | E4 fF |
|---|---|---|
| g1p, g1n | 24.6, 24.2 | 24.7, 24.2 |
| g2p, g2n | 25.2, 25.3 | 25.3, 25.1 |
| g3p, g3n | 26.9, 27.1 | 26.9, 26.8 |
| d1p, d1n | 21.7, 21.7 | 21.6, 21.6 |
| d2p, d2n | 23.7, 23.8 | 23.5, 23.6 |
| tail1, tail2, tail3 | 34.4, 37.1, 57.8 | 21.4, 25.6, 47.2 |
| ainc, ainc_b | 85.8, 84.5 | 84.7, 83.4 |

The tails lost their long buses, but the stage nodes kept their wiring,
because it does not lie in the routing between blocks. In an extraction of
the limiter cell alone (Magic, outside CI), g2p carries 9.8 fF to d1p
between the MIM capacitor's plates outside its modelled area, which is in
parallel with the coupling capacitor, and 10.4 fF to VSS. About a quarter of
the latter is the capacitor's metal3 bottom plate, a quarter the gate poly
of the generated devices and the rest the metal1 gate bars and the metal2
gate bus of the row. A d node carries the same 9.8 fF of fringe, 4.0 to 4.7
fF to its tail and 2.3 fF to its own stage's gate through the drain and
source strips of the generated cells, and about 4 fF to VSS. Cutting the
wiring to a third is therefore out of reach of placement and routing. It
would need fewer gate and strip edges (wider fingers) or a capacitor with a
smaller bottom-plate parasitic, which are schematic changes, or the extra
current of E2 and E3. E4 closes none of the three rows, so it was not
kept: the drawn core is the layout before it, whose tails share a common
centroid with their diodes, and the figures of every other row were signed
off on that layout. The E4 scripts stand in the history of
`layout/wigmat_limiter.tcl` (commit cb27c58, reverted by the next commit).

**One-sided gate contacts.** A pair row drawn with gate contacts on one side
only, to halve the gate poly, failed DRC with 124 metal1 errors. The kit's
generator alternates top and bottom gate contacts whenever the gate length is
below 0.26 um, whatever topc and botc are set to. The rows keep their
contacts and bars on both sides.

## 9 Layout of the core

The core is drawn by `make layout`, one Magic script for each block and one
for the core (`layout/`), from the kit's device generators. It is judged by
`signoff/wigmat_core.toml`, whose drc, lvs and pex checks read the GDS.

**Stale generated cells.** A generated device cell left as a .mag file in the
folder where Magic runs is read back in place of a new one, and a resistor
then came out with an empty bounding box. The layout rules empty their run
folder first, and the scripts write only the GDS.

**Resistor sliver at L 0.5 um.** The generator's 5.73 um wide res_high_po at
exactly 0.5 um long gives a 0.01 um P+ poly sliver that Magic's rules refuse
(poly.1a) and the KLayout deck passes. The eight damping resistors of the
decoupling are 0.51 um long in the schematic and the layout.

**Tap distance in the latch.** After the latch's input pair grew to 7.5 um
fingers, its cross-coupled nfets sat more than 15 um from the one substrate
tap (LU.2). A second tap strip runs between the EN bus and the nfet row.

**Bias VSS through the substrate.** The bias cell's VSS rail first reached
the core's VSS only through the substrate, which the lvs check refuses. Its
rail now ends in a via stack on the core's metal5 strap.

**Split outputs loaded unequally.** The first extraction put 34.6 fF from
sref to VSS against 30.2 fF from sinc, because the reflected series
capacitor had SREF on its bottom plate. CR now has SREF on its top plate and
REF, driven from 25 ohm, on its bottom plate, as CI has SINC on its top
plate: 30.7 fF against 30.2 fF. A tt run of the split's outputs at |G| 0.2
(outside CI, extracted) moved the quadrature error from 1.42 to 1.26 deg;
deleting every wiring capacitor of sinc and sref leaves 0.38 deg, so most of
what remains comes from the capacitors of the long sinc and sref runs to
VSS, across which the 1 nH returns' drop at the carrier couples.

**Split trimmed against the reflected limiter's lag.** On the extracted
core at tt the Gilbert cell's inputs sit 86.2 deg apart at |G| 0.2 and
89.2 deg at |G| 0.6 (850 MHz): the split's 1.3 deg and 2.5 deg more lag in
the reflected limiter at 16 mV than at 29 mV. The zero-crossing error was
+5.4 deg at |G| 0.2 and +0.3 deg at |G| 0.6, and `zc_mismatch` read 9.03 deg
(3 sigma about a mean of 4.8 deg). RR is 22.0 um long against RI's 25.2 um,
so that the reflected arm leads by about 2 deg more; the errors over the
four corners then run from -7.6 deg (ss_hot, 950 MHz, |G| 0.6) to +7.1 deg
(`signoff sim signoff/wigmat.toml zc --samples 0`, extracted). This is a
trim against a systematic error, not a cure: the cure is the limiter of
section 8.

**Floating dummy resistors.** The Gilbert cell's four dummy load and filter
bodies were shorted end to end but tied to nothing, and the extracted core's
operating point failed (singular matrix) on every zc run. Each dummy now
joins the VSS strap on its side in metal2.

**Latch read time.** With its larger input pair and the extracted wiring,
the latch in a tt run near the crossing (outside CI) had DEC at 1.38 V
1.5 ns after EN and at the rail only 1.9 ns after EN, the instant at which
the zc search read it. The zc, ripple and core benches read DEC 3.9 ns
after EN; the counter reads it at the falling edge of EN, 50 ns later.

**Ripple bench stopped at its last time point.** On the extracted core,
with DEC read 3.9 ns after EN, three of the ripple bench's four corners in
the whole sign-off run ended one of their decisions with "timestep too
small" at the stop time, at the bond wire's node vdda_w; moving the stop to
115 ns moved the failure there and failed all four. A single decision of the
failing case, run alone from the operating point, did not fail. The bench
now integrates with Gear, which damps the trapezoidal ringing of the bond
wires at the ripple edges; all four corners then ran, with a shift of
0.25 deg (`signoff sim signoff/wigmat.toml ripple`, extracted core).

**Ripple bench over its CPU budget.** Its 63 decisions took 5.1 to 5.8 min
of CPU at tt with 20 ps steps (one ngspice thread; the 9.4 min recorded
before came from runs with ngspice's default of two threads). The ripple
search now caps its steps at 50 ps, about 22 to a carrier period, and the
zc search keeps 20 ps. Three crossings at tt narrowed to 1/256 deg moved
by 0.04 deg or less between 20 and 50 ps, and one moved by 0.11 deg at
60 ps. The bench took 165 s of CPU at tt with the same printed figures at
tt and ff_hot (error 3.125 and 3.625 deg, shift 0.25 deg), while single
cases moved by one 0.25 deg step (outside CI, before the limiter's
re-sizing). The crossings lie within about 0.03 deg of the search's grid
in several cases, so `shift_deg` can read 0, 0.25 or 0.5 deg from numerics
alone. One ripple run peaked at 1.65 GB of memory against 92 MB for a
single decision; the growth with each decision's `reset` was not traced.

**Per-width resistor models.** Magic extracts res_high_po as the kit's
per-width devices (`res_high_po_0p35`, `_1p41`, `_5p73`), whose models read
about 12 % higher for 0.35 um than the generic res_high_po of the
schematics (bias cell `sense` node: 1.106 V extracted against 0.970 V, tt
operating point). The extracted core therefore runs with slightly different
bias levels from the schematic; the rows are judged on the extraction.

**Simulation time of the extraction.** The common-centroid units make 478
MOS instances where the schematic has 94, and with ngspice's default sparse
solver one 62 ns zc decision took 67 s of CPU. Two changes bring it to
about 10 s: the parallel units of each device are merged after the
sign-off's own extraction and match (`tools/merge_parallel.py`, which sums
widths, junction areas and perimeters and sets nf), and every run uses KLU.
The sparse solver also ordered the schematic core badly once the split lost
its wire-load capacitors (9.3 s against 1.1 s with KLU for 10 ns).


## 10 Mismatch, one block at a time

`tools/mismatch_blocks.py 850e6 0.2` writes one netlist set for each block
in which every other block's devices carry mult=1e12, which keeps their
size and removes their mismatch under the kit's models; each set runs the
zc bench with 20 samples at tt, 850 MHz, |G| 0.2 (`signoff sim
build/mismatch/BLOCK/zc.toml zc --corner tt`). These runs use the schematic
core, because the extracted core is one flat netlist. The sigma is of the
zero-crossing error over the 20 samples:

| Block with mismatch | Sigma, deg | Range, deg |
|---|---|---|
| latch | 0.22 | -5.63 to -4.88 |
| Gilbert cell and filter | 0.27 | -5.63 to -4.63 |
| both limiters | 0.90 | -6.88 to -3.38 |
| split | 0.13 | -5.38 to -5.13 |
| bias cell and the core's decoupling | 0.47 | -6.13 to -4.38 |
| root sum of squares | 1.08 | |

The whole sign-off run, with every block's mismatch on the extracted core,
gives a sigma of 1.25 deg at the same point (3 sigma about a mean of
+2.44 deg: -1.30 to +6.17 deg). The limiters carry most of it, and the bias
cell's share is the limiters' again, through the two tail currents. The
mean on the schematic is -5.1 deg here against +2.4 deg extracted, because
the split's trim (section 9) answers the extracted core's lag; on the
schematic the limiter-only set reaches -8.02 deg at 3 sigma about its mean.

`zc_mismatch` is met on the extracted core with -7.19 deg at worst (tt,
950 MHz, |G| 0.2), but its stretch limit of 4 deg is not: the systematic
part alone is 3 deg or more at |G| 0.2. No size change toward the stretch
limit was taken. The largest share, the limiters' input pairs, would need
about four times their gate area to halve their part, which adds to the
very stage capacitance that section 8 finds too large.

## 11 Crossings

`make crossings` runs the block benches once at the crossings of the
specification's ranges that the locked corners leave out, from
`crossings/wigmat_crossings.toml` (outside CI). The cases: ss_cold_high (ss,
1.89 V, -20 C, slow passives), ff_hot_low (ff, 1.71 V, 85 C, fast passives),
ff_cold_low (ff, 1.71 V, -20 C, fast passives), and transistors against
passives at 27 C: ss_rclow_low and ss_rclow_high (ss with low res and cap,
1.71 and 1.89 V), ff_rchigh_low and ff_rchigh_high (ff with high res and
cap, 1.71 and 1.89 V). The limiter bench drives the extracted core; the
Gilbert, latch, bank and start-up benches hold their schematic blocks. The
table is `build/crossings.md` of the run of 2026-12-23 after the limiter's
re-sizing of section 16 (E5), with the kit buffers' layout capacitance, as
written by `wigmat/crossings.py`:

| Row | Limit | ss_cold_high | ff_hot_low | ff_cold_low | ss_rclow_low | ss_rclow_high | ff_rchigh_low | ff_rchigh_high | Status |
|---|---|---|---|---|---|---|---|---|---|
| limiter_gain | at least 28 dB | 31.7 | 28.2 | 29.5 | 30.4 | 31.1 | 29 | 29.8 | met |
| limiter_swing | at least 0.6 V | 0.627 | 0.374 | 0.422 | 0.471 | 0.512 | 0.487 | 0.531 | missed at ff_hot_low, ff_cold_low, ss_rclow_low, ss_rclow_high, ff_rchigh_low, ff_rchigh_high |
| limiter_delay | at most 1.5 deg | 6.26 | 1.83 | 1.67 | 2.74 | 2.78 | 2.58 | 2.62 | missed at ss_cold_high, ff_hot_low, ff_cold_low, ss_rclow_low, ss_rclow_high, ff_rchigh_low, ff_rchigh_high |
| gilbert_slope | at least 4 mV/deg | 7.17 | 5.58 | 5.24 | 5.51 | 5.51 | 7.18 | 7.18 | met |
| gilbert_headroom | at least 0 V | 0.144 | 0.111 | 0.148 | 0.127 | 0.127 | 0.131 | 0.131 | met |
| filter_settle | at most 40 ns | 21.7 | 13.9 | 13.3 | 13.3 | 13.3 | 22.3 | 22.3 | met |
| filter_ripple | at most 0.2 deg | 0.0593 | 0.14 | 0.158 | 0.152 | 0.152 | 0.0557 | 0.0554 | met |
| latch_offset | -8 to 8 mV | 0.209 | 0.21 | 0.21 | 0.21 | 0.21 | 0.21 | 0.209 | met |
| bank_q | at least 10 | 20.6 | 17.9 | 26.2 | 15.3 | 24 | 18.7 | 27.3 | met |
| bank_junction | at most 0 V | -0.111 | -0.0708 | -0.0586 | -0.0823 | -0.116 | -0.0733 | -0.125 | met |
| bank_oxide | at most 1.95 V | 1.93 | 1.75 | 1.74 | 1.74 | 1.93 | 1.75 | 1.93 | met |
| bias_startup | at most 2 us | 0.851 | 0.853 | 0.891 | 0.885 | 0.849 | 0.85 | 0.845 | met |

Every block but the limiter holds its rows at every crossing. The limiter
now meets its gain at every crossing, 28.2 dB at ff_hot_low being the
lowest, and misses its swing and spread there as it does at the locked
corners (section 16). The spread is worst with slow transistors at -20 C
(6.26 deg at ss_cold_high, against 6.15 deg at ss_cold), where the swing,
0.627 V, is met. No crossing makes a block stop working. ss_cold_high is the
worst case for the limiter's spread and would be the one to lock; its
limiter rows are listed in `signoff/pending` with those of the locked
corners.

## 12 Tester mode and the counter's reset

Tester mode adds TEST, CODE_IN[3:0] and DEC_OUT to `wigmat_ctrl`. TEST
passes two falling-edge flops like READY, so the mode changes only on a
falling edge of EN. In the mode the counter loads CODE_IN on each falling
edge in place of counting, whatever READY is, and DEC_OUT is the decision
gated by the mode, so the pin stays quiet in normal operation. It leaves
the macro through a kit buffer on VDDD.

**Reset release.** The first flow run timed RST_N straight into every flop,
so a release near a falling edge of EN could leave the counter and its
synchronisers metastable. RST_N now clears every flop at once but is
released through two falling-edge flops (`reset_meta`, `reset_n`). The
logic bench releases it at -1 to +1 ns of a falling edge and finds known
outputs and code 0 until the synchroniser lets go. The loop holds code 0
for two more periods after reset, and the tester bench's sweep starts at
460 ns in place of 260 ns.

**DEC_OUT too slow.** The first CI run with tester mode stopped the tester
bench at ss_cold: DEC_OUT, through a buf_2 into the bench's 2 pF of pad and
probe, stood at 0.26 V 5 ns and 1.32 V 20 ns after the rising edge where the
decision rose. The pin now leaves through a buf_8, and a run of the tester
bench at ss_cold outside CI counted one flip, with DEC_OUT settled at the
read 20 ns after each rising edge.

**Icarus and `$isunknown`.** In Icarus 13, `!$isunknown({CODE, DEC_OUT})`
returned 0 for fully known values, which gave 1101 false failures in the
first reset test. The bench tests CODE and DEC_OUT one at a time.

## 13 The logic's bench and flow

The logic bench (`benches/logic/`, `python3 -m wigmat.logic`) runs the
counter in Icarus against a model of the detector and bank whose decision
is the sign of the reactance left at the present code, with a flip code for
each case and decisions that flip at random, at a seeded rate, at the flip
code itself. It counts every failed check, among them settling and
dithering for every flip code from 0 to 15, saturation, the READY hold,
the asynchronous reset, the reset release near an edge, tester mode (freeze,
load, DEC_OUT, entry and exit on a falling edge, TEST changed in the middle
of a period, a reset during the mode) and unknown or floating outputs at
every edge after reset. The run of the bench after the reset change made
5510 checks with no failure. Eighteen hand-made RTL faults (an unsynchronised TEST, a
one-flop synchroniser, a synchronous reset, a counter on the rising edge
and others) were each run once outside CI, and every one gave failures.

The flow (`flow/run.sh`) takes the counter through the stock OpenROAD flow
on sky130hd with the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V)
libraries and a 5 % derate, then times the final layout one corner at a
time with the kit's RC rules and reports the power at 10 MHz at tt. Two
of the flow's defaults needed settings:

- The stock Makefile handed the SDC's period of 100 (ns) to ABC as
  picoseconds. `ABC_CLOCK_PERIOD_IN_PS` is set to 100000.
- `buffer_ports` picked the delay cell `clkdlybuf4s15_1` for every port
  buffer, which cost CODE 0.54 ns of its 2 ns budget. The port buffers are
  `buf_2`.

The router's DRC report and the antenna log are empty when there is no
violation, so `wigmat/flow.py` reads the router's last violation count and
its own `check_antennas` run instead of an empty file.

## 14 The error-and-noise model

`wigmat/model.py` writes the zero-crossing error as the sum of the split's
departure from quadrature, the difference of the two limiters' lags at
their input amplitudes, the Gilbert cell's null referred to its own inputs
and the latch offset over the Gilbert cell's slope, with the decision noise
from `.noise` at the filter output over the same slope. The `model` bench
runs every block inside the extracted core and reads it at the nets
between the blocks (sinc, sref, the limiter outputs and the filter output),
because the extracted core is one flat netlist and the blocks drawn in it
differ from their schematics by several degrees (section 8). The latch,
which cannot be driven alone inside the core, is the schematic cell with
the filter's output impedance in front. The bench then runs the zc bench's
own search at the eight `zc_corners` conditions and prints `agree_deg`.

**Null moving with amplitude.** The first cut measured the Gilbert cell's
null at |G| 0.4 alone and missed the transistors by 4.5 deg at tt
(`agree_deg` 4.48). Runs at 850 MHz, tt, put the null at 93.2 deg at |G| 0.2
and 89.9 deg at |G| 0.6: the reflected limiter does not limit fully at
small samples, and the switching quad then moves its null. The detector
sweep now holds each of five reflected amplitudes (|G| 0.1 to 0.6) for two
segments at -6 and +6 deg, which gives the null and slope at each amplitude,
and both limiters' lags in the same run.

**Segments too short.** With 30 ns segments the model gave 8.9 deg at
ss_hot, 950 MHz, gamma -0.6, against 7.1 deg on the transistors. A run
holding |G| 0.6 through every segment showed the null moving by 1 deg
between segments that follow a step up and a step down, because the filter
had not settled at the slow corner. At 45 ns the alternation was 0.08 deg
and at 60 ns 0.03 deg; the sweep uses 45 ns. The two sides' runs also gave
limiter lags 0.6 deg apart at ss_hot, because the limiters pull each other
differently at the two nulls, so each side takes its own lags.

With both changes, one run of the model bench at ss_hot outside CI gave
`agree_deg` 0.28 and a model error of -7.71 deg (transistors -7.63 deg) at
950 MHz, gamma 0.6. It took 3.9 min of CPU, of which the eight searches
took about 2.5 min.

The noise figure is an estimate: `.noise` runs with the core at its
operating point and no carrier, so the quad is balanced rather than
switching. It gives 0.26 mV rms at the filter output, about 0.04 deg over
the slope, small against every other term.

## 15 Planted faults

Four faults are planted by `signoff/wigmat.toml`, each a patch applied to a
copy of the project:

| Fault | Slip | Caught by |
|---|---|---|
| counter_wraps | the counter's upper bound is left out, so code 15 wraps to 0 | `logic_bench` |
| bank_small_bootstrap | bit 3's p-well bootstrap capacitors are copied from bit 0 without rescaling | `bank_junction` (+0.012 V at ss_cold in a run of the faulted bank outside CI) |
| split_short_shunt | RR entered as 12.0 um in place of 22.0 um in the schematic and the layout | `model_error`: the split leaves quadrature by 12.4 deg at 850 MHz, tt, and the model predicts 14.5 deg (outside CI) |
| split_missing_via | one via of RR's return is missing in the split's layout | the sign-off's extraction, which stops on the mismatch |

The layout fault cannot reach a bench, because `signoff extract` stops on
the mismatch before any netlist is written, so its entry runs the
extraction itself and expects the mismatch message. The same fault is
caught by lvs in `signoff/wigmat_core.toml`.

## 16 Limiter stage budget and re-sizing

**Stage budget.** The budget below is for the incident limiter at ss_hot,
taken from the `limiter` bench's deck with an operating point and an AC run
at 100 and 950 MHz appended (outside CI, extracted core). gm is the pair
device's, the load is its drop over its drain current, and the gains are
those of the differential stage nodes. The pole is the single pole that
gives the phase at 950 MHz, and the node capacitance is the one that puts
it there with the stage's output resistance (DC gain over gm). Devices are
the BSIM gate capacitance of every gate on the stage's output nets and the
junction capacitance of every drain and source on them. Wiring is every
extracted capacitor on those nets (the stage's drain, the next stage's gate
and, after stage 3, the Gilbert cell's gates), without the coupling
capacitor's own fringe and with a capacitor to the other side of the pair
counted twice. The capacitor plates are the coupling capacitors' metal3
bottom plates, from the extraction rules' metal3 area and fringe
capacitance (12.37 aF/um2 and 40.99 aF/um), taken out of the wiring. The
rest (Miller charge, resistor bodies, the tail) is the difference. The
script that appended the runs and summed the capacitors was a one-off and
is not in the repository.

| Stage | gm mS | Load kohm | DC gain dB | Gain at 950 MHz dB | Phase deg | Pole MHz | Node fF | Devices fF | Wiring fF | Plates fF | Rest fF |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1, before | 1.42 | 4.77 | 12.6 | 9.8 | 53.4 | 705 | 75 | 24 | 27 | 3 | 21 |
| 2, before | 2.04 | 4.60 | 14.6 | 11.2 | 54.2 | 685 | 89 | 31 | 31 | 3 | 24 |
| 3, before | 4.08 | 1.58 | 13.1 | 8.9 | 52.1 | 740 | 195 | 64 | 97 | 12 | 22 |
| 1, after | 1.75 | 4.77 | 14.8 | 11.8 | 41.1 | 1089 | 46 | 10 | 21 | 3 | 12 |
| 2, after | 2.04 | 4.60 | 14.7 | 11.6 | 41.1 | 1088 | 55 | 15 | 24 | 3 | 13 |
| 3, after | 4.57 | 1.29 | 12.5 | 9.8 | 43.5 | 1002 | 172 | 49 | 94 | 12 | 17 |

Read before the change, the table says that every stage was limited by its
gain-bandwidth, not by its load: the poles stood near 700 MHz, so a larger
load bought no gain at 950 MHz. The neutralisers put 11 to 13 fF of
junction on every stage output. With their gates 0.2 V below their drains
they were off and coupled only through their overlap, so they gave back
less Miller charge than their junctions cost. The L 0.15 um pairs lost a
quarter of the load's gain through their own output conductance (gds 74 uS
against the load's 210 uS at stage 1). The output stage carries 195 fF,
about half of it the Gilbert cell's gates, their coupling and their wiring.

**Change (E5).** The neutralisers are gone; their places in each pair row
are dummies tied to VSS, so the rows keep their common centroid and
outline. Stage 1's tail is 1.5 times wider (69 um, 13.8 times IBIAS) and
its pair is L 0.18 um, which raises its output resistance at ff_hot. The
output stage's tail is 1.3 times wider (252.2 um, 50.4 times IBIAS) and its
load 1.3 times shorter (3.6 um), which keeps its swing and moves its pole
out. The change is in the schematic and the layout scripts, and the core
passes `signoff run signoff/wigmat_core.toml` (DRC, LVS, extraction and its
decisions). The active current rises from 3.39 to 4.11 mA at tt (`loop`
bench, extracted core, outside CI).

**Attempts in this round.** Each is drawn and entered in the schematic,
and each figure is from `signoff sim signoff/wigmat.toml limiter` at the
four corners on its extracted core, outside CI. The zero-crossing figure is
the worst of the 32 `zc_corners` runs.

| Attempt | Change | Gain dB | Swing V | Spread deg | zc_corners deg |
|---|---|---|---|---|---|
| E5 | as above (kept) | 28.87 ff_hot | 0.404 ff_hot | 6.15 ss_cold | 4.63 |
| E6 | E5 and stage 2's pair at L 0.18 um | 29.42 ss_hot | 0.450 ff_hot | 6.50 ss_cold | 5.13 |
| E7 | E6 and the output stage's tail 1.45 times the old one (281.3 um), its load 3.23 um | 29.41 ss_hot | 0.442 ff_hot | 6.14 ss_cold | not run |

E5 at each corner:

| Corner | Gain dB | Swing V | Spread deg |
|---|---|---|---|
| tt | 30.66 | 0.542 | 3.37 |
| ss_cold | 30.87 | 0.574 | 6.15 |
| ss_hot | 29.59 | 0.529 | 4.32 |
| ff_hot | 28.87 | 0.404 | 1.86 |

E5 closes `limiter_gain` at every corner and was kept. E6 gains 0.05 V of
swing at ff_hot but spreads more and moves the zero crossing further, and
E7 spends about 0.26 mA more (by its tail ratio) for no gain at ss_cold.

**Where the spread comes from.** A run of E5's limiter deck at ss_cold,
850 MHz, with the zero crossing of every stage node printed (outside CI,
reflected limiter), gives the change of each stage's delay from |G| 0.2 to
0.6: stage 1 -1.1 deg, stage 2 -2.8 deg, the coupling into stage 3
+1.2 deg and stage 3 -3.5 deg. Stages 2 and 3 turn from a compressed sine
into a square over that range. Through a single pole at x = f/fp, a sine is
delayed by atan(x), while a square crosses zero after x ln(2/(1 + e^(-pi/x)))
radians. The two differ by 7 deg at x = 1.3, the old stages, and still by
3.4 deg at x = 0.2. A stage in that transition therefore moves by a share
of several degrees, whatever its pole. The coupling capacitors lead a sine
more than a square, which offsets part of it.

**Runs on edited extractions.** To see how far each lever reaches, the
extracted netlist was edited by a one-off script, not kept, and run in the
same limiter deck at ss_cold (outside CI). None of these is drawn.

| Edit of the extraction | Gain dB | Swing V | Spread deg |
|---|---|---|---|
| before E5, as drawn | 28.24 | 0.414 | 7.20 |
| before E5, every limiter wiring capacitor deleted | 34.78 | 0.701 | 5.56 |
| before E5, output stage's tail doubled and load halved (0.9 mA more a limiter) | 29.03 | 0.489 | 3.79 |
| before E5, stage 1 or stage 2 doubled in the same way | 29.88, 30.01 | 0.475, 0.486 | 7.75, 8.05 |
| E5, every limiter wiring capacitor deleted | 34.84 (31.83 at ff_hot) | 0.828 (0.576 at ff_hot) | 7.77 (2.61 at ff_hot) |
| E5, every limiter wiring capacitor deleted and the output stage doubled | 34.68 (30.88 at ff_hot) | 0.902 (0.515 at ff_hot) | 5.78 (2.20 at ff_hot) |
| E5, interstage coupling capacitors halved | 29.67 (27.08 at ff_hot) | 0.511 | 4.90 |
| before E5, edited to E5's tails and loads without the neutralisers and stage 1's L, bias resistors at 0.3 of their length | 28.82 (25.14 at ff_hot) | 0.467 | 4.20 |
| E5 with stage 2 at L 0.18 um and its tail 1.3 times wider, at ff_hot | 30.15 | 0.467 | 2.49 |
| E5 with stage 2 at L 0.18 um and the Gilbert cell's devices halved, at ff_hot | 30.12 | 0.461 | 1.67 |

A limiter with no wiring at all still spreads 5.6 deg at ss_cold before E5
and 7.8 deg after it, and E5 without wiring still swings only 0.576 V at
ff_hot, so no layout can close `limiter_delay` or `limiter_swing`. Doubling
the output stage, the one lever that halves the spread, costs 1.8 mA for
the two limiters against the 0.49 mA left under the specification's 4.6 mA
at tt, and still leaves 3.8 deg. Raising the coupling corners trades the
spread for gain, and at ff_hot the gain is then below 28 dB. The swing at
ff_hot needs 32.6 dB at 950 MHz with 14 mV at the input. There the lvt
pairs' output conductance takes 40 % of the load conductance and the output
stage drives the Gilbert cell's 170 fF, and the best drawn figure is 0.450
V (E6) and the best edited one 0.471 V. `limiter_swing` and `limiter_delay`
stay pending with E5's figures.

**The split's trim.** RR stays 22.0 um against RI's 25.2 um. With RR equal
to RI on E5 (drawn, outside CI), `zc_corners` runs from -6.875 to
+7.125 deg and `zc_mismatch` misses with 8.50 deg at 3 sigma (tt, 950 MHz,
gamma 0.2). The model at tt on E5 (`signoff sim signoff/wigmat.toml model
--corner tt`, outside CI) names the term that the trim answers. The
Gilbert cell's null is 3.3 to 3.5 deg at |G| 0.2 and -0.4 to 0.6 deg at
|G| 0.6, where the split departs by 0.7 to 1.0 deg and the limiters' lags
differ by 0.3 to 0.7 deg. The model's terms at tt and gamma -0.2 (model
figures, from `python3 -m wigmat.model sweep` on each parameter set):

| | Error deg | Split deg | Limiter lags deg | Gilbert null deg |
|---|---|---|---|---|
| 850 MHz, before E5 | -3.239 | 0.955 | 0.529 | 3.667 |
| 850 MHz, E5 | -3.126 | 0.985 | 0.638 | 3.471 |
| 950 MHz, before E5 | -3.476 | 0.631 | 0.743 | 3.367 |
| 950 MHz, E5 | -3.254 | 0.660 | 0.647 | 3.264 |

The null does not come from the Gilbert cell's own wiring alone. A zc run
at tt, 850 MHz, gamma 0.2 on E5 (outside CI) gives +3.125 deg as drawn,
+2.125 deg with the Gilbert cell's wiring capacitors deleted and
+0.375 deg with the limiters' wiring capacitors deleted. It follows the
limiters' wiring, through the reflected limiter's swing at small samples.
The trim therefore does not hold on the schematic. The `zc_corners`
conditions on the schematic core (`signoff sim signoff/wigmat.toml zc
--schematic --samples 0`, E5, outside CI) run from -3.375 to +3.375 deg,
and differ from the extracted ones by up to 5.25 deg at |G| 0.2 (tt,
850 MHz).

| Corner, MHz, gamma | Extracted deg | Schematic deg |
|---|---|---|
| tt, 850, 0.2 | 3.125 | -2.125 |
| tt, 850, 0.6 | -0.875 | -0.375 |
| tt, 950, 0.2 | 3.375 | -1.625 |
| tt, 950, 0.6 | -1.375 | 0.125 |
| ss_cold, 850, 0.2 | 1.125 | -3.125 |
| ss_cold, 950, 0.6 | -1.875 | 0.875 |
| ss_hot, 950, 0.2 | 1.625 | -1.375 |
| ss_hot, 950, 0.6 | -4.625 | -1.125 |
| ff_hot, 850, 0.2 | 4.625 | 0.375 |
| ff_hot, 950, 0.6 | -2.875 | -3.375 |

The trim stays a trim against the drawn limiters. It is open in
`signoff/pending` until the reflected limiter limits its smallest sample.
