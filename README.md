# WIGMAT

WIGMAT is an antenna-tuning macro for a SKY130 wearable radio at 850 to 950 MHz.
It senses whether the antenna has turned inductive or capacitive against the
body and steps a 4-bit series capacitor bank until the reactance is cancelled.
A directional coupler delivers incident and reflected samples on their own pin
pairs. An RC-CR split puts them 90 deg apart, two three-stage limiters square
them, and a switching Gilbert cell multiplies them, so its filtered I output is
zero at a resistive load. A StrongARM latch reads its sign on the rising edge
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
      |   |             |                       [counter] <- READY
      | [lim]         [lim]      3 stages each           ^ DEC   ^ EN (falling)
      |   +------+------+                                |
      |     [Gilbert] -- 2 x RC -- [StrongARM + SR] <- EN (rising)
```

The detector core (`wigmat_core`) holds the terminations and split, both
limiters, the Gilbert cell and filter, the latch, the bias cell and the VDDA
decoupling. The coupler and the series inductor are bench models outside the
macro. `wigmat_top` adds the counter, the kit buffers and the bank.

## 2 Results

The figures below come from the whole `signoff run signoff/wigmat.toml` in
the last CI run of 2026-12-22 on this machine (clean clone), which ended
SIGNOFF OPEN with every failed row in `signoff/pending`. The detector core
is drawn (design notes, section 9), and every bench that instantiates
`wigmat_core` simulates its extraction: the Source column says which rows
rest on the extracted core and which on schematics alone. signoff labels
every row "on the schematic", and its notes name the cells that each bench
simulates without a layout: the kit buffer everywhere, and the bank, bias,
Gilbert and latch blocks in their own benches. The corners are tt (1.80 V, 27 C), ss_cold (1.71 V,
-20 C), ss_hot (1.71 V, 85 C) and ff_hot (1.89 V, 85 C), with slow and fast
passives at the ss and ff corners. The worst value over the corners is
given.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| Zero-crossing error, 3 sigma of 20 mismatch samples, \|G\| 0.2 | within 8 deg | -7.19 deg | tt, 950 MHz, gamma -0.2 | extracted core | met |
| Zero-crossing error over corners, \|G\| 0.2 to 0.6 | within 8 deg | -7.63 deg | ss_hot, 950 MHz, gamma 0.6 | extracted core | met |
| Zero-crossing error, mismatch (stretch) | within 4 deg | -7.19 deg | tt | extracted core | missed, in pending |
| Zero-crossing error, corners (stretch) | within 4 deg | -7.63 deg | ss_hot | extracted core | missed, in pending |
| Shift under 100 mV, 10 MHz supply ripple | 2 deg | 0.25 deg | every corner | extracted core | met |
| Loop settling from code 0, 63+j83 ohm, typical | 16 periods | 5 | tt | extracted core | met |
| Loop settling from code 0, every corner | 16 periods | 6 | ff_hot | extracted core | met |
| \|G\| at both dither codes | 0.35 | 0.237 | ss_cold | extracted core | met |
| Active current, VDDA plus VDDD | 4.6 mA | 3.44 mA | tt | extracted core | met |
| Decision flips in one code sweep | exactly 1 | 1 | every corner | extracted core | met |
| Lowest bank Q over 16 codes | 10 | 12.1 | ss_hot | schematic | met |
| Lowest bank Q (stretch) | 15 | 12.1 | ss_hot | schematic | missed, in pending |
| Largest switch junction forward voltage | 0 V | -0.064 V | ss_cold | schematic | met |
| Reference within 5 % after the supply ramp | 2 us | 0.85 us | tt | schematic | met |
| Model against transistors | 2 deg | none | | | pending, not built |
| Logic bench, setup and hold slack, routing | 0 | none | | | pending, not built |

The project's own rows in the same run:

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| Loop at 850 and 950 MHz, settling | 16 periods | 6 | tt and ff_hot, 850 MHz | extracted core | met |
| Loop at 850 and 950 MHz, dither \|G\| | 0.35 | 0.260 | ss_hot, 950 MHz | extracted core | met |
| Loop on 63-j83 ohm, dither \|G\| | 0.35 | 0.053 | tt | extracted core | met |
| Loop after a 1 us supply ramp | 16 periods | 8 | ff_hot | extracted core | met |
| Limiter gain at 950 MHz | 28 dB | 26.7 dB | ss_hot | extracted core | pending |
| Limiter swing at the smallest sample | 0.6 V | 0.366 V | ff_hot | extracted core | pending |
| Limiter delay spread over the samples | 1.5 deg | 7.20 deg | ss_cold | extracted core | pending |
| Latch offset, 3 sigma of 20 samples | 8 mV | -7.14 mV | tt | schematic | met |
| Bank oxide voltage | 1.95 V | 1.933 V | ff_hot | schematic | met |
| Bank junction and oxide, 12.5 ohm antenna, 950 MHz | 0 V, 1.95 V | -0.032 V, 1.933 V | ss_cold, ff_hot | schematic | met |
| Detector slope, headroom, filter settling and residue | | all met | | schematic | met |

The drawn core alone is judged by `signoff run signoff/wigmat_core.toml`,
which ended SIGNOFF PASS on the same day: drc (Magic and KLayout decks), lvs
(netgen), pex, four decisions at 20 deg off a resistive load at each of the
four corners on the extracted core (`core_decisions`, none wrong), and the
planted layout fault, caught by lvs.

In the same CI run the loop bench printed the active current at every
corner (extracted core, counter at the budget's 0.05 mA): 3.44 mA at tt, 2.61 mA at ss_cold, 3.27 mA
at ss_hot and 4.76 mA at ff_hot. The specification sets the current at tt
only; the bias cell scales the limiter tails with the resistors, which makes
ff_hot the highest.

Notes on the runs:

- The bank, latch and Gilbert benches hold their blocks alone and stay on
  the schematic; the bank is not drawn.
- In the same CI run the supply-ramp loop bench printed a junction figure
  of +0.355 to +0.372 V over the corners, against -0.056 to -0.190 V in
  every loop, band, capacitive-load and tester run with the supplies up. The carrier runs from t = 0 in that bench
  while VDDD ramps from 0 V, so the figure comes from the unpowered part of
  the ramp, where the bank is not biased; no row judges it.
- The zc, ripple and core benches read DEC 3.9 ns after EN, because in a
  tt run near the crossing, outside CI, the drawn latch took 1.9 ns to
  reach the rail (design notes, section 9).

One run of each bench's deck at tt took the user CPU time below, measured
with `/usr/bin/time` on 2026-12-22 on the deck that a whole sign-off run
wrote before the CI run, from the same sources (the ripple deck after its
move to Gear integration, from `signoff sim signoff/wigmat.toml ripple`). ngspice
ran two threads of its own although OMP_NUM_THREADS was 1, so the figures
hold both; "loaded" runs shared the eight cores with four other ngspice
runs, "idle" ones had the machine alone. The loop bench is over its 3 min
budget in the loaded run, and the ripple bench is over its 5 min budget in
CPU time (its wall time is 4.9 min); neither was timed with ngspice held to
one thread.

| Bench | CPU at tt | Budget |
|---|---|---|
| zc on the extracted core (one search, 7 decisions) | 31 s idle, 51 s loaded | 60 s |
| ripple on the extracted core (9 searches) | 9.4 min idle (4.9 min wall) | 5 min |
| loop on the extracted core | 3.8 min loaded | 3 min |
| tester on the extracted core | 2.8 min loaded | 3 min |

In that CI run the specification check of `signoff/wigmat.toml` took
16.8 minutes of wall time on eight cores, and the checks of
`signoff/wigmat_core.toml` 75 s.

The last CI run (`.ci/run` on a clean clone with an empty HOME, eight
cores, 2026-12-22) took 1079 s of wall time, within the 40 minutes allowed.
`signoff/wigmat.toml` ended SIGNOFF OPEN with the figures above,
`signoff/wigmat_core.toml` ended SIGNOFF PASS, and 59 Python tests passed.

## 3 Commands

The test command builds every netlist and the counter's model from source,
draws and extracts the core, runs both sign-off configurations
(`signoff/wigmat.toml`, then the drawn core's `signoff/wigmat_core.toml`)
and then the Python tests:

```
make test
```

The closed loop at the typical corner, on 63+j83 ohm at 900 MHz by default,
prints the code and |G| at each EN period, the dither codes and their worst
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

Two runs stay outside CI. `make crossings` runs the block benches at the
crossings of the supply, temperature and process ranges from
`crossings/wigmat_crossings.toml` and writes `build/crossings.md`, misses
included. `make png` redraws `doc/layout_core.png` from the built GDS with
KLayout's Python (`PYTHON_EXE`).

```
make crossings
make png
```

## 4 Tools

The project needs the following tools, as installed on this machine's image.

| Tool | Used for |
|---|---|
| signoff | the sign-off; only a last line of SIGNOFF PASS is signed off |
| ngspice 45 with XSPICE and d_cosim (ivlng) | every bench |
| xschem 3.4 | schematics and netlists |
| Icarus Verilog 13 | the counter under d_cosim |
| Magic 8.3 | the core's layout, by script from the kit's device generators |
| netgen and KLayout | lvs and the second DRC deck, run by signoff; KLayout's Python draws the layout picture |
| SKY130 (sky130A in PDK_ROOT) | devices, models and kit cells |
| Python 3.11 with NumPy and pytest | measurements, the loop command and tests |

`.ci/run` installs the Python packages, checks that the tools are present, and
calls `make test`.

## 5 Layout of the repository

The repository is laid out as follows.

| Folder | Contents |
|---|---|
| xschem | one schematic for each block, symbols from `tools/symbol.py` |
| rtl | the counter in SystemVerilog |
| layout | the Magic scripts of the core, one for each block |
| crossings | the configuration of the crossings run, outside CI |
| tools | symbol writer, merge of extracted device units, layout picture, one-block mismatch variants |
| benches | ngspice decks, one for each bench, and shared parts under include |
| wigmat | measurements and the loop command |
| signoff | the configuration, the locked limits and the pending list |
| doc | design notes, the design review and the layout picture |
| tests | tests of the measurements and the loop command |
