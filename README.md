# WIGMAT

WIGMAT is an antenna-tuning macro for a SKY130 wearable radio at 850 to 950 MHz.
It senses whether the antenna has turned inductive or capacitive against the
body and steps a 4-bit series capacitor bank until the reactance is cancelled.
A directional coupler delivers incident and reflected samples on their own pin
pairs. An RC-CR split puts them 90 deg apart, two three-stage limiters square
them, and a switching Gilbert cell, driven by source followers on the
limiters' outputs, multiplies them, so its filtered I output is zero at a
resistive load. A StrongARM latch reads its sign on the rising edge
of a 10 MHz EN, and on the falling edge an up/down counter moves the bank one
code, up when the load looks capacitive and down when it looks inductive. The
loop walks to the code that cancels the reactance and then dithers between two
neighbours. Its main figure is the phase error at the zero-degree decision
point.

## 1 Block diagram

```
 PA --+-- coupler ----------------- L (Q 30) -- BANK_A [bank] BANK_B -- antenna
      |  INC/INC_RTN  REF/REF_RTN                        ^ B[3:0]
      |   |             |                                |
      | [50R]         [50R]                     [kit buffers on VDDD]
      |   |             |                                ^ CODE[3:0]
      |  RC            CR        split                   |
      |   |             |            [counter, tester mode] <- READY, TEST, CODE_IN[3:0]
      | [lim]         [lim]      3 stages, followers     ^ DEC   ^ EN (falling)
      |   +------+------+                                |
      |     [Gilbert] -- 2 x RC -- [StrongARM + SR] <- EN (rising)
```

The detector core (`wigmat_core`) holds the terminations and split, both
limiters, the Gilbert cell and filter, the latch, the bias cell and the VDDA
decoupling. The coupler and the series inductor are bench models outside the
macro. `wigmat_top` adds the counter with its tester mode, the kit buffers
and the bank. The datasheet is `doc/datasheet.md`.

## 2 Pins, tester mode and timing

The macro `wigmat_top` has the pins below. The digital pins are on VDDD,
which is held at the same voltage as VDDA (1.71 to 1.89 V).

| Pin | Direction | Function |
|---|---|---|
| INC, INC_RTN | in | incident sample from the coupler, terminated in 50 ohm across the pair |
| REF, REF_RTN | in | reflected sample, terminated in 50 ohm across the pair |
| BANK_A, BANK_B | analog | series capacitor bank, BANK_A towards the series inductor |
| EN | in | 10 MHz clock: the latch decides on the rising edge, the counter steps on the falling edge |
| RST_N | in | reset, active low, asynchronous assertion |
| TEST | in | tester mode, asynchronous |
| CODE_IN[3:0] | in | code loaded in tester mode |
| CODE[3:0] | out | bank code |
| DEC_OUT | out | latch decision in tester mode (1: inductive), low otherwise, through a kit buffer |
| VDDA, VDDD, VSS | supply | analog supply, digital supply and ground |

In normal operation the counter steps one code down on an inductive
decision and one code up on a capacitive one, and holds at codes 0 and 15.
With TEST high the counter is frozen, CODE_IN is loaded into CODE on each
falling edge of EN and DEC_OUT carries the decision. Leaving tester mode,
the counter counts on from the last loaded code. RST_N, READY (from the bias
cell) and TEST are asynchronous and each passes two flops clocked on the
falling edge of EN, so a mode changes only on a falling edge. The timing
below counts falling edges of EN and is checked by the logic bench.

