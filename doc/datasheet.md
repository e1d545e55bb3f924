# WIGMAT antenna-tuning macro

## 1 Description

WIGMAT tunes the antenna of a wearable radio at 850 to 950 MHz on SKY130.
A directional coupler in the transmit line delivers the incident and
reflected waves on their own pin pairs. The detector shifts them 90 deg
apart with an RC-CR split, squares both in three-stage limiters and
multiplies them in a switching Gilbert cell, which source followers drive
from the limiters' outputs. Its filtered output is zero when the load is
resistive. A StrongARM latch reads the sign of that output
on the rising edge of the 10 MHz clock EN, and on the falling edge a counter
steps a 4-bit series capacitor bank one code up when the load looks
capacitive and one code down when it looks inductive. The loop walks to the
code that cancels the antenna's reactance and then dithers between two
neighbouring codes. Its main figure is the phase error of the decision at a
resistive load, the zero-crossing error.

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

The detector core is drawn in Magic (section 6.4). The counter is
SystemVerilog, taken through the stock OpenROAD flow on sky130hd.

## 2 Pins

The macro has the pins below. The digital pins are on VDDD, which is held
at the same voltage as VDDA.

| Pin | Direction | Function |
|---|---|---|
| INC, INC_RTN | in | incident sample, terminated in 50 ohm across the pair |
| REF, REF_RTN | in | reflected sample, terminated in 50 ohm across the pair |
| BANK_A, BANK_B | analog | series capacitor bank, BANK_A towards the series inductor |
| EN | in | 10 MHz clock: decision on the rising edge, bank step on the falling edge |
| RST_N | in | reset, active low, asserted asynchronously |
| TEST | in | tester mode |
| CODE_IN[3:0] | in | code loaded in tester mode |
| CODE[3:0] | out | bank code |
| DEC_OUT | out | decision in tester mode (1: inductive), low otherwise |
| VDDA, VDDD, VSS | supply | 1.71 to 1.89 V, both supplies at one voltage |

## 3 Application circuit

The coupler and the series inductor are outside the macro. The values
below are those of the benches that the figures of this datasheet come
from.

| Item | Value |
|---|---|
| Transmit level | 0 dBm from a 50 ohm source |
| Coupler | ideal directivity, 10 dB coupling, each sample through 50 ohm |
| Sample returns, VDDA, VDDD, VSS | each through 1 nH and 0.5 ohm of bond wire |
| Series inductor | 26.5 nH with 5 ohm of loss (Q 30 at 900 MHz) |
| Reference load | 63+j83 ohm (\|G\| 0.6 at 45 deg), 63 ohm in series with 14.68 nH |
| EN, RST_N, TEST, CODE_IN | through 50 ohm with 200 ps edges |

The transmitter must wait at least 1 us after both VDDA and VDDD are up
before it drives the coupler, because the bank's switch wells and source
and drain levels are biased from VDDD and take up to about 0.7 us to
settle. A
carrier started sooner forward-biases the switch junctions: started 50 ns
after the supplies, it took them to +0.169 V (ss_hot), and they stayed
forward for up to 0.71 us (ss_cold). Started 1 us after the supplies, it
left every junction at -0.056 V or below. Both figures come from the
supply-ramp loop bench with its carrier delayed, at the four corners
(extracted core, schematic bank, outside CI, design notes section 7). With
the supplies up and settled, the loop, band, capacitive-load and tester
runs stay at -0.084 V or below. RST_N is held low until both supplies are
up.

## 4 Operation

### 4.1 The loop

After reset the counter holds code 0 until the bias cell's READY is in and
the synchronisers have let go. Each period then runs as follows.

| Event | Action |
|---|---|
| EN rises | the latch decides, and the SR latch holds DEC until the next rising edge |
| EN falls | the counter steps CODE by one, or holds it at 0 or 15, and the bank switches |
| next rising edge, 50 ns later | the filter has settled to the new code (within 22.9 ns to 1 deg, section 5.1) |

Near the crossing the drawn latch took 1.9 ns to resolve in a tt run
outside CI, so the decision is read 3.9 ns after the rising edge in the
benches.

