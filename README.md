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

Every figure below comes from the schematic (no layout is drawn yet) in
the whole `signoff run signoff/wigmat.toml` of 2026-12-22 on this machine,
which ended SIGNOFF OPEN with every failed row in `signoff/pending`. The
corners are tt (1.80 V, 27 C), ss_cold (1.71 V, -20 C), ss_hot (1.71 V,
85 C) and ff_hot (1.89 V, 85 C), with slow and fast passives at the ss and
ff corners. The worst value over the corners is given.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Zero-crossing error, 3 sigma of 20 mismatch samples, \|G\| 0.2 | within 8 deg | 4.86 deg | tt, 850 MHz, gamma -0.2 | met |
| Zero-crossing error over corners, \|G\| 0.2 to 0.6 | within 8 deg | -3.63 deg | tt, 850 MHz, gamma -0.6 | met |
| Zero-crossing error, mismatch (stretch) | within 4 deg | 4.86 deg | tt | missed |
| Zero-crossing error, corners (stretch) | within 4 deg | -3.63 deg | tt | met |
| Shift under 100 mV, 10 MHz supply ripple | 2 deg | 0.25 deg | every corner | met |
| Loop settling from code 0, 63+j83 ohm, typical | 16 periods | 4 | tt | met |
| Loop settling from code 0, every corner | 16 periods | 4 | tt, ff_hot | met |
| \|G\| at both dither codes | 0.35 | 0.285 | ff_hot | met |
| Active current, VDDA plus VDDD | 4.6 mA | 3.48 mA | tt | met |
| Decision flips in one code sweep | exactly 1 | 1 | every corner | met |
| Lowest bank Q over 16 codes | 10 | 11.2 | ss_cold | met |
| Lowest bank Q (stretch) | 15 | 11.2 | ss_cold | missed |
| Largest switch junction forward voltage | 0 V | 0.144 V | ss_cold | pending |
| Reference within 5 % after the supply ramp | 2 us | 0.85 us | tt | met |
| Model against transistors | 2 deg | none | | pending, not built |
| Logic bench, setup and hold slack, routing | 0 | none | | pending, not built |

The active current includes 0.05 mA for the counter, the budget's estimate,
since the counter draws no current under d_cosim. The rows of the project's
own, the block targets of the architecture and the review's cases, are in
`signoff/wigmat.toml`; in the same run the limiter swing at ff_hot (0.49 V
against 0.6 V), the latch offset (-8.9 mV against 8 mV at 3 sigma) and the
bank's junction and oxide with a 12.5 ohm antenna (0.256 V and 1.99 V)
missed, and stand in `signoff/pending` with their causes.

One run of each bench at tt took the CPU time below, against the budget of
the architecture.

| Bench | CPU at tt | Budget |
|---|---|---|
| zc (one search, 7 decisions) | 18 s | 30 s |
| ripple (9 searches) | 4.9 min | 4 min |
| loop | 2.7 min | 3 min |
| tester | 1.9 min | 3 min |
| bank | 45 s | 1 min |
| startup | 1 s | 30 s |

The ripple bench runs over its budget because each of its 63 decisions starts
again from the operating point, so that every decision of one search sees the
ripple edge at the same place against EN. The whole sign-off run took 14.5
minutes of wall time and 111 CPU minutes on eight cores.

The last CI run (`.ci/run` on a clean clone with an empty HOME, eight cores,
2026-12-22) took 918 s of wall time. It ended SIGNOFF OPEN with the same
figures as the table above and 38 passing Python tests.

## 3 Commands

The test command builds every netlist and the counter's model from source,
runs the whole sign-off and then the Python tests:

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

## 4 Tools

The project needs the following tools, as installed on this machine's image.

| Tool | Used for |
|---|---|
| signoff | the sign-off; only a last line of SIGNOFF PASS is signed off |
| ngspice 45 with XSPICE and d_cosim (ivlng) | every bench |
| xschem 3.4 | schematics and netlists |
| Icarus Verilog 13 | the counter under d_cosim |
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
| benches | ngspice decks, one for each bench, and shared parts under include |
| wigmat | measurements and the loop command |
| signoff | the configuration, the locked limits and the pending list |
| doc | design notes and the design review |
| tests | tests of the measurements and the loop command |
