Design review
=============

The architecture of TheTrimLNA was reviewed before the first circuit, and again by reading
it against the specification. Each finding below names the failing case, how
serious it was, what changed, and the bench, row or test that covers it. Rows are
those of the sign-off configuration; figures quoted come from the runs named
beside them.

Findings on the architecture
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - M4 driven from the cascode node keeps pulling on fb with the output shorted,
       so the input conductance turns negative (least K 0.36 at tt, 0.11 at ff_cold).
     - blocks stability
     - M4's gate is coupled from the output (first from a load tap at k = 0.75,
       now from the output itself), so a loaded output silences M4 too.
     - stability row at codes 0 and 31, every corner; planted fault
       ``cg4_from_cascode`` (K falls to 0.55 at tt in a signoff sim run of the stability bench on a patched copy, schematic)
   * - 2
     - Two close high-pass corners in the loop (Cg3 with Rg3, Cfb with 1/gm3) make
       the feedback positive between 10 and 100 MHz.
     - blocks stability
     - Cg3 and Cg4 are 2 pF with 97 kohm (0.8 MHz), and Rb is 700 ohm.
     - stability row from 10 MHz
   * - 3
     - An on-chip input block of 2 pF gives S11 near -1 dB at 0.4 GHz, and a small
       Cfb puts a corner inside the band.
     - blocks s11
     - rf_in is DC-coupled to M1's gate and the source is blocked outside (1 nF in
       every bench). Cfb is 9 pF.
     - s11 row, every corner
   * - 4
     - With M4 at the cascode node, 75 % cancellation needs M4 in weak inversion.
     - blocks iip3_improvement
     - The tap drive lowers the needed gm4'/gm3' by about four. The sizing script
       sums the cubic terms of M1, M3 and M4.
     - iip3 and iip3_improvement rows; the sizing script's cancellation lines
   * - 5
     - The noise budget left out the feedback factor and the 85 C devices.
     - blocks nf
     - M1 carries 9 mA, the sink is an rppd resistor, and the sizing script prints
       every share with the 358/290 factor.
     - nf row at every corner; the sizing script
   * - 6
     - Replica mismatch of 2.5 % was not derived, and 40 of 40 samples must pass.
     - blocks ratio_mismatch
     - Mismatch terms are budgeted at 3.2 sigma from AVT in the sizing script, and
       M4 and its replicas use L = 0.5 um.
     - ratio_mismatch row, 40 samples
   * - 7
     - M4's gate-drain overlap is multiplied by the gain to its gate.
     - threatens s11
     - The input-capacitance line of the sizing script names (1 + k A) Cgd4.
     - s11 row at 3 GHz
   * - 8
     - fb at 1.08 V and -20 C sits below M4's Vdsat, and the replica drains sat
       0.3 V away from fb.
     - blocks ratio at ss_cold
     - Rg3 ties M3's gate to vdd, the sizing script prints fb against M4's Vdsat at
       code 31, and the I_D4 replica's drain is held at a copy of fb by a cascode at
       M3's current density.
     - ratio row at ss_cold
   * - 9
     - An OTA and an inverter leave the logic input between thresholds near balance,
       and with en_pf low the search runs to code 31 unflagged.
     - threatens ratio_mismatch
     - A kit flip-flop (transistor netlist) samples the comparator, TEST forces
       I_D4 on in the DAC, and codes 0 and 31 are flagged in a sixth scan bit.
     - trim bench (40 searches in d_cosim); own row ``ratio_enable_low``; logic bench
   * - 10
     - 40 mismatch searches at 2 minutes each take 10 minutes of wall time.
     - minor
     - The CPU budget counts about 150 CPU-minutes for CI.
     - CI wall time in the README

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 32 30

   * - #
     - Case
     - What was run
     - Status
   * - 1
     - Production trims once at 1.2 V and 27 C and stores the code, while every
       bench searches again at its own supply and temperature.
     - Own benches ``held_ratio`` and ``held_iip3`` (signoff sim runs at every
       corner, schematic) search at 1.2 V and 27 C, hold the code and measure at the
       extremes. At tt, code 17 gives I_D4/I_D3 from
       0.570 to 0.677 against 0.64 over 1.08 to 1.32 V and -20 to 85 C (worst
       11.5 % at ff_cold). IIP3 holds (0.99 dBm or more at every corner).
     - Then open, because fb followed vdd - Vgs3 and I_sink drifted while the
       constant-gm I_D4 did not. Fixed by finding 16: the held_ratio row now reads
       2.38 % at worst in the sign-off run.
   * - 2
     - The DAC span of +/-20 % cannot reach r0 at the slow corners.
     - The trim bench at every corner (sign-off run, schematic). With r0 = 0.64 the search ends at code 9
       (ss_hot), 20 (ss_cold), 17 (tt) and 31 (ff_cold), and the ratio row is met
       at all four.
     - The slow corners were reached, but ff_cold ended on the top code. Since I_D4
       and the sink share one reference, the search ends on codes 12 to 18 at every
       corner in the sign-off run, and own rows hold it between 2 and 29.
   * - 3
     - No row checks that replicas, comparator and sampling flip-flop draw nothing
       with TEST low, and a floating OTA output could make the flip-flop conduct.
     - The standby bench: the sensing blocks with their real bias and DAC, TEST low,
       clock running, every corner (sign-off run, schematic). 0.19 uA at tt, mostly the clocked flip-flop.
     - Fixed: own row ``standby`` (at most 1 uA), and the comparator's output is
       held at vss by a NOR with the inverted TEST.