From code 0 on the reference load the loop reaches its dither codes in
under 16 periods (section 5.2).

### 4.2 Tester mode

With TEST high the counter is frozen, CODE_IN is loaded into CODE on each
falling edge of EN and DEC_OUT carries the latch decision through a kit
buffer. On leaving the mode the counter counts on from the last loaded
code. RST_N, READY and TEST each pass two flops clocked on the falling edge
of EN, so a mode changes only on a falling edge. The timing is given in
falling edges of EN.

| Event | Effect |
|---|---|
| RST_N low | CODE = 0 and DEC_OUT = 0 at once |
| RST_N released | reset ends at the 2nd falling edge; CODE stays 0 through the 4th |
| READY rises | first count at the 3rd falling edge, not before the 5th after the reset is released |
| READY falls | two more counts, then CODE = 0 from the 3rd falling edge |
| TEST rises | DEC_OUT follows the decision from the 2nd falling edge; CODE_IN is loaded from the 3rd |
| TEST falls | last load at the 2nd falling edge; counting resumes at the 3rd |
| CODE_IN setup and hold | 10 ns before and after each falling edge |

A tester steps the code from 0 to 15, one code a period, and reads DEC_OUT
after each rising edge. On the reference load the decision flips exactly
once (section 5.2).

## 5 Electrical characteristics

Every figure below comes from the CI run of 2026-12-23 on commit 1f55722
(`signoff run signoff/wigmat.toml`, section 8), unless another run is
named. The locked corners are tt (1.80 V, 27 C), ss_cold (1.71 V, -20 C),
ss_hot (1.71 V, 85 C) and ff_hot (1.89 V, 85 C), with slow passives at the
ss corners and fast ones at ff_hot. Minimum and maximum are taken over the
four corners and typical is tt. The source column says whether a figure
comes from the extracted core, from schematics (the bank, the latch, the
Gilbert cell and the bias cell in their own benches) or from the model.

### 5.1 Detector

The detector's figures are given in the following table.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Zero-crossing error | resistive load, \|G\| 0.2 and 0.6 both sides, 850 and 950 MHz | -1.88 | -1.63 to 1.88 | 1.88 | deg | extracted |
| Zero-crossing error, 3 sigma of 20 mismatch samples | tt, \|G\| 0.2 both sides, 850 and 950 MHz | -3.65 | | 4.16 | deg | extracted |
| Zero-crossing error, 3 sigma of 20 mismatch samples | ss_hot, 950 MHz, gamma -0.6 | -1.01 | | 4.01 | deg | extracted |
| Zero-crossing error, 3 sigma of 20 mismatch samples | ff_hot, 850 MHz, gamma 0.2 | -0.47 | | 4.09 | deg | extracted |
| Zero-crossing error, 3 sigma of 20 mismatch samples, every corner | \|G\| 0.2 and 0.6 both sides, 850 and 950 MHz (`make mismatch`) | -4.51 | | 4.16 | deg | extracted |
| Zero-crossing error against transmit level | tt, -2 to +2 dB from 0 dBm, \|G\| 0.2 and 0.6 | -1.63 | | 1.88 | deg | extracted |
| Shift under supply ripple | 100 mV pp, 10 MHz square, 1 ns edges, every EN phase, 900 MHz, \|G\| 0.2 | | 0.25 | 0.25 | deg | extracted |
| VSS bounce under that ripple | | 17.5 | 18.9 | 21.1 | mV | extracted |
| Detector slope at the latch input | | 5.58 | 6.38 | 7.73 | mV/deg | schematic |
| Filter settling to 1 deg after a phase step | | 13.9 | 17.7 | 22.8 | ns | schematic |
| Residue at twice the carrier | | 0.050 | 0.088 | 0.139 | deg | schematic |
| Latch offset, 3 sigma of 20 samples | tt | -7.14 | | 6.33 | mV | schematic |
| Reference current within 5 % after a 1 us supply ramp | | 0.82 | 0.85 | 0.85 | us | schematic |

