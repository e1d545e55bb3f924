* ============================================================================
* network.sp: source, ideal coupler, series inductor and antenna
* ============================================================================

* Needs the parameters freq, rload and xload. The reactance is a series
* inductor when xload is positive and a series capacitor when negative;
* the unused element is made negligible.
.param lant = {max(xload, 1e-3) / (6.283185307 * freq)}
.param cant = {1 / (6.283185307 * freq * max(-xload, 1e-3))}

* ============================================================================
* Source: 0 dBm available into 50 ohm
* ============================================================================
* the carrier ramps up over 10 ns, as a transmitter turning on
vcarrier carrier 0 sin(0 0.6325 {freq})
bpa pa_open 0 v = v(carrier) * min(1, time / 10n)
rpa pa_open pa 50

* ============================================================================
* Coupler: forward and reflected waves, 10 dB down, each into its pin pair
* through 50 ohm and referenced to its own return
* ============================================================================
vline pa line 0
bfwd wave_fwd 0 v = 0.5 * (v(pa) + 50 * i(vline))
brev wave_rev 0 v = 0.5 * (v(pa) - 50 * i(vline))
binc inc_open 0 v = 2 * 0.3162 * v(wave_fwd)
rinc inc_open INC 50
bref ref_open 0 v = 2 * 0.3162 * v(wave_rev)
rref ref_open REF 50
.include $ROOT/benches/include/returns.sp

* ============================================================================
* Series inductor, Q 30 at 900 MHz, and the antenna
* ============================================================================
lser line ind_mid 26.5n
rser ind_mid BANK_A 5
rant BANK_B ant_mid {rload}
lant ant_mid ant_c {lant}
cant ant_c 0 {cant}
* DC path for an antenna that ends in its series capacitor
rcant ant_c 0 1G
