Design failures
===============

Each entry gives what failed, why, and what was changed. Figures name the run that
showed them. All are schematic-view results at tt unless stated otherwise.

Bias nodes not at RF ground
---------------------------

The first whole-circuit two-tone run showed the circuit with I_D4 disabled as more
linear than with it enabled, and the gain 1.5 dB below the core alone with ideal
bias sources. The gate of the cascode (vbc) and the far end of Rb (vb1) were fed
only by their bias branches, so at RF they sat behind about 1 kohm and the input
match and cascode both moved. A 2 pF MIM bypass on each (inside the core) fixed it.

Single-stage comparator cannot reach a logic low
------------------------------------------------

With the replica voltages at vdd - 0.15 V the OTA's tail node sits at 0.8 to
0.85 V, and the OTA output cannot fall below it. At vdd = 1.32 V that is above the
flip-flop's threshold, so a five-transistor OTA alone never gave a low decision. A
PMOS mirror gain stage and a NOR with the inverted TEST now follow the OTA. The
NOR's pull-down holds the output at vss with TEST low.

Whole-period window for the two-tone figures
--------------------------------------------

Early sizing runs read IIP3 from a 2667-sample window at 5 ps, which is not a whole
number of 13.33 ns periods. Leakage of the fundamentals into the IM3 bins made the
improvement look like 3 to 4 dB. The measurement code now refuses any window that
is not a whole number of periods (three periods, 8000 samples), and the same
circuit reads 9.5 dBm with I_D4 on and -2.2 dBm off.

Two drivers on the test pin
---------------------------

The first trim run never started the search: the static test source of the
small-signal fixture and the trim bench's own test drive were both on the pin
through 1 kohm each, so test sat at vdd/2. The static source moved to the include
that only the small-signal benches use.

Step control of the chain bench
-------------------------------

The chain bench needs nanosecond steps for the 7 us search and picosecond steps for
the tones. Holding the step with a breakpoint every 2.5 ps made ngspice take about
0.5 ps steps and the run passed 9 CPU-minutes. Breakpoints every 20 ps give steps
near 4 ps once the tones start, and the search keeps its 2 ns step.

Noise figure above 4.5 dB at typical
------------------------------------

The noise bench gives 4.68 dB at 1 GHz (code 17, whole circuit). The IIP3 peak sits
near I_D4/I_D3 = 0.64, far above the 0.23 of the architecture's budget (TheTrimLNA architecture, Budgets), so M4 carries about 1.2 mA and gm4
is about 8.6 mS against the budgeted 3 mS. The sizing script puts M4's noise share at
0.43 against the budgeted 0.15. Three attempts on the core alone (ideal bias sources
at the whole circuit's bias voltages, tt, NF from .noise and IIP3 from three whole
periods, -30 dBm a tone) show the trade against the IIP3 improvement. With M4 off
the same core reads NF 3.62 dB and IIP3 -2.48 dBm.

.. list-table::
   :header-rows: 1

   * - Attempt
     - I_D4
     - NF
     - IIP3
     - Improvement
   * - M4 60/0.5 um, Rsink 350 ohm (as built)
     - 1.25 mA
     - 4.66 dB
     - 5.98 dBm
     - 8.5 dB
   * - M4 30/0.5 um, Rsink 350 ohm
     - 0.93 mA
     - 4.37 dB
     - -0.55 dBm
     - 1.9 dB
   * - M4 60/0.5 um, Rsink 540 ohm
     - 1.27 mA
     - 4.47 dB
     - 1.45 dBm
     - 3.9 dB
   * - M4 150/0.5 um (higher gm/ID), Rsink 350 ohm
     - 0.66 mA
     - 4.43 dB
     - 2.70 dBm
     - 5.2 dB

None meets NF of 4.5 dB and an improvement of 6 dB together, so the circuit keeps the
first line. The row stays on the pending list. The next step is to lower M1's and
Rb's shares (0.42 and 0.10 in the budget) so that M4's share fits.

Start-up close to its limit at ss_cold
--------------------------------------

The start-up bench settled in 19.6 us at ss_cold after the fast ramp, against 20 us.
The input's DC level must charge the external 1 nF block through Rb, and vb1 was fed
by 80 uA only, so the input crawled up for about 7 us. The vb1 branch now carries
320 uA (a 1/25 replica of M1), which costs 0.3 mW.

M4 width against the gm/ID tables
---------------------------------

The sizing test compares the widths in the core with those derived from the gm/ID
tables. M4 comes out 13 % wider than in the netlist because the tables use 5 um
fingers and the core uses 10 um fingers, which carry 13.7 % more current per um at
L = 0.5 um. The test stays in as an expected failure until the tables gain a finger
width axis.

Rows missed at the corners of the first sign-off run
----------------------------------------------------

The first whole sign-off run (schematic, all four corners and 40 mismatch samples)
left these rows open. None is mended yet, and each stays on the pending list.

- Gain is 8.65 dB at ss_hot and 8.89 dB at ss_cold against 10 dB. M1's gm falls at
  the slow corner while RL grows less, so A = gm1 RL drops from 4.1 to about 3.4, and
  the output pole takes the rest at 3 GHz.
- The IIP3 improvement is 3.62 dB at ss_hot against 6 dB. The search stops at code 9
  there, and with the hot threshold the best cancellation sits at another ratio than
  r0 = 0.64.
- Four of 40 mismatch samples end above 5 % after trim (worst 7.45 %), while the
  untrimmed error stays below 3.6 %. The 1/20 replicas mismatch against the core
  more than the core mismatches against its own DAC, so the search adds error. The
  replicas need more area or a larger scale.
- With the code held from a 1.2 V and 27 C search, I_D4/I_D3 moves by up to 11.5 %
  at the supply and temperature extremes, because fb follows vdd - Vgs3.