The zero-crossing search resolves 0.25 deg. The mismatch rows at every
corner come from the `make mismatch` run of 2026-12-23 (design notes,
section 17, outside CI), and the transmit-level row from a zc run at tt
with the coupler's level moved by 2 dB either way (design notes, section
17, outside CI), in which the decision point moves by up to 1.5 deg, about
0.4 deg a dB. The ripple search steps in 0.25 deg, so a shift of 0.25 deg
is one step.

### 5.2 Loop

The loop runs from code 0 on the reference load of section 3. The loop's
figures are given in the following table.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Settling to within one code | 900 MHz | 6 | 7 | 8 | EN periods | extracted |
| \|G\| at the two dither codes | 900 MHz | 0.167 | 0.167 | 0.235 | | extracted |
| Settling at the band edges | 850 and 950 MHz | 6 | 6 to 8 | 8 | EN periods | extracted |
| \|G\| at the dither codes, band edges | 850 and 950 MHz | 0.154 | 0.212 to 0.251 | 0.251 | | extracted |
| \|G\| at the dither codes, 63-j83 ohm antenna | 900 MHz | 0.082 | 0.101 | 0.101 | | extracted |
| Settling after a 1 us supply ramp, from reset | 900 MHz | 6 | 7 | 8 | EN periods | extracted |
| Decision flips in a tester sweep of codes 0 to 15 | 900 MHz | 1 | 1 | 1 | | extracted |
| Largest bank junction forward voltage over the tester run | sweep, then jumps 15 to 0 to 15 | -0.152 | -0.129 | -0.098 | V | extracted core, schematic bank |
| Largest bank gate-oxide voltage over the tester run | sweep, then jumps 15 to 0 to 15 | 1.71 | 1.80 | 1.90 | V | extracted core, schematic bank |

Settling counts every period from the first decision, the periods in which
the counter holds code 0 after reset included.

### 5.3 Supply current

The active current (VDDA and VDDD, loop dithering at 900 MHz) at each corner
is given in the following table. It includes the counter's 7.8 uA, which is
the stock flow's power estimate at 10 MHz and tt, because the counter draws
no current in the simulation.

| Corner | tt | ss_cold | ss_hot | ff_hot | Unit | Source |
|---|---|---|---|---|---|---|
| Active current | 4.20 | 3.25 | 3.86 | 5.70 | mA | extracted core, schematic bank |

The specification sets the active current at tt (4.6 mA or less). About
35 uA of it is the bank's source and drain divider on VDDD (1.8 V over its
52 kohm at tt, from the kit's resistor values). The bias cell
scales the limiter tails with the resistors, which makes ff_hot the
highest.

### 5.4 Capacitor bank

The bank's figures at 900 MHz and 0 dBm are given in the following table.
The bank is not drawn, so every figure is from its schematic. Q is reactive
over real power at the fundamental, summed over BANK_A, BANK_B, VDDD and VSS
of the bank with its buffers, so the power lost in its bias and gate
networks counts. It is read at every code of one transient that steps the
code from 0 to 15 and back every 100 ns, 60 to 96 ns after each step, and
the lower of a code's two readings is given. The capacitance is that of the
voltage across the bank over its through current.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Lowest Q over the 16 codes | | 13.2 | 16.0 | 17.1 | | schematic |
| Capacitance at code 0 | | 0.451 | 0.505 | 0.562 | pF | schematic |
| Capacitance at code 15 | | 1.95 | 2.21 | 2.48 | pF | schematic |
| Largest junction forward voltage | stepping 0 to 15 and back | -0.161 | -0.124 | -0.091 | V | schematic |
| Largest gate-oxide voltage | | 1.72 | 1.81 | 1.91 | V | schematic |
| Largest junction forward voltage, 12.5 ohm antenna | 950 MHz | -0.114 | -0.075 | -0.054 | V | schematic |

### 5.5 Counter

The counter's figures after the stock OpenROAD flow on sky130hd (slow and
fast corners, 5 % derate) are given in the following table.

