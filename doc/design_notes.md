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

The bank keeps one DC level on every switch terminal and moves only the
gates. Each branch is MIM, two nfet_01v8 in series, MIM; each device sits in
its own p-well in deep n-well, the p-well fed from VPW and the deep n-well
from VDDD through high-value res_high_po. A 35 uA string sets the source
and drain level VSD at 0.35 of VDDD (0.63 V at 1.8 V), and VPW is tied to
VSS through a short resistor. The gates are driven through resistors
(about 7 ns at bit 3) by two inverters on VDDD, and capacitors driven from
the first inverter cancel the channel charge of each step.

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

The q_min of this table and of the entry on the large bit below was the
ratio of the voltage across the bank to its through current, which leaves
out the power lost in the bias and gate networks (the entry on Q below 10
further down).

Attempt 1a proved the mechanism but raised code 0 so far that 63+j83 ohm
fell below the bank. Attempt 1c was kept: in the `bank` bench the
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

**Q below 10 once the bias networks' loss was counted.** The bank bench took
Q as the voltage across the bank over the mean of the BANK_A and BANK_B
currents, which nets out the current that leaves through VSS and VDDD. It
now takes Q as reactive over real power at the fundamental, summed over
BANK_A, BANK_B, VDDD and VSS of the bank with its four buffers, 60 to 96 ns
after each step of the sweep, on the way up and on the way down
(`wigmat/bank.py`). On that measurement attempt 1c gave a lowest Q of 9.90
at tt, 7.79 at ss_cold, 7.78 at ss_hot and 10.95 at ff_hot, each at code 15
on the way up, where the old ratio gave 12.1 at ss_hot.

Three causes were found. An AC run at ss_hot with code 15 held, read element
by element, put 37 % of the loss in the switch channels, 39 % in the gate
resistors and their inverters, 22 % in the source and drain resistors RS and
2 % in the well resistors (Q 9.79). Every channel node swings about 0.27 V
against ground with the bank's common mode, so each resistor from it to an
AC ground dissipates. In the sweep, the channel charge of the switches that
are on (about 2 pC with every bit on, estimated from their gate area) was
drawn from VSD, whose 104 kohm divider restores it in microseconds, so VSD
rose from 0.597 to 0.711 V on the way up and fell to 0.516 V on the way
down (ss_hot). At ss_hot the
switches' overdrive is small, and 0.11 V less of it took Q at code 15 from
9.79 to 7.85 (AC, VSD forced). Each turn-on also lifted its channel by 0.2
to 0.25 V (bit 3), which RS took about 40 ns to remove, so RS could not
simply be lengthened.

The attempts, each run in the bank bench's network at ss_hot on an edited
netlist, 2e and 2h also by `signoff sim` from the schematic:

| Attempt | Change from 1c | Lowest Q at ss_hot |
|---|---|---|
| 2a | VSD divider at a tenth of its resistance | 8.66, code 15 |
| 2b | 2a with RM to VSS, gate resistors four times longer | 11.58, code 15 |
| 2c | 2b with RS twice as long | 9.64, code 8 on the way up |
| 2d | 2b with charge compensation, 0.7, 1.0 and 1.4 times 0.7 pF at bit 3 | 12.06, 12.02 and 11.97, code 15 |
| 2e | 2d at 1.0 with RS four times as long | 14.98, code 15 |
| 2f | 2d at 1.0 with RS six times as long | 15.25, code 8 on the way up |
| 2g | 2d at 1.0 with RS three times and gate resistors six times as long | 13.07, code 7 on the way down |
| 2h | 2e with the gate resistors at twice the length of 1c | 13.17, code 15 |

Attempt 2e passed the benches run on it at one corner each (bank,
bank_low_r, loop, tester and loop_ramp), but in the whole sign-off run the
loop at ff_hot and 850 MHz dithered over codes 3, 4 and 5 and missed
`loop_band_settle` with 25 periods. In that run's bank bench at ff_hot its
gates took about 30 ns to bring bit 2 to its capacitance, against 20 ns in
1c, and at code 4, where |G| is 0.1, the decision 50 ns after the step still
followed the code before it. With the gates of 2h the capacitance settles
within about 20 ns again, and the same loop settled in 8 periods with |G|
0.250 at its dither codes (`signoff sim`).

Attempt 2h is the design. The divider draws 35 uA and VPW hangs on RB
alone. The gates rise in about 7 ns at bit 3, against 5 ns in 1c. Each bit
has three MIM capacitors in the ratio 1:2:1 on NA, NM and NB (0.7 pF in all
for the 800 um pair, scaled by width), each driven from GN through a
res_high_po of 20 ns with it. When a gate rises GN falls and takes back
about the charge that the channel draws from its nodes, and the reverse when
it falls, so VSD no longer integrates the channel charge and RS has less to
restore. Its figures in the whole sign-off run are those of the datasheet.
Attempt 2f met the stretch row at ss_hot with the slow gates of 2e, and was
set by the re-bias after a bit-3 turn-on; a longer RS also lengthens the
settling after power-up, so it was not carried on.

**Junctions forward when the carrier starts soon after the supplies.** The
supply-ramp loop bench runs the carrier from t = 0 and judges the loop
alone, so nothing showed what a transmitter started just after power-up
does to the bank. The bank's bias takes time to settle after VDDD is up,
through RS and the well resistors. The supply-ramp bench was run on a copy
of the project with the carrier's start moved (both supplies ramped over
1 us from 0 V, the run lengthened to 6 us, extracted core, schematic bank
of attempt 2h). The edit of the copy is not committed. The largest switch
junction voltage once the carrier was on:

| Carrier starts after the supplies are up | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| 50 ns | +0.097 V | +0.155 V | +0.169 V | +0.019 V |
| 1 us | -0.124 V | -0.056 V | -0.084 V | -0.203 V |

