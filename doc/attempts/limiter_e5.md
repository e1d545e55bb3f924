# Limiter attempt E5: neutralisers removed, stage 1 and output stage raised

E5 removes the drain-to-gate neutralisers (their row places become dummies
tied to VSS), widens stage 1's tail 1.5 times (69 um, 13.8 times IBIAS) with
its pair at L 0.18 um, and widens the output stage's tail 1.3 times
(252.2 um, 50.4 times IBIAS) with its load shortened to 3.6 um. It was drawn,
entered in the schematic and kept until the output followers replaced its
output stage (design notes, sections 16 and 17).

The figures below come from `signoff sim signoff/wigmat.toml limiter` at the
four corners on E5's extracted core, outside CI, and were repeated by the CI
run on commit 00917f6.

| Corner | Gain dB | Swing V | Spread deg |
|---|---|---|---|
| tt | 30.66 | 0.542 | 3.37 |
| ss_cold | 30.87 | 0.574 | 6.15 |
| ss_hot | 29.59 | 0.529 | 4.32 |
| ff_hot | 28.87 | 0.404 | 1.86 |

Best figures: swing 0.404 V at ff_hot against at least 0.6 V, spread
6.15 deg at ss_cold against at most 1.5 deg. The same extraction with every
limiter wiring capacitor deleted (an edited netlist, outside CI) still
swings 0.576 V at ff_hot and spreads 7.77 deg at ss_cold.
