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
