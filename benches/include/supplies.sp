* ============================================================================
* supplies.sp: supplies through bond wires, with optional ripple
* ============================================================================

* ripple sets a 10 MHz square (1 ns edges) on both supplies; its rising
* edge comes at ripple_delay and every 100 ns after
.param ripple=0 ripple_delay=0
vvdda vdda_pkg 0 pulse({vdd - ripple / 2} {vdd + ripple / 2} {ripple_delay} 1n 1n 49n 100n)
lvdda vdda_pkg vdda_w 1n
rvdda vdda_w VDDA 0.5
vvddd vddd_pkg 0 pulse({vddd - ripple / 2} {vddd + ripple / 2} {ripple_delay} 1n 1n 49n 100n)
lvddd vddd_pkg vddd_w 1n
rvddd vddd_w VDDD 0.5
lvss VSS vss_w 1n
rvss vss_w vss_pkg 0.5
vvss vss_pkg 0 0
