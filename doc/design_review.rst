Design review
=============

The architecture of TheTrimLNA was reviewed before the first circuit, and again by reading
it against the specification. Each finding below names the failing case, how
serious it was, what changed, and the bench, row or test that covers it. Rows are
those of the sign-off configuration; figures quoted come from the runs named in the
README's results table (schematic view).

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
     - M4's gate is coupled from the load tap at k = 0.75, so a loaded output
       silences M4 too.
     - stability row at codes 0 and 31, every corner; planted fault
       ``cg4_from_cascode`` (K falls to 0.55 at tt in a signoff sim run of the stability bench on a patched copy, schematic)
   * - 2
     - Two close high-pass corners in the loop (Cg3 with Rg3, Cfb with 1/gm3) make
       the feedback positive between 10 and 100 MHz.
     - blocks stability
     - Cg3 and Cg4 are 2 pF with 97 kohm (0.8 MHz), and Rb is 500 ohm.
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
     - Holds for the ratio. Still open and listed as row ``held_ratio``: fb follows
       vdd - Vgs3, so I_sink drifts while the constant-gm I_D4 does not.
   * - 2
     - The DAC span of +/-20 % cannot reach r0 at the slow corners.
     - The trim bench at every corner (sign-off run, schematic). With r0 = 0.64 the search ends at code 9
       (ss_hot), 20 (ss_cold), 17 (tt) and 31 (ff_cold), and the ratio row is met
       at all four.
     - The slow corners are reached, because I_D4 is 60 % of I_D3 and the ratio
       moves less with I_sink than the case assumed. Still open and listed as
       ``dac_span``: ff_cold ends on the top code, with no margin.
   * - 3
     - No row checks that replicas, comparator and sampling flip-flop draw nothing
       with TEST low, and a floating OTA output could make the flip-flop conduct.
     - The standby bench: the sensing blocks with their real bias and DAC, TEST low,
       clock running, every corner (sign-off run, schematic). 0.19 uA at tt, mostly the clocked flip-flop.
     - Fixed: own row ``standby`` (at most 1 uA), and the comparator's output is
       held at vss by a NOR with the inverted TEST.