| Event | Effect |
|---|---|
| RST_N low | CODE = 0 and DEC_OUT = 0 at once, without an EN edge |
| RST_N released | reset ends at the 2nd falling edge; CODE stays 0 through the 4th |
| READY rises | the first count comes at the 3rd falling edge, never before the 5th after the reset is released |
| READY falls | two more counts, CODE = 0 from the 3rd falling edge |
| TEST rises | DEC_OUT follows the decision from the 2nd falling edge; CODE_IN is loaded from the 3rd |
| TEST falls | the last load is at the 2nd falling edge; counting resumes at the 3rd |
| CODE_IN | must be stable from 10 ns before to 10 ns after each falling edge |
| EN rising edge | the latch decides; near the crossing the drawn latch took 1.9 ns to resolve in a tt run outside CI (design notes, section 9) |
| EN falling edge | CODE steps and the bank switches; the next decision is 50 ns later, and the filter settles to 1 deg within 22.8 ns at every corner (schematic Gilbert bench, CI run on 1f55722) |

A release of RST_N within 1 ns of a falling edge counts from that edge or
the next. The counter's timing after the stock OpenROAD flow is in the
results below.

## 3 Results

The figures below come from the whole `signoff run signoff/wigmat.toml` in
the CI run of 2026-12-23 on commit 1f55722 (`.ci/run` on a clean clone with
an empty HOME and the shared documents beside it, section 4), which ended
SIGNOFF OPEN with every failed row in `signoff/pending`. The detector core is drawn (design notes, section 9), and
every bench that instantiates `wigmat_core` simulates its extraction. The
kit buffers are simulated from the kit's SPICE with their drawn layouts'
capacitance, so the Source column follows signoff's own label. A row that
signoff labels without "on the schematic" is marked extracted. A row that it
labels "on the schematic" names the cells that its notes list as simulated
without a layout: the bank in the loop and tester benches, and the bias,
Gilbert and latch blocks in their own benches. The corners are tt (1.80 V,
27 C), ss_cold (1.71 V, -20 C), ss_hot (1.71 V, 85 C) and ff_hot (1.89 V,
85 C), with slow and fast passives at the ss and ff corners. The worst value
over the corners is given. The datasheet (`doc/datasheet.md`) gives minimum,
typical and maximum.

The locked rows of the specification:

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| Zero-crossing error, 3 sigma of 20 mismatch samples, \|G\| 0.2 | within 8 deg | 4.16 deg | tt, 950 MHz, gamma 0.2 | extracted | met |
| Zero-crossing error over corners, \|G\| 0.2 to 0.6 | within 8 deg | 1.88 deg | tt, 950 MHz, gamma 0.2 | extracted | met |
| Zero-crossing error, 3 sigma of 20 samples, slow corner | within 8 deg | 4.01 deg | ss_hot, 950 MHz, gamma -0.6 | extracted | met |
| Zero-crossing error, 3 sigma of 20 samples, fast corner | within 8 deg | 4.09 deg | ff_hot, 850 MHz, gamma 0.2 | extracted | met |
| Zero-crossing error, mismatch (stretch) | within 4 deg | 4.16 deg | tt, 950 MHz, gamma 0.2 | extracted | missed, in pending |
| Zero-crossing error, corners (stretch) | within 4 deg | 1.88 deg | tt, 950 MHz, gamma 0.2 | extracted | met |
| Shift under 100 mV, 10 MHz supply ripple | 2 deg | 0.25 deg | every corner | extracted | met |
| Loop settling from code 0, 63+j83 ohm, typical | 16 periods | 7 | tt | schematic bank | met |
| Loop settling from code 0, every corner | 16 periods | 8 | ff_hot | schematic bank | met |
| \|G\| at both dither codes | 0.35 | 0.235 | ss_cold | schematic bank | met |
| Active current, VDDA plus VDDD | 4.6 mA | 4.20 mA | tt | schematic bank, counter from the flow | met |
| Decision flips in one tester-mode sweep | exactly 1 | 1 | every corner | schematic bank | met |
| Lowest bank Q over 16 codes | 10 | 13.2 | ss_hot | schematic | met |
| Lowest bank Q (stretch) | 15 | 13.2 | ss_hot | schematic | missed, in pending |
| Largest switch junction forward voltage | 0 V | -0.091 V | ss_cold | schematic | met |
| Reference within 5 % after the supply ramp | 2 us | 0.85 us | tt | schematic | met |
| Model against transistors | 2 deg | 0.74 deg | tt | model, schematic latch | met |
| Logic bench failures | 0 | 0 of 5510 checks | Icarus | RTL | met |
| Setup slack, slow and fast corners, 5 % derate | 0 ns | 0.49 ns | slow | stock flow | met |
| Hold slack, slow and fast corners, 5 % derate | 0 ns | 0.12 ns | fast | stock flow | met |
| Routing and antenna violations | 0 | 0 | | stock flow | met |

