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

RESULTS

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

| Folder | Contents |
|---|---|
| xschem | one schematic for each block, symbols from `tools/symbol.py` |
| rtl | the counter in SystemVerilog |
| benches | ngspice decks, one for each bench, and shared parts under include |
| wigmat | measurements and the loop command |
| signoff | the configuration, the locked limits and the pending list |
| doc | design notes and the design review |
| tests | tests of the measurements and the loop command |
