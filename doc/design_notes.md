# WIGMAT design notes

Each design failure met while building the circuit, with its cause and its fix.
Figures name the run that made them and whether they come from the schematic.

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
roughly halved the spread and added 1.7 dB of gain.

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

## 8 Limiter on the bias cell

The `limiter` bench feeds the limiter from an ideal 25 uA source and a fixed
VCM of 1.10 V, so it judges the block alone. A run of the same bench with
`wigmat_bias` in their place (outside CI, all four corners) gave a swing of
0.69 to 0.89 V and a gain of 32.0 to 36.0 dB, so the swing misses at ff_hot
disappear; but the delay spread rose to 3.55 deg at ss_cold, and the
limiter's current ran from 1.08 mA (ss_cold) to 1.99 mA (ff_hot), because the
constant-gm reference scales the tails with the resistor. The detector as a
whole still holds zc_corners within 3.6 deg on the bias cell. Not fixed yet:
the limiter's tails want a current that tracks its loads less steeply, or a
delay balance that holds over the bias spread.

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

**Split outputs loaded unequally.** The extraction puts 60.8 fF on sinc and
65.2 fF on sref, nearly all inside the split, because the reflected series
capacitor has SREF on its bottom plate while the incident shunt capacitor
has SINC on its top plate. By the first-order split, 4.4 fF against the
355 fF capacitors moves the quadrature by about 0.2 deg. Not changed yet.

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