In the loop and tester rows the core is its extraction and the bank its
schematic. The bank's Q is reactive over real power at 900 MHz, summed over
BANK_A, BANK_B, VDDD and VSS of the bank with its buffers, at each code of
a sweep from 0 to 15 and back, 60 to 96 ns after each step, so the power
lost in the bias and gate networks counts. The project's own rows in the
same run:

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| Model's predicted zero-crossing error | within 8 deg | -2.30 deg | ss_hot | model, schematic latch | met |
| Loop at 850 and 950 MHz, settling | 16 periods | 8 | tt and ff_hot, 850 MHz | schematic bank | met |
| Loop at 850 and 950 MHz, dither \|G\| | 0.35 | 0.251 | tt, 950 MHz | schematic bank | met |
| Loop on 63-j83 ohm, dither \|G\| | 0.35 | 0.101 | tt | schematic bank | met |
| Loop after a 1 us supply ramp | 16 periods | 8 | ff_hot | schematic bank | met |
| Limiter gain at 950 MHz | 28 dB | 29.03 dB | ss_hot | extracted | met |
| Limiter swing at the smallest sample | 0.6 V | 0.315 V | ss_hot | extracted | missed, out of reach, in pending |
| Limiter delay spread over the samples | 1.5 deg | 3.02 deg | ss_cold | extracted | missed, out of reach, in pending |
| Latch offset, 3 sigma of 20 samples | 8 mV | -7.14 mV | tt | schematic | met |
| Bank oxide voltage | 1.95 V | 1.908 V | ff_hot | schematic | met |
| Bank junction and oxide, 12.5 ohm antenna, 950 MHz | 0 V, 1.95 V | -0.054 V, 1.920 V | ss_cold, ff_hot | schematic | met |
| Detector slope, headroom, filter settling and residue | | all met | | schematic | met |

Source followers on the limiters' outputs drive the Gilbert cell (design
notes, section 17). They took the zero-crossing error at 3 sigma from
9.72 to 4.01 deg at ss_hot, 950 MHz, gamma -0.6, and from 8.07 to 4.09 deg
at ff_hot, 850 MHz, gamma 0.2, and the spread over the corners from
4.63 to 1.88 deg. `make mismatch`, outside CI, holds every corner, band
edge and load side within 8 deg (worst 4.51 deg at ss_hot, 950 MHz,
gamma 0.6). The split's RR is 23.0 um against RI's 25.2 um, the length
that balances the largest `zc_corners` errors on the extracted core. The
limiter's gain is met at every corner and crossing. Its swing and delay
spread are recorded as out of reach by the attempts E5, E6 and E7 and stay
in `signoff/pending`.

The four planted faults of `signoff/wigmat.toml` were each caught in the
same run (design notes, section 15). The drawn core alone is judged by
`signoff run signoff/wigmat_core.toml`, which ended SIGNOFF PASS in the same
CI run: drc (Magic and KLayout decks), lvs (netgen), pex, four decisions at
20 deg off a resistive load at each of the four corners on the extracted
core (`core_decisions`, none wrong), and the planted layout fault, caught by
lvs.

The loop bench printed the active current at every corner (extracted core,
schematic bank, with the counter's 7.8 uA from the flow's power report at
10 MHz): 4.20 mA at tt, 3.25 mA at ss_cold, 3.86 mA at ss_hot and 5.70 mA at
ff_hot. About 35 uA of it is the bank's source and drain divider (1.8 V
over its 52 kohm at tt, from the kit's resistor values). The
specification sets the current at tt only. The bias cell scales the limiter
tails with the resistors, which makes ff_hot the highest.