With the 50 ns start the junctions last forward-biased 0.51, 0.71, 0.61
and 0.09 us after the supplies were up, each just after a code step. The
datasheet's application circuit therefore asks for 1 us from both
supplies to the carrier. During the ramp itself, with no carrier, the
largest junction voltage was +0.015 to +0.030 V in the same runs, far below
conduction; its cause was not isolated.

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
table is `build/crossings.md` of the run of 2026-12-23 on the limiter with
output followers of section 17 (F3, RR 23.0 um), with the kit buffers'
layout capacitance, as written by `wigmat/crossings.py`. Its bank rows come
from `signoff sim` of the bank bench alone at each crossing, run again on
the bank of section 7's attempt 2h with Q from the power at all four pins:

| Row | Limit | ss_cold_high | ff_hot_low | ff_cold_low | ss_rclow_low | ss_rclow_high | ff_rchigh_low | ff_rchigh_high | Status |
|---|---|---|---|---|---|---|---|---|---|
| limiter_gain | at least 28 dB | 32.2 | 28.3 | 30.1 | 30 | 31 | 29.5 | 30.5 | met |
| limiter_swing | at least 0.6 V | 0.463 | 0.325 | 0.405 | 0.343 | 0.416 | 0.385 | 0.46 | missed at ss_cold_high, ff_hot_low, ff_cold_low, ss_rclow_low, ss_rclow_high, ff_rchigh_low, ff_rchigh_high |
| limiter_delay | at most 1.5 deg | 2.74 | 1.15 | 3.6 | 1.38 | 2.25 | 2.25 | 2.79 | missed at ss_cold_high, ff_cold_low, ss_rclow_high, ff_rchigh_low, ff_rchigh_high |
| gilbert_slope | at least 4 mV/deg | 7.17 | 5.58 | 5.24 | 5.51 | 5.51 | 7.18 | 7.18 | met |
| gilbert_headroom | at least 0 V | 0.144 | 0.111 | 0.148 | 0.127 | 0.127 | 0.131 | 0.131 | met |
| filter_settle | at most 40 ns | 21.7 | 13.9 | 13.3 | 13.3 | 13.3 | 22.3 | 22.3 | met |
| filter_ripple | at most 0.2 deg | 0.0593 | 0.14 | 0.158 | 0.152 | 0.152 | 0.0557 | 0.0554 | met |
| latch_offset | -8 to 8 mV | 0.209 | 0.21 | 0.21 | 0.21 | 0.21 | 0.21 | 0.209 | met |
| bank_q | at least 10 | 15.4 | 15.5 | 18.3 | 14.9 | 16.8 | 15.7 | 17 | met |
| bank_junction | at most 0 V | -0.143 | -0.113 | -0.0967 | -0.109 | -0.157 | -0.0934 | -0.143 | met |
| bank_oxide | at most 1.95 V | 1.9 | 1.73 | 1.73 | 1.72 | 1.9 | 1.72 | 1.9 | met |
| bias_startup | at most 2 us | 0.851 | 0.853 | 0.891 | 0.885 | 0.849 | 0.85 | 0.845 | met |

Every block but the limiter holds its rows at every crossing. The limiter
meets its gain at every crossing, 28.3 dB at ff_hot_low being the lowest,
and misses its swing and spread there as it does at the locked corners
(sections 16 and 17). The spread is worst with fast transistors at -20 C
(3.60 deg at ff_cold_low, against 3.02 deg at ss_cold), and the swing is
lowest at ff_hot_low (0.325 V). No crossing makes a block stop working.
The limiter's swing and spread at the crossings are listed in
`signoff/pending` with those of the locked corners.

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
| bank_small_bootstrap | bit 3's p-well bootstrap capacitors are copied from bit 0 without rescaling | `bank_junction` (+0.027 V at ss_cold in a run of the faulted bank of attempt 2h outside CI) |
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

The trim stayed a trim against the drawn limiters. Section 17 adds output
followers to the limiters and derives RR again from two `zc_corners` sets
on the extracted core.

## 17 Output followers and the zero crossing at 3 sigma

**Fault.** With 20 mismatch samples on the extracted core of section 16
(E5), the zero-crossing error reached 9.72 deg at 3 sigma at ss_hot,
950 MHz, gamma -0.6, and 8.07 deg at ff_hot, 850 MHz, gamma 0.2, against
the specification's 8 deg (sigma 1.54 and 1.28 deg). CI had judged mismatch
at tt alone, where it gave 7.66 deg. The split's trim already balanced the
two extremes of `zc_corners` (+4.63 and -4.63 deg), so centring could not
help. `zc_mismatch_slow` and `zc_mismatch_fast` now hold those two points in
CI.

**The Gilbert cell against its drive.** `make drive` reads the cell's null
against the drive of input B (`benches/gilbert_drive.sp`, schematic Gilbert
cell, input A held at 0.4 V hard-limited). A phase servo turns B until the
filter output averages zero, so the null is read where it lies and not
interpolated. Each half-cell is run alone beside both together, from a copy
of the netlist with the other half's tail gate on VSS. The source resistance
is the limiter's 1.29 kohm as drawn before this section, or 400 and 150 ohm
for a follower. The null is given in degrees against the 90 deg of
quadrature, from the runs of 2026-12-23 (108 runs, about 23 s of CPU each).
Shape 3.1 is a hard-limited square (tanh of 3.1 sin), shape 1 a compressed
sine, and the 0.40 V reference row has B equal to A.