| Parameter | Value | Unit |
|---|---|---|
| Worst setup slack, slow corner (fast corner 1.36 ns) | 0.49 | ns |
| Worst hold slack, fast corner (slow corner 0.52 ns) | 0.12 | ns |
| Routing and antenna violations | 0 | |
| Current at 10 MHz, tt, flow estimate | 7.8 | uA |
| Cells | 82 | |
| Die | 50 x 50 | um |
| Failed checks of the logic bench (5510 checks) | 0 | |

### 5.6 Model

The error-and-noise model (section 6.1) takes its parameters from block
runs inside the extracted core at each corner and is compared with the
transistor search at the eight zero-crossing conditions of section 5.1. Its
figures are given in the following table.

| Parameter | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|
| Largest difference between model and transistors | 0.56 | 0.74 | 0.74 | deg | model and extracted |
| Largest predicted zero-crossing error, magnitude | 1.72 | 2.17 | 2.30 | deg | model |
| Decision noise, rms (estimate from .noise) | 0.043 | 0.044 | 0.048 | deg | model |

The noise is an estimate: ngspice has no periodic noise analysis, and
`.noise` runs with the core at rest, where the Gilbert cell is balanced
rather than switching.

## 6 Typical performance curves

### 6.1 Zero-crossing error against |G| and frequency

The model's zero-crossing error at tt is plotted against |G| at 850, 900
and 950 MHz, with the transistor search of the same CI run at |G| 0.2 and
0.6. Below |G| 0.3 the reflected limiter's lag and the Gilbert cell's null
each move by several degrees with the sample's amplitude, in opposite
directions, so the model's error at 900 MHz stays within 2.6 deg down to
|G| 0.1.
The table of the curves is `model_error.csv` (model figures, written by
`make model`).

![Zero-crossing error](zc_error.png)

### 6.2 Loop code against EN period

The bank code at each EN period on the reference load at tt is plotted at
850, 900 and 950 MHz (extracted core).

![Loop code](loop_codes.png)

### 6.3 Bank Q and capacitance against code

The bank's Q and capacitance at 900 MHz and 0 dBm, taken as in section 5.4,
are plotted against code (schematic bank).

![Bank](bank.png)

### 6.4 Layout of the detector core

The drawn detector core is shown below (Magic, from the scripts in
`layout/`).

![Layout](layout_core.png)

## 7 Figures not met

Two rows of the project's own block targets are not met on the extracted
core. They stand in `signoff/pending`, recorded as out of reach by the
limiter attempts E5, E6 and E7 (design notes, sections 16 and 17), and are
given in the following table.

| Row | Limit | Figure | Where |
|---|---|---|---|
| Limiter swing at the smallest sample | at least 0.6 V | 0.315 V | ss_hot |
| Limiter delay spread over the samples | at most 1.5 deg | 3.02 deg | ss_cold |

The swing is read at the source followers that drive the Gilbert cell,
which lose about 3 dB to their body effect, and the limiter's stages still
turn from a compressed sine into a square between |G| 0.2 and 0.6. The
specification's zero-crossing rows are met in spite of it, with the split's
RR at 23.0 um against RI's 25.2 um, the ratio that balances the largest
errors of `zc_corners` on the extracted core.

Two stretch rows are not met. They gate nothing and are given in the
following table.

| Row | Limit | Figure | Where | Source |
|---|---|---|---|---|
| Zero-crossing error, 3 sigma | within 4 deg | 4.16 deg | tt, 950 MHz, gamma 0.2 | extracted |
| Bank Q | at least 15 | 13.2 | ss_hot | schematic |

## 8 Verification

`signoff run signoff/wigmat.toml` judges every row above at the four
corners, the planted faults included, and `signoff run
signoff/wigmat_core.toml` checks the drawn core (DRC, LVS, extraction and
four decisions on the extracted core). Only a last line of SIGNOFF PASS is
signed off, and a release needs `signoff run --release` on both
configurations with nothing open. The CI run named above ended SIGNOFF OPEN
for `signoff/wigmat.toml`, with the limiter rows of section 7 as its only
failed items, and SIGNOFF PASS for `signoff/wigmat_core.toml`.
