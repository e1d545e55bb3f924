=====================
WIGMAT design review
=====================

1 Scope
=======

The plan was reviewed before any design work by reviewers who had only the
requirements and the plan. Each finding below is a concrete failing case worked
by hand, the fix that the plan took, and the bench or row of
``signoff/wigmat.toml`` that covers it. A second review of the plan added the
cases R1 to R4, a review of the first whole circuit added R5 to R9, and a
review of the tester mode, the logic's flow and the model added R10 to R12,
a review of the specification as built added R13 to R15, and a review of
the zero crossing at 3 sigma over the corners added R16 to R18, and a review
of the bank's losses and of its start after power-up added R19 and R20. Rows
that are not met yet stand in ``signoff/pending``.

2 Findings
==========

The findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 28 9 30 27

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - DR1
     - Loop dithering on 63+j83 ohm: a switch turning off keeps its on bias
       while its terminals start to swing, so a junction forward-biases for
       4 to 30 ns after each falling edge.
     - serious
     - One DC level on each switch terminal in both states, or a re-bias that
       settles within 5 ns of the falling edge.
     - ``bank`` (junction_fwd_v over a transient stepping 0 to 15 and back),
       ``bank_low_r``, ``tester_flips`` at ss_cold
   * - DR2
     - zc at gamma +-0.2: the incident termination's return current through
       the VSS bond wire reaches the reflected pin, 13 to 19 deg of error.
     - serious
     - Each sample on its own pin pair, terminated across the pair; split
       shunts and each limiter's INB on the sample's return.
     - ``zc_corners`` at gamma -0.2 and +0.2, returns bonded separately in
       every bench
   * - DR3
     - zc at 950 MHz: a 5:1 amplitude ratio at the limiters makes one path
       limit a stage earlier, 5 to 8 deg of delay difference.
     - serious
     - Split corner near 300 MHz so that both limiter inputs stay within
       2.5:1.
     - ``limiter_delay`` (18 to 58 mV, 850 and 950 MHz), ``zc_corners``
   * - DR4
     - Limiter at 950 MHz and ss_hot: 35 dB in three stages at 0.4 V swing
       reaches only 19 dB.
     - serious
     - Swing near 0.8 V peak differential, gain of 28 dB at ss_hot.
     - ``limiter_gain``, ``limiter_swing``
   * - DR5
     - Gilbert cell at ss_cold, 1.71 V: with both inputs at one common mode
       the lower pair leaves saturation.
     - serious
     - Both inputs AC-coupled; quad from VBQ and lower pair from VBL.
     - ``gilbert_slope``, ``gilbert_headroom``, ``zc_corners`` at ss_cold
   * - DR6
     - First loop run: SINC carries the pin's DC while SREF sits at VCM, so
       the incident limiter holds an offset that the carrier never crosses.
     - serious
     - Both limiter inputs AC-coupled through identical networks from VCM.
     - ``loop_tt``, ``tester_flips``
   * - DR7
     - Ripple edge 3 to 10 ns before EN rises rings the bond wires and the
       decoupling; 12 to 32 mV of VSS bounce leaves 3 deg at the latch.
     - serious
     - Separate sample returns and a damped VDDA decoupling. The ripple's
       edges are benched across the whole EN period.
     - ``ripple_shift``, with the VSS bounce printed
   * - DR8
     - zc_mismatch with small latch, quad and load devices: 6.4 deg at
       3 sigma before the systematic part.
     - serious
     - Minimum sizes for the latch pair, the quad and the matched resistors.
     - ``zc_mismatch``, ``latch_offset`` (20 samples)
   * - DR9
     - zc at ff_hot, 850 MHz: the RC spread moves the split corner outside the
       limiter's design range.
     - moderate
     - Limiter input range taken over the RC spread and the band.
     - ``zc_corners`` at ff_hot; crossing runs outside CI
   * - DR10
     - Bank at code 3: BANK_A peaks near the low codes, not at the tuned code.
     - moderate
     - Swings stated as maxima over all codes.
     - ``bank``, every code
   * - DR11
     - Bank at ff_hot, off gate at 0 V: the oxide sees 1.93 to 1.97 V.
     - moderate
     - Oxide at most 1.95 V at every instant, set with the junction levels.
     - ``bank_oxide``, ``bank_low_r_oxide``
   * - DR12
     - Supply ramp with EN running and RST_N at the end of the ramp: the
       latch decides on its offset and the counter climbs to 15.
     - moderate
     - READY from the bias cell; the counter holds code 0 until READY.
     - ``loop_ramp_settle``; the logic bench (not built yet)
   * - DR13
     - Planted faults rerun their rows at every corner: 60 to 100 CPU
       minutes more.
     - moderate
     - Faults aimed at short rows; none at zc_mismatch.
     - CI wall time in the README
   * - DR14
     - Filter with a 20 MHz first pole at ss: 2 deg of a step left after
       40 ns.
     - moderate
     - Poles near 32 and 90 MHz from one resistor and capacitor type.
     - ``filter_settle``, ``filter_ripple``
   * - DR15
     - The logic draws no current under d_cosim, so supply_ma leaves it out.
     - minor
     - The counter's current from the stock flow's power report at 10 MHz
       (``benches/include/logic_current.sp``, written by ``make flow``) is
       added and named in the bench.
     - ``active_current``
   * - DR16
     - junction_fwd_v is negative when every junction is reverse-biased.
     - none
     - Listed in the bench's as_printed so that its sign is explicit.
     - ``bank_junction``
   * - R1
     - A 12.5 ohm antenna (\|G\| 0.6): passing code 2 to 5 at 950 MHz the bank
       sees 1.45 V peak on BANK_A and 0.83 V at an on branch's midpoint,
       against 0.98 and 0.42 V for 63+j83 ohm.
     - serious
     - Swings derived over every load up to \|G\| 0.6 and the band; the bank's
       bias is set for them.
     - ``bank_low_r_junction``, ``bank_low_r_oxide``
   * - R2
     - A ripple search that decides every 60 ns sees the ripple at a new
       phase in each decision and reports about half of a 2.8 deg shift.
     - serious
     - Each decision of the search starts again from the operating point
       with the ripple at the same position against EN, so every decision
       of one search sees the same edge.
     - ``ripple_shift``
   * - R3
     - No configuration judges zc and ripple on the extracted core, so 5 deg
       of layout asymmetry could pass unseen.
     - serious
     - A configuration of kind analog for wigmat_core, holding the zc and
       ripple rows on the extracted netlist. Not built yet; listed as
       pending with the core's layout.
     - ``signoff/pending`` (core-extracted)
   * - R4
     - 63-j83 ohm, the capacitive twin of the test load: the first plan's
       bank saturates at code 15 with 60 ohm of reactance left.
     - serious
     - Bank resized: 0.585 pF plus 137 fF a code, so code 15 cancels
       63-j83 ohm at 900 MHz and 63+j83 ohm falls between codes 1 and 2.
     - ``loop_capacitive_gamma``
   * - R5
     - 63+j83 ohm at 950 MHz on ss_cold and ss_hot: the best code was 0
       (\|G\| 0.11, against 0.29 at code 1), so a slightly more inductive
       load found no code and the settling row passed without a walk. The
       loop was judged at 900 MHz only.
     - moderate
     - The fixed bank capacitor was removed (the p-well bootstrap capacitors
       of R7 take its place in the off state), so the load now settles at
       codes 1 and 2 at 950 MHz on ss_cold and ss_hot (whole sign-off run,
       extracted core, dither \|G\| 0.260 at most). The loop runs at 850
       and 950 MHz at every corner.
     - ``loop_band_settle``, ``loop_band_gamma`` (850 and 950 MHz, every
       corner), ``loop_capacitive_gamma``
   * - R6
     - The limiter bench ran on an ideal 25 uA bias over 18 to 58 mV: the
       bias cell gives 3.55 deg of delay spread at ss_cold, and at ff_hot,
       950 MHz, \|G\| 0.2 the reflected limiter gets 16.2 mV and gives only
       0.60 V of fundamental.
     - serious
     - The limiter bench now drives the core's pin pairs as the coupler
       does at \|G\| 0.2, 0.4 and 0.6, so both limiters run on the bias cell
       and see exactly the amplitudes that the split delivers (16 to 60 mV
       over the corners and the band). On the extracted core the three
       limiter rows miss (gain 26.7 dB, swing 0.37 V, spread 7.2 deg) and
       stand pending after three recorded attempts (design notes, section 8).
     - ``limiter_gain``, ``limiter_swing``, ``limiter_delay``
   * - R7
     - Junctions forward by 0.075 to 0.147 V in the loop bench at every
       corner: the bank's p-wells follow the gates at turn-on and only a
       third of the swing in the off state.
     - serious
     - Each p-well has MIM capacitors of 1 fF per um of switch width to its
       device's source and drain, so it sits at their mean at RF and shares
       a gate step with them. Whole sign-off run: -0.064 V at worst in the
       bank bench and -0.032 V with the 12.5 ohm antenna (schematic bank);
       -0.056 to -0.190 V in the loop and tester runs with the supplies up.
     - ``bank_junction``, ``bank_low_r_junction``, ``bank_low_r_oxide``; the
       loop, tester and band benches print their largest junction voltage
   * - R8
     - Extracted wiring: each fF of difference between the loads of the two
       limiter outputs delays one path by about 0.4 deg at 900 MHz.
     - serious
     - The core is drawn with the incident and reflected paths as mirror
       images; its extraction is what the zero-crossing, ripple and loop
       rows simulate. The extraction found the split's outputs 4.4 fF apart
       (reflected capacitor's bottom plate on SREF, now on REF) and the
       reflected limiter 2.5 deg later at 16 mV than at 29 mV; RR is trimmed
       so that the reflected arm leads by about 2 deg (design notes,
       section 9).
     - ``zc_corners``, ``zc_mismatch``, ``ripple_shift`` and the loop rows
       on the extracted core; lvs and pex of ``signoff/wigmat_core.toml``
   * - R9
     - Active current 4.79 mA at ff_hot against 3.48 mA at tt, because the
       bias scales the limiter tails with the resistors.
     - moderate
     - The specification sets the active current at typical only; the
       current at every corner is printed by the loop bench and recorded in
       the README's results: 3.44 mA at tt and 4.76 mA at ff_hot on the
       extracted core.
     - ``active_current``; the loop bench's supply_ma at every corner
   * - R10
     - RST_N released 0.5 ns before a falling edge of EN: it was wired to
       every flop's clear, so the counter and its synchronisers could leave
       reset on the edge and go metastable.
     - serious
     - Asynchronous assertion, release through two falling-edge flops.
     - ``logic_bench`` (release at -1 to +1 ns of an edge), the flow's
       recovery and removal checks
   * - R11
     - Tester mode with TEST raised 10 ns before a falling edge: a TEST read
       straight into the counter could load CODE_IN in the middle of a
       period that had already counted.
     - moderate
     - TEST passes two falling-edge flops, so the mode changes only on a
       falling edge; CODE_IN must be stable 10 ns either side of the edge.
     - ``logic_bench`` (TEST changed in the middle of a period),
       ``tester_flips``
   * - R12
     - Model from the schematic blocks: the drawn limiters lag nearly
       70 deg more than their schematics at 850 MHz, and the Gilbert cell's
       null moves 4 to 5 deg between \|G\| 0.2 and 0.6, so a model fed from the
       schematic blocks or from one amplitude misses the extracted core by
       more than 2 deg.
     - serious
     - Every block measured inside the extracted core at the nets between
       the blocks, the Gilbert cell's null and slope at five amplitudes.
     - ``model_agreement``
   * - R13
     - The Gilbert cell's null moves 3.5 deg at \|G\| 0.2 and 6.9 deg at
       \|G\| 0.1 (model terms, tt, 900 MHz), because the reflected limiter
       does not switch the Gilbert cell at small samples. A split trimmed to
       the extracted wiring centres it, and the schematic core is 5.1 deg off
       at \|G\| 0.2.
     - serious
     - The limiter is re-sized from a stage budget of the extracted core
       (design notes, section 16): neutralisers removed, stage 1 and the
       output stage given more current. ``limiter_gain`` is met at every
       corner. ``limiter_swing`` and ``limiter_delay`` are not, and the split
       keeps its trim, because ``zc_mismatch`` misses with RR equal to RI.
       Both sets of ``zc_corners`` are recorded in the design notes.
     - ``limiter_swing`` and ``limiter_gain`` on the extracted core at every
       corner; ``zc_corners`` and ``zc_mismatch`` on the extracted core in
       CI and on the schematic core once, outside CI
   * - R14
     - Rows on the extracted core are labelled "on the schematic", because
       the kit buffer on DEC has no layout.
     - moderate
     - The kit buffers (buf_2, buf_8) have ``[[cell]]`` entries with the
       kit's SPICE and ``parasitics = "c"``, so they are simulated with their
       drawn layouts' capacitance.
     - the labels of the CI log
   * - R15
     - CI takes 31 minutes on a clean clone, over the 30 it aims at.
     - moderate
     - The ripple bench's CPU is cut, and the README records the CI run's
       time.
     - the CI time in the README
   * - R16
     - At 3 sigma of 20 samples on the extracted core the zero-crossing
       error is 9.72 deg at ss_hot, 950 MHz, gamma -0.6, and 8.07 deg at
       ff_hot, 850 MHz, gamma 0.2, while CI judged mismatch at tt alone.
     - serious
     - Source followers on the limiter outputs drive the Gilbert cell
       (design notes, section 17). The same points give 4.01 and 4.09 deg.
     - ``zc_mismatch_slow``, ``zc_mismatch_fast`` in CI; ``make mismatch``
       over every corner, band edge and end of the \|G\| range
   * - R17
     - The Gilbert cell's null moves -10.5 deg with a 0.15 V drive and
       -4.9 deg with 0.25 V against a 0.4 V hard one (tt, 1.6 kohm source),
       and the limiter drives it from 1.29 kohm; the split's trim answers
       the result for one wiring.
     - serious
     - The drive table of design notes section 17 reads the null against
       the drive and its source resistance. The followers drive the cell
       from a few hundred ohm, and RR is set from the interpolation of two
       ``zc_corners`` sets on the extracted core.
     - the drive table; ``zc_corners``, ``zc_mismatch`` with the split as
       derived in design notes section 17
   * - R18
     - The decision point moves about 0.5 deg a dB of transmit level at tt.
     - moderate
     - Stated in the datasheet at -2 and +2 dB, from a recorded run.
     - the datasheet's figure at -2 and +2 dB (``zc`` with ``level_db``)
   * - R19
     - Bank Q counted from the power at all four pins: 7.78 at ss_hot.
     - serious
     - Stiff VSD, charge compensation, longer bias resistors (design notes,
       section 7).
     - ``bank_q``
   * - R20
     - A carrier 50 ns after the supplies forward-biases the junctions.
     - moderate
     - The datasheet asks for 1 us first.
     - a supply-ramp run, outside CI