| Source ohm | Shape | B V | tt both | tt aq | tt bq | ss_hot both | ss_hot aq | ss_hot bq | ff_hot both | ff_hot aq | ff_hot bq |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1290 | 3.1 | 0.40 ref | -0.00 | -13.74 | +13.74 | -0.00 | -15.54 | +15.54 | -0.00 | -14.63 | +14.63 |
| 1290 | 3.1 | 0.45 | +0.63 | -13.43 | +14.73 | +0.54 | -15.25 | +16.50 | +0.54 | -14.41 | +15.53 |
| 1290 | 3.1 | 0.35 | -0.88 | -14.25 | +12.67 | -0.81 | -16.04 | +14.50 | -0.79 | -15.06 | +13.66 |
| 1290 | 3.1 | 0.30 | -2.05 | -15.23 | +11.53 | -1.93 | -17.06 | +13.40 | -1.86 | -15.94 | +12.60 |
| 1290 | 3.1 | 0.25 | -3.56 | -16.61 | +10.33 | -3.39 | -18.54 | +12.27 | -3.25 | -17.21 | +11.51 |
| 1290 | 3.1 | 0.20 | -5.45 | -18.46 | +8.94 | -5.21 | -20.42 | +11.00 | -4.93 | -18.87 | +10.25 |
| 1290 | 3.1 | 0.15 | -7.50 | -20.50 | +7.62 | -7.05 | -22.26 | +9.89 | -6.60 | -20.43 | +9.17 |
| 1290 | 1 | 0.45 | +0.86 | -10.23 | +14.53 | +1.02 | -11.89 | +16.63 | +0.52 | -11.69 | +15.25 |
| 1290 | 1 | 0.35 | -1.53 | -12.34 | +11.88 | -1.23 | -14.01 | +13.98 | -1.55 | -13.45 | +12.87 |
| 1290 | 1 | 0.30 | -3.05 | -13.96 | +10.48 | -2.70 | -15.70 | +12.60 | -2.88 | -14.89 | +11.60 |
| 1290 | 1 | 0.25 | -4.77 | -15.94 | +9.13 | -4.35 | -17.77 | +11.30 | -4.37 | -16.65 | +10.41 |
| 1290 | 1 | 0.20 | -6.57 | -18.18 | +7.75 | -6.06 | -20.01 | +10.05 | -5.88 | -18.56 | +9.19 |
| 1290 | 1 | 0.15 | -8.10 | -20.22 | +6.81 | -7.43 | -21.80 | +9.28 | -7.02 | -20.06 | +8.48 |
| 400 | 3.1 | 0.40 ref | -0.00 | -14.08 | +14.08 | -0.00 | -15.96 | +15.96 | -0.00 | -14.98 | +14.98 |
| 400 | 3.1 | 0.45 | +0.40 | -13.89 | +14.82 | +0.34 | -15.79 | +16.66 | +0.29 | -14.90 | +15.62 |
| 400 | 3.1 | 0.35 | -0.56 | -14.50 | +13.33 | -0.50 | -16.37 | +15.27 | -0.45 | -15.30 | +14.34 |
| 400 | 3.1 | 0.30 | -1.27 | -15.22 | +12.59 | -1.17 | -17.11 | +14.59 | -1.05 | -15.91 | +13.69 |
| 400 | 3.1 | 0.25 | -2.15 | -16.23 | +11.86 | -2.01 | -18.18 | +13.94 | -1.83 | -16.81 | +13.06 |
| 400 | 3.1 | 0.20 | -3.21 | -17.56 | +11.11 | -3.02 | -19.52 | +13.29 | -2.75 | -17.96 | +12.41 |
| 400 | 3.1 | 0.15 | -4.31 | -18.95 | +10.47 | -3.97 | -20.72 | +12.81 | -3.57 | -18.96 | +11.94 |
| 400 | 1 | 0.45 | +2.79 | -9.13 | +16.67 | +2.98 | -10.82 | +18.83 | +2.44 | -10.60 | +17.38 |
| 400 | 1 | 0.35 | +0.99 | -11.01 | +14.54 | +1.23 | -12.72 | +16.68 | +0.94 | -12.12 | +15.49 |
| 400 | 1 | 0.30 | -0.14 | -12.40 | +13.45 | +0.09 | -14.19 | +15.58 | -0.04 | -13.34 | +14.50 |
| 400 | 1 | 0.25 | -1.41 | -14.08 | +12.36 | -1.19 | -15.96 | +14.50 | -1.15 | -14.84 | +13.51 |
| 400 | 1 | 0.20 | -2.77 | -15.98 | +11.26 | -2.51 | -17.90 | +13.44 | -2.30 | -16.46 | +12.53 |
| 400 | 1 | 0.15 | -3.94 | -17.78 | +10.39 | -3.55 | -19.52 | +12.71 | -3.18 | -17.82 | +11.85 |
| 150 | 3.1 | 0.40 ref | -0.00 | -14.21 | +14.21 | -0.00 | -16.11 | +16.11 | -0.00 | -15.12 | +15.12 |
| 150 | 3.1 | 0.45 | +0.32 | -14.06 | +14.86 | +0.26 | -15.99 | +16.72 | +0.21 | -15.09 | +15.68 |
| 150 | 3.1 | 0.35 | -0.45 | -14.59 | +13.56 | -0.40 | -16.48 | +15.51 | -0.34 | -15.39 | +14.57 |
| 150 | 3.1 | 0.30 | -1.02 | -15.24 | +12.93 | -0.92 | -17.15 | +14.94 | -0.81 | -15.93 | +14.03 |
| 150 | 3.1 | 0.25 | -1.71 | -16.15 | +12.32 | -1.58 | -18.11 | +14.42 | -1.40 | -16.73 | +13.52 |
| 150 | 3.1 | 0.20 | -2.54 | -17.34 | +11.73 | -2.37 | -19.32 | +13.91 | -2.11 | -17.76 | +13.00 |
| 150 | 3.1 | 0.15 | -3.37 | -18.59 | +11.24 | -3.08 | -20.39 | +13.56 | -2.71 | -18.65 | +12.65 |
| 150 | 1 | 0.45 | +3.15 | -9.05 | +17.10 | +3.31 | -10.79 | +19.24 | +2.82 | -10.53 | +17.82 |
| 150 | 1 | 0.35 | +1.58 | -10.82 | +15.13 | +1.78 | -12.58 | +17.26 | +1.53 | -11.94 | +16.07 |
| 150 | 1 | 0.30 | +0.59 | -12.14 | +14.14 | +0.77 | -13.97 | +16.25 | +0.67 | -13.10 | +15.16 |
| 150 | 1 | 0.25 | -0.52 | -13.73 | +13.14 | -0.37 | -15.66 | +15.25 | -0.31 | -14.52 | +14.24 |
| 150 | 1 | 0.20 | -1.72 | -15.54 | +12.13 | -1.56 | -17.51 | +14.26 | -1.34 | -16.06 | +13.34 |
| 150 | 1 | 0.15 | -2.79 | -17.27 | +11.32 | -2.52 | -19.07 | +13.56 | -2.15 | -17.37 | +12.68 |

