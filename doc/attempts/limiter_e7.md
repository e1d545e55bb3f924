# Limiter attempt E7: E6 with a larger output stage

E7 is E6 with the output stage's tail 1.45 times the one before E5
(281.3 um) and its load 3.23 um, about 0.26 mA more for the two limiters by
the tail ratio. It was drawn and entered in the schematic in a scratch work
tree that was not committed (design notes, section 16).

The figures come from `signoff sim signoff/wigmat.toml limiter` at the four
corners on E7's extracted core, outside CI. `zc_corners` was not run.

| Gain dB | Swing V | Spread deg |
|---|---|---|
| 29.41 (ss_hot) | 0.442 (ff_hot) | 6.14 (ss_cold) |

Best figures: swing 0.442 V against at least 0.6 V, spread 6.14 deg against
at most 1.5 deg. The extra current buys nothing at ss_cold. Doubling the
output stage on an edited extraction (1.8 mA more for the two limiters,
against the 0.49 mA then left under the 4.6 mA limit) still spreads
3.79 deg.
