# Limiter attempt E6: stage 2 at L 0.18 um

E6 is E5 with stage 2's input pair at L 0.18 um, for output resistance at
ff_hot. It was drawn and entered in the schematic in a scratch work tree
that was not committed; the sizes are those of E5 otherwise (design notes,
section 16).

The figures come from `signoff sim signoff/wigmat.toml limiter` at the four
corners on E6's extracted core, outside CI. The worst of each figure is
given with its corner, and the worst zero-crossing error of the 32
`zc_corners` runs.

| Gain dB | Swing V | Spread deg | zc_corners deg |
|---|---|---|---|
| 29.42 (ss_hot) | 0.450 (ff_hot) | 6.50 (ss_cold) | 5.13 |

Best figures: swing 0.450 V, the best of any drawn limiter before the output
followers, against at least 0.6 V; spread 6.50 deg against at most 1.5 deg.
E6 gains 0.05 V of swing over E5 but spreads more and moves the zero
crossing further, so it was not kept.