Notes on the runs:

- The bank, latch, Gilbert and bias benches hold their blocks alone and
  stay on the schematic; the bank is not drawn.
- In the CI run the supply-ramp loop bench printed a junction figure of
  +0.372 to +0.389 V over the corners, against -0.084 to -0.212 V in every
  loop, band, capacitive-load and tester run with the supplies up. The
  carrier runs from t = 0 in that bench while both supplies ramp from 0 V,
  and the bank's bias settles only after VDDD is up. No row judges it. The
  datasheet's application circuit asks for 1 us from both supplies to the
  carrier (design notes, section 7).
- The zc, ripple and core benches read DEC 3.9 ns after EN, because in a
  tt run near the crossing, outside CI, the drawn latch took 1.9 ns to
  reach the rail (design notes, section 9).

Each bench's CPU time at tt is given below, from one `signoff sim` of each
bench on 2026-12-23 (`/usr/bin/time` around the command, user plus system,
one ngspice thread a run): the bank, loop and tester benches on commit
bcc7172's netlists, three at a time on eight cores, and the others on
commit 61266c1's, whose detector core is the same, five at a time.

| Bench | CPU | Budget |
|---|---|---|
| zc on the extracted core (one search, 7 decisions) | 24 s | 60 s |
| bank (schematic, 31 code readings) | 47 s | 1 min |
| ripple on the extracted core (9 searches) | 2.8 min | 5 min |
| loop on the extracted core | 3.5 min | 3 min |
| tester on the extracted core, through tester mode | 3.4 min | 3 min |
| model (block runs and eight searches, four at a time) | 3.7 min (65 s wall) | 5 min a corner |
| logic (Icarus) | 1.5 s | 1 min |
| flow (stock OpenROAD flow, two cores, and timing at three corners) | 66 s (54 s wall) | 10 min |

The logic and flow figures are from single runs on commit 4cc82f1, whose
logic is unchanged. The loop and tester benches are over their budget by
0.5 and 0.4 min: they run 2.45 and 2.28 us of the extracted core and the
bank at steps of at most 20 ps. With the bank before its repair (design
notes, section 7) they took 3.0 and 3.1 min on commit 61266c1. The ripple
search's cap of 50 ps was tried on the loop and tester benches and moved
their printed figures (design notes, section 17), so they keep their 20 ps
step.

The CI run (`.ci/run` on a clean clone of commit 1f55722 with the shared
documents beside it and an empty HOME, eight cores, 2026-12-23) took 1610 s
of wall time, within the 30 minutes that CI aims at. The specification
check of `signoff/wigmat.toml` took 1343 s and its four planted faults
166 s, the specification check of `signoff/wigmat_core.toml` 58 s and its
fault 10 s, and 265 Python tests passed. The bank, loop, tester and model
rows that it printed are the same, digit for digit, as in the CI run on
commit bcc7172 (1778 s), whose circuits are the same. The commits after
1f55722 change documents only.

## 4 Commands