The movement is the largest minus the smallest null over 0.15 to 0.45 V,
for both half-cells together and for each alone. "Within 1 deg from" is the
smallest drive from which every larger one stays within 1 deg of the
reference null, and the pin swing is the peak differential at the cell's
inputs.

| Corner | Source ohm | Shape | Movement deg | A-quad movement deg | B-quad movement deg | Within 1 deg from V | Pin swing at 0.15 V | Pin swing at 0.45 V |
|---|---|---|---|---|---|---|---|---|
| tt | 1290 | 3.1 | 8.13 | 7.07 | 7.11 | 0.35 | 0.289 | 0.866 |
| tt | 1290 | 1 | 8.96 | 9.99 | 7.73 | 0.45 | 0.280 | 0.856 |
| tt | 400 | 3.1 | 4.71 | 5.06 | 4.34 | 0.35 | 0.299 | 0.890 |
| tt | 400 | 1 | 6.73 | 8.65 | 6.28 | above 0.45 | 0.298 | 0.889 |
| tt | 150 | 3.1 | 3.69 | 4.53 | 3.62 | 0.35 | 0.300 | 0.896 |
| tt | 150 | 1 | 5.94 | 8.22 | 5.78 | above 0.45 | 0.300 | 0.896 |
| ss_hot | 1290 | 3.1 | 7.59 | 7.01 | 6.61 | 0.35 | 0.289 | 0.872 |
| ss_hot | 1290 | 1 | 8.44 | 9.91 | 7.35 | above 0.45 | 0.280 | 0.861 |
| ss_hot | 400 | 3.1 | 4.30 | 4.93 | 3.85 | 0.35 | 0.299 | 0.891 |
| ss_hot | 400 | 1 | 6.53 | 8.70 | 6.12 | above 0.45 | 0.298 | 0.891 |
| ss_hot | 150 | 3.1 | 3.34 | 4.40 | 3.16 | 0.30 | 0.300 | 0.897 |
| ss_hot | 150 | 1 | 5.82 | 8.29 | 5.68 | above 0.45 | 0.300 | 0.897 |
| ff_hot | 1290 | 3.1 | 7.14 | 6.02 | 6.36 | 0.35 | 0.286 | 0.862 |
| ff_hot | 1290 | 1 | 7.54 | 8.37 | 6.77 | 0.45 | 0.278 | 0.851 |
| ff_hot | 400 | 3.1 | 3.87 | 4.06 | 3.69 | 0.35 | 0.298 | 0.888 |
| ff_hot | 400 | 1 | 5.62 | 7.21 | 5.53 | above 0.45 | 0.297 | 0.887 |
| ff_hot | 150 | 3.1 | 2.92 | 3.56 | 3.03 | 0.30 | 0.300 | 0.896 |

A hard-limited drive from 1.29 kohm moves the null by 7.1 to 8.1 deg over
the range, and by 3.9 to 4.7 deg from 400 ohm and 2.9 to 3.7 deg from
150 ohm. A compressed sine keeps more of its movement (9.0, 6.7 and
5.9 deg at tt), because its null follows how well B's shape and amplitude
match A's, not how large B is. Each half-cell alone sits 13.7 to 16.1 deg
off and both move the same way as B falls, so the pair cancels the fixed
skew but not the movement. The review figures of case R17 (-10.5 and
-4.9 deg at 0.15 and 0.25 V from 1.6 kohm, half-cells at 24 deg) were not
reproduced: the same case gives -8.46 deg here, and the Gilbert bench's own
reading at 85 and 95 deg gives -8.51 deg.

The limiters' waveforms on the extracted core of E5 (a copy of the
`limiter` bench that writes both outputs, run once outside CI, not kept in
the repository) are all compressed sines: the third harmonic is 0.6 to
7.6 % of the fundamental and the rise time 285 to 352 ps. The reflected
limiter delivers 0.40 to 0.60 V peak differential at |G| 0.2 and 1.00 to
1.10 V at |G| 0.6, the incident one 0.63 to 0.92 V. Each lies nearest a
1.29 kohm, shape 1 entry of the table, between 0.20 and 0.45 V, so the
cell saw the full movement of its worst row.

