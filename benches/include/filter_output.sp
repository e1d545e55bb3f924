* ============================================================================
* filter_output.sp: detector output impedance ahead of a lone latch
* ============================================================================

* Drives inp and inn from ps and ns through the Gilbert cell's load and
* both filter sections.
Rlp    ps    xp    1.33k
Rln    ns    xn    1.33k
C1p    xp    0     2.64p
C1n    xn    0     2.64p
R2p    xp    inp   10k
R2n    xn    inn   10k
C2p    inp   0     0.30p
C2n    inn   0     0.30p