The test command builds every netlist and the counter's model from source,
draws and extracts the core, runs both sign-off configurations
(`signoff/wigmat.toml`, then the drawn core's `signoff/wigmat_core.toml`)
and then the Python tests:

```
make test
```

The closed loop at the typical corner, on 63+j83 ohm at 900 MHz by default,
simulates the sign-off's netlists (the extracted core, the schematic bank)
and prints the code and |G| at each EN period, the dither codes and their worst
|G|. The load and frequency are variables; a frequency outside 850 to 950 MHz
or a resistance that is not positive is refused.

```
make loop
make loop LOAD_R=12.5 LOAD_X=0 FREQ=950e6
```

The drawn core is built into `build/` only: the GDS from the Magic scripts
in `layout/`, the netlist that lvs matches against, and the sign-off's own
extraction with the parallel units of each device merged for simulation.
One block can be drawn alone while working on it.

```
make layout
make block BLOCK=wigmat_gilbert RUN=build/run-gilbert
```

Several runs stay outside CI. `make crossings` runs the block benches at the
crossings of the supply, temperature and process ranges from
`crossings/wigmat_crossings.toml` and writes `build/crossings.md`, misses
included. `make png` redraws `doc/layout_core.png` from the built GDS with
KLayout's Python (`PYTHON_EXE`). `make flow` takes the counter through the
stock OpenROAD flow (about a minute on two cores, `FLOW_HOME` set) and
rewrites `benches/include/logic_current.sp`, the counter's current that the
loop benches add to their supply figure; the `flow` bench of the sign-off
runs the same script. `make model` runs the model bench at tt, sweeps the
model alone over |G| 0.1 to 0.6 and the band into `doc/model_error.csv`,
and then `make plots` draws the datasheet's curves from that table and the
last sign-off run in `build/signoff/wigmat`.

`make mismatch` runs the zc bench with 20 mismatch samples at every corner,
850 and 950 MHz and gamma -0.6, -0.2, 0.2 and 0.6 (672 runs, about half an
hour on eight cores) and writes `build/zc_mismatch/zc_mismatch.md` and
`.csv`, misses included; `MISMATCH_CORNERS`, `MISMATCH_GAMMAS` and
`MISMATCH_SAMPLES` shorten it. `make drive` reads the Gilbert cell's null
against the drive of its reflected input, both half-cells together and
each alone, at tt, ss_hot and ff_hot, into `build/drive/table.md`.

```
make crossings
make mismatch
make drive
make png
make flow
make model
make plots
```

A release needs `signoff run signoff/wigmat.toml --release` and
`signoff run signoff/wigmat_core.toml --release` to end SIGNOFF PASS, with
nothing open. CI runs the sign-off without `--release`.

## 5 Tools

The project needs the following tools, as installed on this machine's image.

| Tool | Used for |
|---|---|
| signoff | the sign-off; only a last line of SIGNOFF PASS is signed off |
| ngspice 45 with XSPICE and d_cosim (ivlng) | every bench |
| xschem 3.4 | schematics and netlists |
| Icarus Verilog 13 | the counter under d_cosim and its self-checking bench |
| OpenROAD flow scripts (`FLOW_HOME`), Yosys and OpenROAD | the counter's stock flow on sky130hd |
| Magic 8.3 | the core's layout, by script from the kit's device generators |
| netgen and KLayout | lvs and the second DRC deck, run by signoff; KLayout's Python draws the layout picture |
| SKY130 (sky130A in PDK_ROOT) | devices, models and kit cells |
| Python 3.11 with NumPy, Matplotlib and pytest | measurements, the model, the loop command, the datasheet's curves and tests |

`.ci/run` installs the Python packages, checks that the tools are present, and
calls `make test`.

## 6 Layout of the repository

The repository is laid out as follows.

| Folder | Contents |
|---|---|
| xschem | one schematic for each block, symbols from `tools/symbol.py` |
| rtl | the counter and tester mode in SystemVerilog |
| flow | the counter's stock OpenROAD flow: configuration, constraints and the script |
| layout | the Magic scripts of the core, one for each block |
| crossings | the configuration of the crossings run, outside CI |
| drive | the configuration of the Gilbert cell's drive table, outside CI |
| tools | symbol writer, merge of extracted device units, layout picture, mismatch variants by block or device group, the split's trim, the datasheet's curves |
| benches | ngspice decks, one for each bench, shared parts under include, the model's decks under model and the logic bench under logic |
| wigmat | measurements, the model, the logic and flow benches, the loop command, the mismatch grid and the drive table |
| signoff | the configuration, its netlists, the locked limits and the pending list |
| doc | the datasheet with its curves, the model's table and the mismatch grid, design notes, the design review, the layout picture and the limiter attempts' records |
| tests | tests of the measurements, the model and the loop command, their inputs under cases, and the planted faults under faults |