| Corner | Limiter, |G| | 850 MHz peak V | 950 MHz peak V | H3/H1 | Nearest entry |
|---|---|---|---|---|---|
| tt | incident | 0.919 | 0.800 | 0.021 to 0.029 | shape 1, 0.45 V |
| tt | reflected, 0.2 | 0.593 | 0.542 | 0.013 | shape 1, 0.30 V |
| tt | reflected, 0.6 | 1.095 | 1.047 | 0.067 to 0.076 | beyond shape 1, 0.45 V |
| ss_hot | incident | 0.765 | 0.629 | 0.016 to 0.019 | shape 1, 0.35 V |
| ss_hot | reflected, 0.2 | 0.596 | 0.529 | 0.013 to 0.014 | shape 1, 0.30 V |
| ss_hot | reflected, 0.6 | 1.102 | 1.041 | 0.063 to 0.075 | beyond shape 1, 0.45 V |
| ff_hot | incident | 0.887 | 0.784 | 0.007 to 0.010 | shape 1, 0.45 V |
| ff_hot | reflected, 0.2 | 0.429 | 0.404 | 0.006 to 0.007 | shape 1, 0.25 and 0.20 V |
| ff_hot | reflected, 0.6 | 1.042 | 1.003 | 0.024 to 0.028 | beyond shape 1, 0.45 V |

**Change.** A source follower now drives each Gilbert input: an lvt nfet
(W 24 um, L 0.15 um, drain on VDDA, gate on stage 3's drain) into a
res_high_po of 4.3 kohm (W 0.69 um, L 8.2 um) to VSS. The followers of each
limiter form one common-centroid row after the decoupling column, with
their resistors below, so the two limiters stay mirror images and their
OUT and OUTB keep their heights. Stage 3 no longer drives the Gilbert
cell's gates and wiring, so its tail goes back to 194 um (38.8 times
IBIAS) with its load at 4.68 um, which pays for the followers: the active
current is 4.18 mA at tt (`loop` bench, extracted core, outside CI),
against 4.11 mA before. The change is in the schematic and the layout
script, and the core passes DRC and LVS.

**Attempts.** Each row below is drawn and entered in the schematic, and its
figures come from `signoff sim signoff/wigmat.toml limiter` and `zc
--samples 0` on its extracted core, outside CI. The gain, swing and spread
are the worst over the four corners (or over the corners named), and the
zero-crossing figure is the worst of the 32 `zc_corners` runs. F1 is the
first follower design (W 10 um); the others change it as listed.

| Attempt | Change from F1 | Gain dB | Swing V | Spread deg | zc_corners deg |
|---|---|---|---|---|---|
| E5 | no followers (section 16) | 28.87 ff_hot | 0.404 ff_hot | 6.15 ss_cold | -4.63 to +4.63 |
| F1 | followers W 10 um, stage 3 tail 194 um | 27.92 ff_hot | 0.295 ss_hot | 2.76 ss_cold | -1.875 to +1.875 |
| A | stage 3 load 5.6 um | 28.14 ff_hot | 0.269 ss_hot | 3.26 ss_hot | -4.125 to +3.875 |
| B | stage 3 tail 223.1 um | 27.73 ff_hot | 0.266 ss_hot | 3.31 ss_hot | not run |
| C | A and followers W 16 um | 28.57 ff_hot | 0.284 ss_hot | 2.79 ss_hot | -3.875 to +3.625 |
| D | A and stage 2 at L 0.18 um | 28.33 ss_hot | 0.266 ss_hot | 3.48 ss_hot | not run |
| E | C and D | 28.79 ss_hot | 0.281 ss_hot | 3.00 ss_hot | -4.125 to +4.125 |
| G | follower resistors 11.5 um | 27.74 ff_hot only | | | not run |
| H | follower resistors 5.6 um | 27.97 ff_hot only | | | not run |
| I | followers W 16 um | 28.34 ff_hot, 29.05 ss_hot | 0.309 ss_hot | 2.31 ff_hot | -1.875 to +1.875 |
| F2 | followers W 24 um, carried on as F3 | 28.42 ff_hot | 0.318 ss_hot | 2.70 ss_cold | -1.875 to +1.875 |

The `zc_corners` errors of each attempt at each corner, lowest to highest
over the eight conditions in degrees, are given in the following table
(the last two rows are the design of the next paragraphs).

| Attempt | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| F1 | -0.875 to +1.125 | -1.625 to +1.625 | -1.875 to +1.875 | -1.125 to +1.375 |
| A | -1.375 to +1.625 | -1.625 to +1.625 | -4.125 to +3.875 | -2.375 to +2.625 |
| C | -1.625 to +1.625 | -1.625 to +1.625 | -3.875 to +3.625 | -2.375 to +2.625 |
| E | -1.625 to +1.875 | -1.125 to +1.375 | -4.125 to +4.125 | -2.625 to +2.875 |
| I | -0.875 to +1.125 | -1.375 to +1.625 | -1.875 to +1.875 | -1.375 to +1.625 |
| F2 | -0.875 to +1.125 | -1.125 to +1.375 | -1.875 to +1.875 | -1.375 to +1.625 |
| F3, RR 22.0 um | -0.875 to +1.125 | -0.875 to +0.875 | -2.375 to +2.125 | -1.625 to +1.875 |
| F3, RR 23.0 um | -1.625 to +1.875 | -1.375 to +1.625 | -1.875 to +1.625 | -1.375 to +1.875 |

F1 closes both new rows (4.90 deg at ss_hot and 2.35 deg at ff_hot with 20
samples) but loses 0.95 dB of the limiter's gain at ff_hot, where
`limiter_gain`, once met, would fail. The follower costs about 3 dB to its
body effect. A longer stage 3 load, or stage 2 at L 0.18 um, buys the gain
back but lowers stage 3's drain, and its error at |G| 0.6 then grows by
2 deg at ss_hot and ff_hot. More follower current or less gains little. A
wider follower keeps F1's zero crossing and raises the gain with its gm, so
F2 was carried on.