Review of the first cut
-----------------------

The first landed circuit was reviewed on its sign-off run and on a few benches at
other tone levels (findings 11 to 20 of the project's review record). The table
gives what each finding changed and where it is covered now. Figures come from the
runs named: the sign-off run is `make test` (core and DAC extracted, every corner),
the schematic run is `signoff sim` of the bench named with ``--schematic``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 36 30

   * - #
     - Failing case
     - Fix
     - Covered by, with its figure
   * - 11
     - I_D1 ran from 5.5 to 10.3 mA over the corners, and gain was 8.65 dB at
       ss_hot.
     - M1 is biased by a constant-gm loop of its own fingers with an rppd
       reference like RL, so gm1 RL holds within 3 %.
     - gain row: 10.66 dB on the schematic, 9.94 dB extracted (open,
       failure notes, Drawn core)
   * - 12
     - M3 at gm/ID 3.9 put fb at 0.16 V at ss_hot, and M4 below its Vdsat at code 31.
     - M3 at gm/ID near 7 with a 29.5-ohm source resistor, M4 at gm/ID near 10,
       a degenerated sink. The sizing script prints every margin.
     - ``make margins`` (schematic): least stacked margin 62 mV at the
       sign-off corners; iip3_improvement row 6.57 dB
   * - 13
     - NF 4.67 dB at tt and 5.16 dB at ss_hot.
     - M3 and M4 at lower gm for the same cancellation, k = 1, Rb 700 ohm.
     - nf row: 4.18 dB extracted
   * - 14
     - The trim added error: 7.45 % trimmed against 3.6 % untrimmed.
     - Replicas are whole fingers of the devices they copy, two M4 copies, loads
       of equal rppd units; 4.81 % at 3.2 sigma in the sizing script.
     - ratio_mismatch row: 2.86 % at worst over 40 samples
   * - 15
     - IIP3 moved with the tone level, and the IM3 slope was far from 3.
     - Own rows with -20 dBm tones print IIP3, the improvement and the slope.
     - iip3_20dbm row: -1.00 dBm at worst, slope 3.05 to 3.65
   * - 16
     - A held code drifted by 11.5 %, and the search ended on code 31 at ff_cold.
     - I_D4 and the sink come from the same reference through PMOS mirrors.
     - held_ratio row: 2.38 % at worst; code_low and code_high rows: codes
       12 to 18
   * - 17
     - Input capacitance of 0.80 pF left S11 0.6 dB of margin before extraction.
     - Aimed at -9 dB on the schematic; the drawn core was redrawn for less wiring
       on in.
     - s11 row: -8.91 dB on the schematic, -7.86 dB extracted (open)
   * - 18
     - The planted patch's comment named the load tap.
     - The patch's comment says what the patched line does.
     - read in ``tests/faults/cg4_from_cascode.patch``
   * - 19
     - .ci/run stopped when Icarus was missing.
     - .ci/run installs iverilog from the distribution.
     - .ci/run on a fresh clone with an empty HOME
   * - 20
     - The crossings were harder than the four corners.
     - The re-balance was sized with the crossings in view; ``make crossings``
       runs them outside CI.
     - The crossings page, with each miss in the pending list

Review of the re-balanced architecture
--------------------------------------

Before the netlists changed, the re-balanced architecture was worked through from
the specification and the architecture page alone, on paper and with small benches,
with sizes chosen where the page gave none. The findings below give each case
worked, what the project's own circuit shows, and what was done.
Margins come from ``make margins`` (schematic, codes 0 and 31, the four sign-off
corners and the three crossings).

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Case worked
     - Severity
     - What the circuit shows, and the fix
     - Covered by
   * - 21
     - The residual second-order current at r0 = 0.45 ran from -12 to +32 % of
       its value with I_D4 off over corners and supply, largest hot, so the
       improvement could fall near 5 dB at ss and ff hot.
     - threatens iip3_improvement
     - The iip3 bench gives 6.57 dB at worst over the sign-off corners. The hot
       crossings are on the crossings page.
     - iip3_improvement row; ``make crossings``
   * - 22
     - M3's cubic term alone limits IIP3 to -1.9 to -5.2 dBm.
     - threatens iip3
     - IIP3 after trim is -0.23 dBm at worst.
     - iip3 row
   * - 23
     - fb at ss_cold, 1.08 V and code 31 comes to 0.25 V once M3's body effect is
       counted, which would leave the sink and M4 little margin.
     - threatens ratio at 1.08 V
     - fb is 328 mV there, and the sink keeps 126 mV (M3 is 28.8 by 0.22 um). The
       gm/ID tables have a Vsb axis.
     - ``make margins``
   * - 24
     - At transistor currents M2 keeps about 14 mV at ss_hot, and the PMOS that
       feeds vbc leaves saturation at 1.08 V.
     - threatens gain and iip3 at ss_hot
     - M2 keeps 95 mV and M1 67 mV at ss_hot. The vbc feed is 59 mV into triode at
       ss_hot and at its edge at ss_cold, so vbc and with it x fall by about 44 mV.
       M1 keeps its margin, so the feed is left as it is and listed as open.
     - ``make margins``; pending item ``vbc_feed``
   * - 25
     - With Rb of 10 kohm, K falls to 0.41 near 21 MHz.
     - threatens stability
     - Rb is 700 ohm; K is 1.28 at worst from 10 MHz at codes 0 and 31.
     - stability row
   * - 26
     - A held code drifts by up to 3 % with supply and temperature.
     - threatens held_ratio
     - The held_ratio bench searches at 1.2 V and 27 C and holds the code.
     - held_ratio row: 2.38 % at worst
   * - 27
     - The trim budget leaves out the load-ratio and the systematic replica
       terms, though it still closes near 4.3 %.
     - minor
     - The systematic term is now small: the replica copies of fb sit within 5 mV
       of fb at tt (failure notes, Replica copies of fb low at ss_hot).
     - ratio_mismatch row: 2.86 %
   * - 28
     - ff hot at 1.08 V is missing from the budget corners.
     - minor
     - It is a crossing, run by ``make crossings`` and ``make margins``.
     - the crossings page
   * - 29
     - The replica switches drop up to 0.3 V, and the comparator needs an NMOS
       pair.
     - minor
     - The switches are 200 um wide, vr3 and vr4 are tapped on the load side, and
       the comparator has an NMOS pair.
     - ``make margins``; trim row
   * - 30
     - The code after reset and with TEST low is not defined.
     - minor
     - The logic resets to code 16 and holds its code while TEST is low.
     - logic_bench and logic_reset rows
   * - 31
     - Power at transistor currents is about 12.6 mW, not 11.0 mW.
     - minor
     - The power row reads 12.64 mW at tt; the page quotes the bench.
     - power row

Review of the drawn core, the model and the flow
------------------------------------------------

The landed design was reviewed with the core and the DAC drawn and extracted: a
whole ``.ci/run`` on a fresh clone, the iip3 deck with its code forced over the
DAC, the post scripts fed with records of a dead circuit, and the input impedance
read back from the sign-off run's S-parameters. Findings 32 to 36 ask for a change
of the core and its layout, which is not done yet. Findings 37 to 41 and the minor
items are done, each with the test or run named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 32
     - Least gain and worst S11 fall at 3 GHz at every corner: about 270 fF of
       parasitic and drain capacitance on the input and about 730 fF on the output.
     - blocks gain and s11, extracted
     - Done in the re-sized core, below.
     - gain and s11 rows, extracted (below)
   * - 33
     - The trim does not aim at the IIP3 peak. With the code forced, IIP3 at tt rises
       with code over the whole DAC, and r0 = 0.45 has no sweep behind it.
     - threatens iip3_improvement
     - Done in the re-sized core, below.
     - ``make codes`` (below)
   * - 34
     - At ff, 1.08 V and 85 C the improvement is 0.23 dB with M2 in triode.
     - blocks the improvement at a crossing
     - Done in the re-sized core, below.
     - ``make crossings`` (below)
   * - 35
     - No run sees the core's wiring resistance; the input gate bus alone is about
       7.6 ohm in series with M1.
     - threatens nf and gain on silicon
     - Not done yet: a comb-fed gate bus, wide rails, and the layout script's
       resistance and current-density report.
     - none yet
   * - 36
     - The trim compares M4 and the sink against replica copies that are drawn
       nowhere near them.
     - threatens ratio on silicon
     - Not done yet: replicas and M4's reference diode drawn beside M4 and M5 in
       the core, once every row of the specification stands.
     - none yet
   * - 37
     - The start-up post passes a bias that never starts: a flat leakage current
       gives 0 us, and a test asserted it.
     - blocks startup as a check
     - The final current must reach 4.6 mA, half the typical supply current, and
       the record must start with the supply and the current low.
     - tests/test_startup.py (flat leakage and a current already on must fail);
       startup row (7.9 mA at ss_cold, the lowest final current)
   * - 38
     - The IIP3 post passes a flat record, a record of v(rf_in), and a record cut
       short.
     - blocks iip3, iip3_improvement and main_tt as checks
     - It fails on a floor not above zero and on any level that is not finite,
       reads v(rf_out) by name, and checks each record against the stop time that
       the deck prints.
     - tests/test_measure.py (flat, v(rf_in), cut at 3.2 periods, NaN)
   * - 39
     - The measurements written inside decks have no known-answer test.
     - threatens every row they print
     - Each measuring block is an include file read by its bench and by a
       known-answer deck. The noise deck's answer also showed the source resistor
       at 317 K, which is mended (failure notes, Noise source at 317 K).
     - tests/test_decks.py and tests/test_trim_deck.py, in plain ngspice
   * - 40
     - The width test against the gm/ID tables was dropped while the failure notes
       said it stayed as an expected failure.
     - rule: a failing case stays in
     - The sizing script derives M1, M3 and M4 from the schematic's tt operating
       point at each device's finger width, and the test passes (within 3.2 %).
     - tests/test_sizing.py, test_derived_width_agrees_with_netlist
   * - 41
     - core_current.sp and dac_span.sp bias their cell from ideal current sources.
     - rule: no ideal source between the IP's blocks
     - Both take their bias from bias_cgm, and core_current its vb4 from the DAC.
     - current row of lna_core and span row of dac_id4, in the sign-off run

Minor items, each done:

- A fixed path to the kit in four files: layout/devices.py, layout/plot.py,
  layout/rules.py and trimlna/gmid.py now require $PDK_ROOT (and $PYTHON_EXE for the
  PCells). Covered by tests/test_rules.py and tests/test_gmid.py with the variable
  unset.
- The sizing script's miss of gm3/(w Cfb) at ff_cold (0.343 against 0.3) is listed
  in the pending list as ``sizing_cfb_corner``, because a larger Cfb costs S11 at
  3 GHz until the core is re-sized.
- The SAR co-simulation test checks the designed cycle count read from the RTL, and
  the search_cycles row alone judges the 64-cycle budget (tests/test_sar_cosim.py).
- The Makefile and the plot script read a run's figures from its values.csv through
  trimlna/runs.py, never from signoff's status lines (tests/test_runs.py and
  tests/test_plots.py).