**Gain margin and the final sizes.** F2 keeps 0.42 dB of `limiter_gain`
at ff_hot, and `make crossings` on F2 missed it at ff_hot_low with
27.4 dB. Stage 2's pair at L 0.18 um (F3) raises its output resistance at
the fast corner, as E6 did: 29.03 dB at ss_hot is the worst over the
corners and 28.32 dB at ff_hot_low (`signoff sim
crossings/wigmat_crossings.toml limiter --corner ff_hot_low`, outside CI).
Without A's longer stage 3 load it moves the zero crossing by less than
0.5 deg. The split's RR was then set again from F3's two `zc_corners` sets
(below). The three mismatch points of CI, with 20 samples each on the
extracted core (`signoff sim signoff/wigmat.toml zc`, outside CI), are
given in the following table, worst 3 sigma bound against the
specification's 8 deg.

| Design | tt, \|G\| 0.2 | ss_hot, 950 MHz, gamma -0.6 | ff_hot, 850 MHz, gamma 0.2 | zc_corners |
|---|---|---|---|---|
| E5, RR 22.0 um | 7.66 | 9.72 | 8.07 | -4.63 to +4.63 |
| F1, RR 22.0 um | not run | 4.90 | 2.35 | -1.875 to +1.875 |
| F2, RR 22.0 um | 3.86 | 3.92 | 2.78 | -1.875 to +1.875 |
| F3, RR 22.0 um | 3.67 | 4.29 | 3.37 | -2.375 to +2.125 |
| F3, RR 23.0 um (kept) | 4.16 | 4.01 | 4.09 | -1.875 to +1.875 |

Sigma falls from 1.28 to 1.54 deg on E5 to 0.66 to 0.84 deg on the kept
design. The followers isolate the limiters' output poles from the Gilbert
cell's gates and their wiring, so the reflected limiter's delay changes
less with its sample and each sample's offset moves the crossing less.
The limiter rows of the kept design at the four corners (`signoff sim
signoff/wigmat.toml limiter`, extracted core, outside CI) are given in the
following table.

| Corner | Gain dB | Swing V | Spread deg |
|---|---|---|---|
| tt | 30.92 | 0.417 | 1.97 |
| ss_cold | 31.11 | 0.381 | 3.02 |
| ss_hot | 29.03 | 0.315 | 1.80 |
| ff_hot | 29.36 | 0.383 | 1.75 |

The swing is now read at the followers' outputs, which lose about 3 dB to
their body effect, so `limiter_swing` is further from 0.6 V than E5 was.
It and `limiter_delay` stay in `signoff/pending` and are recorded as out
of reach by the records of E5, E6 and E7. The delay spread is half of
E5's. The active current is 4.18 mA at tt (`loop` bench, extracted core,
outside CI), within the specification's 4.6 mA.

**Mismatch by device group.** `tools/mismatch_blocks.py --extracted`
writes variants of the extracted core in which one device group keeps its
mismatch and every other device has mult=1e12. It matches each extracted
device to its schematic device through its nets' block prefixes, and stops
on a device that fits no group or two. The followers count with the
limiter pairs and their resistors with the limiter's bias network. Each
group ran 20 samples of the zc bench at ss_hot, 950 MHz, gamma -0.6
(`python3 tools/mismatch_blocks.py 950e6 -0.6 --corner ss_hot --extracted
--out build/groups`, then `signoff sim build/groups/GROUP/zc.toml zc` for
each group, outside CI), on E5 and on F2; it was not repeated on F3.
signoff labels these runs "on the schematic", because each variant names
its edited extraction as the core's netlist; the variant with every device
varying repeats the sign-off's figure at that point to the digit. The
share is the group's variance over that of the run with every device
varying. The search resolves 0.25 deg, so groups below about 0.15 deg are
at its limit, and the shares on F2 add up to more than the whole.

| Group | E5 sigma deg | E5 share | F2 sigma deg | F2 share |
|---|---|---|---|---|
| limiter pairs | 0.19 | 1.5 % | 0.20 | 7.6 % |
| limiter loads | 0.19 | 1.5 % | 0.22 | 9.7 % |
| limiter tails and mirror diodes | 1.30 | 70.7 % | 0.34 | 22.7 % |
| the two mirror diodes alone | 1.25 | 65.5 % | 0.34 | 22.3 % |
| bias cell | 0.46 | 8.9 % | 0.51 | 51.5 % |
| Gilbert half-cell A | 0.18 | 1.4 % | 0.41 | 32.7 % |
| Gilbert half-cell B | 0.10 | 0.4 % | 0.24 | 11.1 % |
| latch | 0.24 | 2.5 % | 0.17 | 5.8 % |
| every device | 1.54 | 100 % | 0.71 | 100 % |

On E5 the limiter's mirror diodes (W 5 um, L 0.5 um) set the two
limiters' tail currents apart and carried two thirds of the variance.
With the followers that share falls to a fifth, and the bias cell, whose
IB1 and IB2 mirrors feed the two limiters, is the largest. No mirror was
resized in this round. All four zero-crossing rows already hold with
margin, and doubling the mirrors' area means 8 more units in the bias
cell's pfet row, which pushes its start-up device out of the cell (a trial
of the layout script did, and failed LVS), and 0.05 mA more. By the shares above it would cut sigma by about a fifth.

**The split's trim.** `tools/split_trim.py` interpolates each of the 32
`zc_corners` conditions between two runs that differ only in RR, and
gives the worst error against RR. On F3 the runs had RR at 22.0 um
(-2.375 to +2.125 deg) and at 25.2 um, equal to RI (-3.125 to
+3.375 deg). Lengthening RR moves the error at positive gamma up and at
negative gamma down, by 0.4 to 0.8 deg a micron. The worst error is
smallest, 1.91 deg by interpolation, at RR 23.0 um, and the run at that
length gives -1.875 to +1.875 deg. RR is 23.0 um against RI's 25.2 um
(RR/RI 0.913). On F2 the same interpolation gave 22.5 um.

The same 32 conditions on the schematic core (`signoff sim
signoff/wigmat.toml zc --schematic --samples 0`, outside CI) are given
beside the extracted ones below.

| Corner, MHz, gamma | Extracted deg | Schematic deg |
|---|---|---|
| tt, 850, 0.2 | +1.625 | -0.625 |
| tt, 850, 0.6 | +1.375 | -0.625 |
| tt, 950, 0.2 | +1.875 | -0.375 |
| tt, 950, 0.6 | +1.375 | -0.375 |
| ss_cold, 850, 0.2 | +0.875 | -1.875 |
| ss_cold, 850, 0.6 | +1.625 | -0.875 |
| ss_cold, 950, 0.2 | +1.375 | -1.375 |
| ss_cold, 950, 0.6 | +1.625 | -0.375 |
| ss_hot, 850, 0.2 | +1.625 | -0.125 |
| ss_hot, 850, 0.6 | -1.375 | -2.375 |
| ss_hot, 950, 0.2 | +1.375 | -0.125 |
| ss_hot, 950, 0.6 | -1.875 | -2.875 |
| ff_hot, 850, 0.2 | +1.875 | +1.375 |
| ff_hot, 850, 0.6 | -0.625 | -2.625 |
| ff_hot, 950, 0.2 | +1.625 | +1.625 |
| ff_hot, 950, 0.6 | -0.875 | -3.125 |

The difference between the two sets is of one sign at positive gamma,
0.0 to 2.75 deg higher on the extracted core, as if its reflected arm
lagged more. On E5 it followed the limiters' wiring: a tt run with every
limiter wiring capacitor deleted from the extraction moved the error from
+3.125 to +0.375 deg (section 16). No such run was made on the kept
design. The drawn blocks' schematics carry no wire loads, so the trim is
set on the extraction, which is what CI simulates.