- The flow bench times setup and hold at both the slow and the fast Liberty corner,
  and each slack row takes the worse of the two (flow run).
- The M4 minimum-length fault now also has a [[fault]] entry on the own row
  ``model_cancellation`` (the model's cancellation at the searched code, 0.8 to
  1.2). On a patched copy the model bench gives 1.56 against 0.99.
- This page and the architecture page speak of the work and cite documents by title.
  The crossings and architecture pages carry figures from the current circuit, each
  naming its run.
- The pending list names the programmable gain step and the fuse-read path, which
  are later work and not built.
- CI time: the trim search is paced by measured settling (37 cycles instead of 55),
  the two-tone step is 20 ps after a convergence run, and the model bench needs no
  reset between codes (failure notes, CI time). The README gives the CPU and wall
  time of the clean-clone run.

The core re-sized around a level-holding bleed
----------------------------------------------

Findings 32 to 34 of the review above, and 42 and 45 to 49 of the review that
followed it, asked for a core whose out holds a designed level at every corner and
crossing. The core now has a PMOS bleed into the cascode node x, sized at its
largest current, and a level loop of its own (cells/level_loop.spice) that holds
RL's drop at vdd/3, with RL at 70 ohm and M4 at half its former gate area
(Architecture, Level loop and bleed). Each finding below names the run that covers
it. *Sign-off run* means ``signoff run signoff/trimlna.toml`` on this design, core
and DAC extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 32
     - Least gain and worst S11 fall at 3 GHz at every corner, with about 270 fF
       of parasitic and drain capacitance on in and 730 fF on out.
     - blocks gain and s11, extracted
     - The bleed carries the part of I_D1 that RL does not, so RL holds the gain
       while the drop stays at vdd/3; M4 at half its gate area unloads out. The
       sizing script prints the capacitance at in, out and x term by term, with the
       wiring from the extracted netlist. Extracted gain is 10.74 to 12.44 dB and S11
       -8.45 to -8.94 dB. The gain aim of 10.4 dB is met; the S11 aim of -8.5 dB
       misses at ss_cold by 0.05 dB, where the limit of -8 dB is met.
     - gain and s11 rows, sign-off run; ``make sizing``
   * - 33
     - The trim does not aim at the linearity peak, and r0 had no sweep behind it.
     - threatens iip3_improvement
     - A forced-code two-tone bench (iip3_code) and ``make codes``, which sweeps it
       at tt, ss_hot and ff_cold with the core and DAC extracted and records
       doc/codes.csv. IIP3 rises with code over the whole DAC at all three corners
       (best code 31, 0.09 to 0.13 dB a code at tt), so r0 is set by S11: at 0.45 the
       searched codes give S11 of -8.45 dB at ss_cold, 0.05 dB from the aim, and each
       code higher costs about 0.03 dB there. The search ends on codes 12 to 19, and
       the DAC base stays at 62 units.
     - ``make codes`` (Datasheet, IIP3 against code); code_low and code_high rows
   * - 34
     - At ff, 1.08 V and 85 C the improvement was 0.23 dB with M2 in triode.
     - blocks the improvement at a crossing
     - The level loop holds out at 2 vdd/3; M2 keeps 180 mV there, and the vbc feed
       is a weak-inversion PMOS whose resistor comes from a length sweep (failure
       notes, vbc feed out of saturation at 1.08 V).
     - ``make crossings``: 8.27 dB at ff, 1.08 V, 85 C and 7.52 dB at ss, 1.08 V,
       85 C with bcs passives
   * - 42
     - The model agreed with the transistors within 2.42 dB of the 3 dB allowed.
     - threatens model_iip3
     - Read on the new design: 2.12 dB at tt and the searched code 16, cancellation
       1.02. The model's best code is 31, and so is the transistors' in the
       forced-code sweep, so no term was added.
     - model_iip3 and model_cancellation rows, sign-off run; ``make codes``
   * - 45
     - A level made from the constant-gm current on rppd scales like RL's own drop.
     - blocks the hot crossings
     - The level is vdd/3 from three equal rhigh units, compared with out/2 from two.
       out sits at 2 vdd/3 within 11 mV on every case (``make margins``).
     - out_level row and the start-up bench's level figures
   * - 46
     - The bleed's largest current sets its size.
     - threatens gain and NF
     - 200 um by 0.5 um, 40 fingers, carrying 1.1 to 4.6 mA over the seven cases on
       paper and saturated with 232 mV at ff, 1.08 V, 85 C; the sizing script prints
       its drain capacitance, output resistance and noise share (0.06 to 0.08).
     - ``make sizing``; ``make margins``
   * - 47
     - A 50 mV margin for M2 lay below where the improvement collapsed.
     - blocks iip3_improvement at ss_hot and the hot crossings
     - M2 and the bleed keep at least 100 mV at every corner and crossing (180 mV
       least, M2 at ff, 1.08 V, 85 C), a new row of ``make margins``. The sink, M4
       and the vbc feed keep 50 mV at the corners but not at ss, 1.08 V, 85 C with
       bcs passives, which stays in the pending list after three attempts.
     - upper_margin and vbc_feed_margin rows of ``make margins``
   * - 48
     - The start-up post read only the supply current.
     - blocks startup as a check of the loop
     - The start-up bench saves rf_out and vbleed; the post prints out's end level
       against 2 vdd/3, which a new row bounds at 6 %, and its settling time. Copies
       with the bleed's gate tied to either rail fail that row.
     - out_level row (0.19 to 0.87 %, sign-off run); faults bleed_gate_to_vdd
       and bleed_gate_to_vss (18 to 32 % and 25 to 50 %); tests/test_startup.py
   * - 49
     - Rollett K near 25 MHz falls as RL rises.
     - threatens the stability row
     - The stability bench runs at codes 0 and 31 on every corner and crossing; K is
       at least 1.15 at the corners and 1.16 at the crossings with Rb at 700 ohm,
       so Rb stays.
     - stability row, sign-off run; ``make crossings``

The level loop is a feedback amplifier of its own. The loop_gain bench breaks it
between the amplifier and the bleed drive, with the real gate network in place,
and two own rows hold its phase margin (66.8 to 78.1 degrees) and crossover (1.11
to 2.51 MHz, at most 3 MHz, well under the 10 MHz where the K row starts) at codes 0
and 31 (sign-off run). M4's gate area was halved against the 40-sample ratio row:
over the 40 samples the trimmed error is 0.04 to 2.94 %, against 5 % (sign-off run).

CI time. The clean-clone ``.ci/run`` ends SIGNOFF PASS in 43 minutes on 8 cores but
takes 280 CPU-minutes, over the 150 that CI is allowed (README, CI time). The 45 trim
searches take 129 of them, about 171 CPU-s each on the re-sized core; this stays
open.

The two-tone benches needed a finer step for the deeper cancellation (failure
notes, Two-tone step too coarse for the re-sized core), and one trim run a finer
cap (Trim run stopped at a slow decision).