**The model's terms.** The model (`signoff sim signoff/wigmat.toml model
--corner tt,ss_hot`, then `python3 -m wigmat.model sweep` on each
parameter set, outside CI) splits the error into the split's departure,
the difference of the limiters' lags and the Gilbert cell's null. The
terms before (E5, RR 22.0 um) and after (the kept design) are given in
the following table, in degrees, at gamma -0.2 and -0.6 (model figures).

| Corner, MHz, gamma | Before: error | split | lags | null | After: error | split | lags | null |
|---|---|---|---|---|---|---|---|---|
| tt, 850, -0.2 | -3.13 | 0.98 | 0.64 | 3.47 | -1.86 | 0.25 | -2.86 | 4.97 |
| tt, 850, -0.6 | 0.95 | 0.98 | -0.44 | 0.46 | -1.42 | 0.25 | 2.29 | -0.63 |
| tt, 950, -0.2 | -3.25 | 0.66 | 0.65 | 3.26 | -2.17 | -0.02 | -2.15 | 4.30 |
| tt, 950, -0.6 | 1.54 | 0.66 | -0.50 | -0.38 | -1.29 | -0.02 | 2.81 | -1.54 |
| ss_hot, 850, -0.2 | -1.96 | 0.67 | 0.69 | 1.94 | -2.19 | 0.08 | 0.06 | 2.21 |
| ss_hot, 850, -0.6 | 3.44 | 0.67 | -1.43 | -1.34 | 1.76 | 0.08 | 1.07 | -2.76 |
| ss_hot, 950, -0.2 | -1.61 | 0.40 | 0.58 | 1.42 | -1.77 | -0.15 | 0.22 | 1.41 |
| ss_hot, 950, -0.6 | 4.63 | 0.40 | -1.55 | -2.69 | 2.07 | -0.15 | 1.19 | -3.41 |

With the followers the model reads each limiter's lag at its follower's
output, where the reflected limiter's lag now changes by about 5 deg
between |G| 0.2 and 0.6 at tt, and the Gilbert cell's null changes the
other way by about as much. The two cancel in the transistors, and the
model agrees with them within 0.74 deg at tt (`model_agreement`). The
split's departure falls to 0.25 deg or less, because RR is closer to RI.

**Mismatch over the whole grid.** `make mismatch` ran the zc bench with
20 samples (seeds 1 to 20, as in CI) at every corner, 850 and 950 MHz and
gamma -0.6, -0.2, 0.2 and 0.6 on the extracted core of the kept design
(672 runs, 33 minutes on eight cores, 2026-12-23, outside CI). Its table,
written by `wigmat/mismatch.py` and kept as `doc/zc_mismatch.csv`, is
given below. The 3 sigma worst column is the larger magnitude of mean
minus and plus 3 sigma.

| Corner | Freq (MHz) | Gamma | Mean (deg) | Sigma (deg) | 3 sigma worst (deg) | Min (deg) | Max (deg) | within 8 deg | within 4 deg (stretch) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 850 | -0.6 | -1.35 | 0.79 | 3.71 | -2.375 | 0.875 | met | met |
| tt | 850 | -0.2 | -1.36 | 0.67 | 3.38 | -2.375 | -0.125 | met | met |
| tt | 850 | 0.2 | 1.45 | 0.78 | 3.80 | -0.375 | 2.875 | met | met |
| tt | 850 | 0.6 | 1.44 | 0.77 | 3.76 | -0.125 | 2.625 | met | met |
| tt | 950 | -0.6 | -1.24 | 0.73 | 3.43 | -2.375 | 0.875 | met | met |
| tt | 950 | -0.2 | -1.68 | 0.66 | 3.65 | -2.875 | -0.375 | met | met |
| tt | 950 | 0.2 | 1.74 | 0.81 | 4.16 | -0.125 | 3.125 | met | missed |
| tt | 950 | 0.6 | 1.23 | 0.78 | 3.56 | -0.375 | 2.375 | met | met |
| ss_cold | 850 | -0.6 | -1.44 | 0.64 | 3.35 | -2.375 | -0.125 | met | met |
| ss_cold | 850 | -0.2 | -0.86 | 0.72 | 3.02 | -1.875 | 0.375 | met | met |
| ss_cold | 850 | 0.2 | 0.85 | 0.79 | 3.22 | -0.875 | 2.125 | met | met |
| ss_cold | 850 | 0.6 | 1.49 | 0.74 | 3.71 | -0.125 | 2.875 | met | met |
| ss_cold | 950 | -0.6 | -1.54 | 0.66 | 3.52 | -2.375 | -0.375 | met | met |
| ss_cold | 950 | -0.2 | -1.36 | 0.72 | 3.52 | -2.375 | -0.125 | met | met |
| ss_cold | 950 | 0.2 | 1.25 | 0.78 | 3.60 | -0.625 | 2.625 | met | met |
| ss_cold | 950 | 0.6 | 1.45 | 0.78 | 3.80 | -0.375 | 2.875 | met | met |
| ss_hot | 850 | -0.6 | 1.18 | 0.91 | 3.91 | -0.125 | 3.625 | met | met |
| ss_hot | 850 | -0.2 | -1.74 | 0.65 | 3.69 | -2.625 | -0.625 | met | met |
| ss_hot | 850 | 0.2 | 1.56 | 0.76 | 3.86 | -0.125 | 2.875 | met | met |
| ss_hot | 850 | 0.6 | -1.41 | 0.93 | 4.20 | -3.375 | 0.125 | met | missed |
| ss_hot | 950 | -0.6 | 1.50 | 0.84 | 4.01 | 0.125 | 3.625 | met | missed |
| ss_hot | 950 | -0.2 | -1.48 | 0.63 | 3.35 | -2.375 | -0.375 | met | met |
| ss_hot | 950 | 0.2 | 1.19 | 0.85 | 3.73 | -0.625 | 2.875 | met | met |
| ss_hot | 950 | 0.6 | -1.84 | 0.89 | 4.51 | -3.375 | -0.125 | met | missed |
| ff_hot | 850 | -0.6 | 0.66 | 0.86 | 3.25 | -0.625 | 2.625 | met | met |
| ff_hot | 850 | -0.2 | -1.59 | 0.59 | 3.36 | -2.625 | -0.375 | met | met |
| ff_hot | 850 | 0.2 | 1.81 | 0.76 | 4.09 | 0.125 | 3.375 | met | missed |
| ff_hot | 850 | 0.6 | -0.53 | 0.85 | 3.07 | -2.125 | 0.625 | met | met |
| ff_hot | 950 | -0.6 | 0.74 | 0.86 | 3.33 | -0.625 | 2.875 | met | met |
| ff_hot | 950 | -0.2 | -1.45 | 0.59 | 3.22 | -2.625 | -0.375 | met | met |
| ff_hot | 950 | 0.2 | 1.61 | 0.76 | 3.89 | -0.125 | 3.125 | met | met |
| ff_hot | 950 | 0.6 | -0.68 | 0.86 | 3.25 | -2.375 | 0.625 | met | met |

Worst 3 sigma error 4.51 deg at ss_hot, 950 MHz, gamma 0.6. Missed at 0 of 32 points against the limit (within 8 deg) and at 5 against the stretch (within 4 deg).

Every point holds the specification's 8 deg, the mean plus or minus
3 sigma running from -4.51 to +4.16 deg. Five points miss the 4 deg
stretch limit, which CI holds at tt only, where 950 MHz, gamma 0.2 misses
it by 0.16 deg.

**Transmit level.** The coupler's sources take a level in dB from 0 dBm
(`level_db` in `benches/include/samples.sp`). The error at tt with the
level moved by 2 dB either way (`signoff sim signoff/wigmat.toml zc
--corner tt --samples 0 --at level_db=-2,0,2`, extracted core, outside CI)
is given in the following table, in degrees.

| Condition | -2 dB | 0 dB | +2 dB |
|---|---|---|---|
| 850 MHz, gamma 0.2 | +1.625 | +1.625 | +0.875 |
| 850 MHz, gamma -0.6 | -0.375 | -1.125 | -1.375 |
| 950 MHz, gamma 0.2 | +1.625 | +1.875 | +1.375 |
| 950 MHz, gamma -0.6 | -0.125 | -1.125 | -1.625 |

The decision point moves by up to 1.5 deg over the 4 dB, about
0.4 deg a dB, against 0.5 deg a dB on E5.

**Loop benches at a 50 ps step.** The ripple search's cap of 50 ps was
tried on the loop and tester benches at tt on F2 (`signoff sim
signoff/wigmat.toml loop loop_band loop_capacitive loop_ramp tester
--corner tt`, outside CI). It saved about a quarter of their CPU but moved
their printed figures: the dither |G| of `loop` from 0.191 to 0.201, that
of `loop_band` at 850 MHz from 0.224 to 0.276, its settling from 8 to 7
periods and the capacitive load's |G| from 0.053 to 0.042. The benches
keep their 20 ps step.

**CI time.** The first whole CI run on the kept design (`.ci/run` on a
clean clone of commit e947e84 with an empty HOME, eight cores) passed in
2081 s, over the 30 minutes that CI aims at: the specification check took
1406 s, 212 s more than before with the 40 runs of the two new rows, and
the planted faults 557 s. signoff gives each of the four faults two of the
eight cores, so `split_short_shunt` ran the model bench at its four
corners two at a time, about 4.5 minutes each, while the other faults had
finished within two minutes. The model bench now runs its four detector
sweeps and its eight searches four at a time (`--jobs 4`), each in a
folder of its own; at tt it printed the same figures in 72 s of wall time
against 237 s.
