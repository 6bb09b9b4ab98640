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
is not a whole number of periods (three periods, 8000 samples at the 5 ps step of
that time, 2000 at the present 20 ps), and the same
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
tables. M4 came out 13 % wider than in the netlist because the tables used 5 um
fingers and the core used 10 um fingers, which carry 13.7 % more current per um at
L = 0.5 um, so the test was kept as an expected failure. When the tables gained a
finger-width axis the test was dropped along with the old width lines, rather than
turned back into a passing one. It is back: the sizing script now takes the
current and gm/ID of M1, M3 and M4 from the schematic at tt and code 15 (margins
bench, ``signoff sim sweeps/margins.toml margins --schematic --corner tt --at
code=15``) and derives each width from the tables at the device's own finger
width. It gives 381.7, 28.6 and 39.0 um against 370, 28.8 and 39 um drawn, within
the test's 10 %.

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

Corner re-balance
-----------------

The entries below were met while the core, bias and trim path were re-balanced
for 1.08 V. Figures are schematic-view results of `signoff sim` runs of the bench
named, unless stated otherwise.

Rows missed at the corners, mended
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The rows left open by the first sign-off run were mended by the new bias and
trim path (TheTrimLNA architecture page, Bias and Trim path):

- Gain at ss_hot and ss_cold. M1 is now biased by a constant-gm loop of its own
  fingers, so gm1 RL stays within 3 % over the corners, and M3's gate capacitance
  at the output fell from about 190 to 75 fF with L = 0.22 um. The ac bench gives
  10.55 to 12.11 dB over the four corners.
- NF. M3 and M4 now run at lower gm (5 to 7 mS each instead of 7 and 8.6 mS),
  because M4 takes the whole output swing and M3 is linearised by a 29.5-ohm
  source resistor. The noise bench gives 3.45 to 4.20 dB.
- IIP3 improvement. The trimmed ratio is r0 = 0.45 and the bias makes the
  cancellation hold at every corner; the iip3 bench gives 6.33 to 7.08 dB.
- Held ratio. I_D4 and the sink now come from the same reference, and fb no
  longer sets a current; the held_ratio bench gives 1.7 % at worst against 11.5 %.

Bias loop that never started
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first start-up bench of the cascoded constant-gm loop ended with the supply
current at 1 uA after both ramps (tt). The start-up sensed the loop's gate node
vbn. With the cascode gate vbc still low, vbn floats high, the sense device
releases the kick, and nothing conducts. The start-up now senses vbc, which rises
only while the loop carries current. The startup bench then gives 6.5 to 9.0 us.

Rollett K below 1 near 25 MHz
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With Rb at 1.5 kohm for a lower noise share, the stability bench gave K = 0.91 at
25 MHz, code 0, tt. At that frequency Cfb (700 ohm) isolates the feedback from the
input, which then looks into Rb alone while the gain is still 12 dB. Rb of 1 kohm
gave 1.06, and 700 ohm gives 1.25 at worst over the corners (ss_hot, code 0), for
0.03 more noise share.

gm/ID tables frozen at one point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Once the tables gained a finger-width axis, every column of the sweep held the
value of the last DC point. ngspice had refused the save line of 1,440 vectors
("save: too many args") and the sweep ran without it. The saves are now split
into lines of 200 vectors, and the generator fails on that message.

Narrow fingers
~~~~~~~~~~~~~~

At L = 0.13 um the kit's models give a 1 um finger 0.59 times the current per um
of a 10 um finger at the same bias (an operating point of both at tt). Tables of
5 um fingers misread M3 (1.8 um fingers) by tens of percent. The tables now have
a finger-width axis of 1, 2, 5 and 10 um, and every replica in the bias and trim
path is a whole finger of the device that it copies.

Replica follower in triode
~~~~~~~~~~~~~~~~~~~~~~~~~~

In the first replica cell the I_D4 branch's copy of fb sat at 0.19 V against
0.52 V in the core (operating point, code 16, TEST high, tt). The load dropped
0.3 V and a 20 um PMOS switch another 0.13 V, which left the follower copy in
triode. The loads now drop 0.25 V, the switches are 100 um wide, and the copies
of fb agree with fb within 20 mV.

Search that lost its vectors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The IIP3 bench reads its tone level and flags with an operating point before the
code search. After that operating point the search's vectors lived in its plot
and vanished at the next one ("&found: no such variable"). The bench now moves
them to the constant plot before the search.

Cancellation short at r0 = 0.4
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With r0 = 0.4 and I_D3 = 1.2 mA the iip3 bench gave 5.4 dB of improvement at tt,
and IIP3 rose with the code at all four corners (a fixed-code sweep, codes 4 to
28). The exploration harness, an ideal-current copy of the bias, had read 6.1 dB
there. The design value is now r0 = 0.45 with I_D3 = 1.3 mA, which moves the
cancellation closer to its peak while S11 at 3 GHz stays below -8.6 dB.

Drawn core
----------

Figures in this section come from `signoff sim` runs of the bench named with the
layout keys of the core and the DAC (extracted, capacitance only), unless stated
otherwise. Where a trial changed the circuit before it was redrawn, the extracted
netlist of that run was edited by hand (the device or resistor named) and the
run's own deck was simulated again in ngspice with it.

Gain and S11 lost to the drawn core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the schematic without wire loads the sparam and ac benches give S11 of -8.87
to -9.59 dB and a gain of 10.65 to 12.18 dB. The first drawing gave S11 of -7.58 dB
(ss_cold) and a gain of 9.89 dB (ss_hot), against -8 and 10 dB. Taking the core's
wiring capacitors out of the extracted netlist gives -8.86 dB at ss_cold, so the
wiring, not the finger-by-finger devices, costs the match. Cfb's bottom plate puts
60 fF on fb (0.54 dB of S11, since Cfb ties fb to the input at RF), and the input
net carries 41 fF (0.34 dB). At the output, the M4 gate through Cg4 costs 0.82 dB of
gain at 3 GHz, M3 through Cg3 0.35 dB and the wiring 0.27 dB. These were tried:

1. The core was redrawn for less wiring: the input gate bus on Metal5, the cascode
   node kept in diffusion and a thin Metal2 line, separate drain straps. Wiring fell
   from 76 to 46 fF on in, 149 to 72 fF on out and 169 to 27 fF on x. S11 is -7.81 dB
   at ss_cold and -7.94 dB at ff_cold, gain 9.93 dB at ss_hot.
2. RL 6 % higher (64.5 ohm) with Rb 510 ohm: S11 -8.09 dB, gain 10.11 dB and NF
   4.27 dB, but the iip3 bench gives an improvement of 5.55 dB at ss_hot against
   6 dB. At ss_hot the larger RL drop leaves M2 about 64 mV of margin against a
   70 mV peak of the two tones. I_D3 10 % higher (sink and DAC currents, R5 80 ohm)
   with RL 6 % higher gave S11 -8.05 dB and gain 10.11 dB, and was not taken
   further for the same headroom.
3. Eight fingers fewer in M1 and M2 with RL 12 % higher: S11 -8.42 dB but gain
   9.64 dB. Cfb of 6 pF instead of 9 pF: S11 -7.91 dB, with S11 at 0.4 GHz up from
   -12.3 to -10.3 dB.

Every trial that met S11 and gain missed the improvement row at ss_hot or lost
gain elsewhere, so the drawn core stays as in trial 1, and rows ``gain`` and
``s11`` stay pending with their extracted figures. The next step is a core with
less capacitance on fb and out for the same cancellation, for example M4 at a
shorter length with its matching made up in the replicas.

Replica copies of fb low at ss_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The margins sweep (``make margins``, schematic) gave the replica copies of M4 and
of the sink 40 and 45 mV of Vds - Vdsat at ss_hot and code 31, against 75 and 62 mV
in the core. The replica followers sit 0.3 V lower in Vds than M3, so their copies
of fb came out 18 to 35 mV below fb. The followers are now 18 fingers of M3 with
R3s scaled to match, and the switches 200 um wide: the copies keep 79 and 84 mV
there, and at tt and code 31 they sit within 5 mV of the core's margins.

Planted stability fault not caught on the drawn core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Once the core was simulated from its layout, the planted fault ``cg4_from_cascode``
no longer moved the stability row (the fault run of `signoff run --only faults`
passed it), because the patch changes the schematic and the rows read the
extracted layout. The patch now also drops the core's layout key in its copy, so
the slip is simulated on the core's schematic.

Replica switch leakage at the hot crossing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Once the replica switches were widened to 200 um, the standby bench gave 1.42 uA at
ff, 1.08 V and 85 C (``make crossings``), of which 1.18 uA leaked through the two
switches. At 0.18 um length they leak 0.42 uA there and the bench reads 0.66 uA,
while their drop at ss_hot and code 31 leaves the replica copies the same margins
(``make margins``).

IIP3 improvement at the hot crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make crossings`` gives an improvement of 0.23 dB at ff, 1.08 V, 85 C and 1.65 dB
at ss, 85 C with bcs passives. The constant-gm loop raises I_D1 when hot and fast
until M2 leaves saturation, so the stack's own distortion sets IIP3 with I_D4 on
and off alike. Not mended yet; the item stands in the pending list, and the
crossings page gives the figures.

vbc feed out of saturation at 1.08 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make margins`` (schematic) gives the PMOS that feeds the vbc diode -59 mV of
Vds - Vdsat at ss_hot and 0 mV at ss_cold. It shares vbp's Vsg with the loop's
mirror, and vbc sits one Vgs above x, so at 1.08 V the device has no room. Its
current falls, and vbc and x fall by about 44 mV, while M1 keeps 67 mV and the
gain row holds on the schematic. A feed with less Vdsat, such as a PMOS mirror of
its own at lower current density, would mend it.

Mended. The feed is now a PMOS of its own in weak inversion (160 um, 1 um), fed
from a copy of the loop current, and vbc's resistor was chosen from a sweep of its
length on the margins bench (schematic, code 16), which trades the feed's room
against M1's, both through x:

=========  =============================  =============================
r_vbc l    vbc feed (mV): tt, ss_hot,     M1 (mV): tt, ss_hot, ss_cold,
           ss_cold, ff_cold               ff_cold
=========  =============================  =============================
16.6 um    170, 32, 87, 304               114, 98, 73, 133
15.08 um   194, 54, 105, 329              93, 79, 56, 110
14.6 um    201, 61, 111, 337              86, 73, 51, 103
14.2 um    208, 67, 115, 344              80, 68, 47, 97
=========  =============================  =============================

15.08 um gives the largest of the two devices' least margins over the four
corners (54 mV). At ss, 1.08 V, 85 C with bcs passives the feed keeps only 11 mV
at every length swept here (23 mV at 14.2 um); that crossing stays in the pending
list.

Merged fingers read too little input capacitance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

To shorten the trim bench, the extracted core's parallel fingers were merged into
multi-finger devices. S11 then read -9.78 dB at ss_cold against -7.81 dB finger
by finger. An ac test of M1 alone at its bias gave 450 fF finger by finger, 446 fF
for the schematic device and 305 fF merged: with the extracted areas given
(pre_layout=0) the kit's model removes its estimated overlap, and its fringe term
is divided by the finger count. The merge was dropped, and the sign-off keeps the
finger-by-finger netlist that `signoff extract` writes.

Ideal capacitors in the standby bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The standby bench stood in for the core's bias bypass capacitors with ideal 2 pF
capacitors, where the kit has cap_cmim. They are now cap_cmim of the core's size;
the row moved by less than 0.02 uA (`signoff sim` of the standby bench at every
corner, schematic of the sensing blocks).

Model against the transistors
-----------------------------

The first model bench fitted each device's power series from DC sweeps and took the
feedback gates as shorted to the output. At tt (``signoff sim signoff/trimlna.toml
model --corner tt``, core and DAC extracted) it gave -2.89 dBm against the
transistors' 0.70 dBm, 3.59 dB apart, and an improvement of only 0.4 dB. Three
things were missing, each found by comparing the model's terms with the circuit:

- Cg3 and Cg4 pass only 0.96 and 0.91 of the output to the gates at 1.5 GHz, against
  the gates' own capacitance, and the gain at the tones is 4.24 against 4.75 at low
  frequency. Both come from an AC point at each code now, so M4's share of the
  cancellation falls from 1.16 to 0.99. The error fell to 2.60 dB.
- The far end of Rb and the cascode gate sit behind the bias branches at DC, so the
  sweep read Rb as 1155 ohm. Holding vb1 and vbc at their bias (as their bypass
  capacitors do at RF) gives 697 ohm.
- With I_D4 removed the follower carries the sink current alone. The model's
  improvement now uses a follower swept at that bias, which gives 4.62 dB against the
  transistors' 6.62 dB.

The model is now 2.38 dB from the transistors. What remains is the quasi-static
treatment of Cfb and of the difference and sum frequencies. The model's IIP3 still
rises with code, so its best code is 31 while the search ends on 15.

Looser tolerance in the trim bench
----------------------------------

To shorten CI, the trim bench was given ``reltol=1e-3`` of its own. At tt and over
15 mismatch samples the codes and errors matched the run at 1e-4 to 0.0001
percentage points, and each run took 15 % less time. In the whole sign-off run two
of the 40 samples then stopped with "timestep too small" 1.1 us into the transient,
so the bench keeps the configuration's 1e-4.

Trim searches set the CI time
-----------------------------

The whole sign-off run took 74 minutes on the 8 cores of an earlier machine against
the 30 aimed at, of which the 45 trim searches took 16,500 CPU-seconds (70 minutes
and 13,700 CPU-seconds in the next run of the same benches). A 2 us copy of the tt
search (core and DAC extracted), run by hand with ``.option acct`` on one thread,
took 90 s for 2196 accepted and 775 rejected time points, with 85 % of the points within 5 ns of a clock edge: the kit
flip-flop that samples the comparator switches in about 20 ps, and at the kit's
``reltol=1e-4`` that takes about 25 steps of 8 ps and 20 more while the step grows
back. Device evaluation took 90 % of the time, and the extracted DAC holds 312 of
the run's 600 transistors.

- Ending the transient at 7 us with a 10 ns step cap saved the idle time after the
  search (the cap itself costs little: without it the step is held to the 1 ns
  print step and the copy took 3725 points).
- A breakpoint-free clock (a tanh of a sine with 1 ns edges) in place of the pulse
  source gave 2200 points against 2196: the corners of the pulse are not what sets
  the steps.
- A looser tolerance failed earlier (above).

What is left is about 9 % from starting the search earlier and ending the window
sooner, which did not close the gap on that machine. On the present machine, which runs
the trim deck 2.2 times faster, the whole run on a fresh clone took 28 minutes 58 seconds
and, after the gm/ID lookup was made to keep each table entry's curves (the sizing
script went from 59 s to 11 s with the same output), 29 minutes 24 seconds: within the
30 minutes, with the trim searches still over half of the CPU time. The figure is
stated in the README.

Checks that passed dead records
-------------------------------

Figures in this section come from `signoff sim` runs of the bench named at the
corner named, with the core and the DAC extracted, and from the tests named.

Start-up post. The post measured settling against the record's own final current,
so a current flat at 1 nA of leakage counted as settled from the start, gave 0 us
and passed, and a test asserted that result. The final supply current must now
reach 4.6 mA, half of the typical 9.2 mA, and the record must begin with the supply
below 10 % of vdd and the current below that level, so a current already at its
working level before the supply rises fails too. The start-up bench ends at 10.53,
9.31, 7.89 and 12.04 mA at tt, ss_hot, ss_cold and ff_cold. The flat-leakage case
is now a test that must fail (tests/test_startup.py).

Two-tone post. The spectral floor was the median of the spectrum, which is zero for
a flat record, so every tone cleared the 10 dB margin and an IM3 of zero gave an
infinite IIP3. The post also took whatever single vector a file held and checked
only that the record held three periods. It now fails on a floor that is not above
zero, a tone within the rounding of the record (1e-12 of its peak), and any level
that is not finite. It reads v(rf_out) by name unless told otherwise, and the iip3
and chain decks print their stop time (tone_stop), at which every record must end.
Tests cover a flat record, a record of v(rf_in), records cut at 3.2 periods and NaN
levels (tests/test_measure.py).

Measurements inside decks. The measuring lines lived inside each bench with no test
of their own, and two of them passed a dead run: an ngspice ``meas avg`` over a
window that the record never reaches gives 0, so a power or standby run that stopped
early printed 0 mW or 0 uA, which meets both maximum limits. The ratio and span lines
divided by currents that nothing checked. Each measuring block (noise figure, power,
held ratio, standby, DAC span, core current and the trim deck's error, cycle count
and code) is now an include file read by its bench and by a known-answer deck that
pytest runs in plain ngspice (tests/test_decks.py and tests/test_trim_deck.py).
Power and standby check that the record reaches the end of its window, the ratio,
span and current lines print nothing unless their currents flow the expected way,
and the trim block needs done to rise and every code line at a rail. Every bench
printed the same figures at tt after the move.

Noise source at 317 K. The known-answer noise deck showed that ngspice 45 gives a
resistor written with ``temp=16.85`` the thermal noise of 317 K (the value plus
300.15 K) at any circuit temperature, so the noise bench read F high by 27/290. The
noise include now holds the source resistor at 290 K with a ``dtemp`` taken from
an operating point, and a strict expected failure keeps the ``temp=`` form as a
listed miss. NF falls by 0.17 dB: 3.70 dB at tt against 3.87 dB before (noise bench
at each corner, extracted: 3.70, 4.03, 3.25 and 3.45 dB).

Ideal bias in the drawn cells' benches. core_current.sp and dac_span.sp fed their
cell from ideal current sources sized from the bias branches, so their bias never
moved with process, supply or temperature as the IP's does, and an ideal source
stood between blocks. Both now take their bias from the bias cell, and core_current
takes vb4 from the DAC at code 16, with the bias cell and the DAC on a supply of
their own so that the row still reads only the drawn core. The core's current now
moves with the bias: 9.90, 8.75 and 11.33 mA at tt, ss_hot and ff_cold, against
9.89, 9.70 and 10.03 mA with the ideal sources. The span reads 1.4996, 1.4994 and
1.4997 against 1.45 to 1.55.

CI time
-------

Two-tone time step. Each iip3 run made up to three 53.3 ns transients at 5 ps
steps. Convergence runs of the iip3 bench at tt, ss_hot and ff_cold show that 20 ps
steps stay within 0.05 dB of 5 ps at -30 dBm and within 0.08 dB at -20 dBm, while
40 ps steps miss by up to 0.7 dB:

=====  ========  =======  ========  ===========  ==========
Step   Corner    IIP3 on  IIP3 off  Improvement  CPU s
=====  ========  =======  ========  ===========  ==========
5 ps   tt        0.703    -5.917    6.620        713
20 ps  tt        0.736    -5.881    6.617        275
40 ps  tt        0.650    -5.775    6.424        169
5 ps   ss_hot    1.878    -4.688    6.566        734
20 ps  ss_hot    1.886    -4.643    6.529        307
40 ps  ss_hot    1.906    -4.525    6.432        190
5 ps   ff_cold   1.359    -5.813    7.172        707
20 ps  ff_cold   1.380    -5.789    7.169        285
=====  ========  =======  ========  ===========  ==========

IIP3 in dBm and improvement in dB at -30 dBm tones, CPU seconds of the whole bench
at one corner (three runs). The bench now steps at 20 ps. The 13.3 ns of settling
before the three analysed periods stays, because 10 ns moves the improvement by
0.08 dB at ss_hot and 6.7 ns by 0.2 dB. The held-code row leaves out tt, where its
transient repeats the iip3 row's, and the model bench runs its two tones at 20 ps too.

Trim search paced by measured settling. The SAR waited 8 cycles and spent 8 cycles
on each bit, and the trim deck ran 7 us with the kit flip-flop switching at every
clock edge. The settle bench (``make settle``, sweeps/settle.toml) steps the code
lines through the kit buffers with the real bias:

========  ====  =========  ============  =============  ==============
Corner    Trip  LSB (mV)   Code step,    Code step,     Start, en_pf
          code             1/2 LSB (ns)  1/4 LSB (ns)   high, low (ns)
========  ====  =========  ============  =============  ==============
tt        15    1.63       122           161            153, 681
ss_hot    18    1.50       120           237            181, 842
ss_cold   15    1.36       112           112            59, 1016
ff_cold   12    1.77       65            65             106, 511
========  ====  =========  ============  =============  ==============

"Settled" means the replica difference within a quarter LSB of its final value and
the decision changed for the last time. The SAR now waits 10 cycles, so the slowest
start (en_pf low at ss_cold, where the DAC starts from off) is over 1050 ns after
test rises, before the MSB trial is sampled, and it decides a bit every 4 cycles,
which leaves 298 ns between a code edge and its sampling edge, enough for a quarter
LSB at every corner. Three cycles would leave 198 ns, short of the 237 ns at ss_hot.
The search takes 37 cycles instead of 55, and the trim deck stops at 4 us as done
rises. A trim run at tt takes 72 to 79 CPU-s instead of about 128 s, and over 8
mismatch samples at tt the trimmed error stays at or below 2.79 %.

The untrimmed error is now read with test high at code 16, in the three cycles
before the bit-3 trial. Before test rises the DAC is still leaving the state in
which the operating point left it: at tt the core reads I_D4/I_D3 of 0.440 at 0.25
to 0.45 us against 0.4487 once settled.

Model bench. The model bench changed the code by ``alterparam`` and a ``reset``
before each of its 32 operating points, and each reset set up the extracted netlist
again. It now alters the code sources in place, with the same figures to the last
printed digit, and takes 174 CPU-s at tt instead of 331 s with the 20 ps tones
(``signoff sim signoff/trimlna.toml model --corner tt``, core and DAC extracted).

With these changes the whole ``.ci/run`` on a fresh clone took 14 minutes 29 seconds
on 8 cores and 93 CPU-minutes, against 29 minutes and 209 CPU-minutes before.

Chain bench at 20 ps. The chain bench keeps its step near 4 ps during the tones with
an idle PWL whose corners are breakpoints every 20 ps. With corners every 100 ps and
a 20 ps print step it ran in 125 CPU-s instead of 197 s at tt, but read IIP3 of
-2.33 dBm against 0.69 dBm, so the chain bench keeps its pacing and its 5 ps step.
It runs once, at tt.

Two-tone step too coarse for the re-sized core
----------------------------------------------

Cause. The two-tone benches let the simulator step up to their 20 ps print step. On
the core re-sized around the bleed the cancellation leaves IM3 near 58 dB under the
tones, and at that depth the step pattern, which the tolerance sets, reaches the
IM3 bins: the forced-code bench at tt, code 16, gave an improvement of 6.22, 4.76,
5.69 and 6.13 dB at reltol 1e-4, 1e-5, 1e-6 and 1e-7. The convergence runs of the
earlier core (CI time, below) had IM3 about 8 dB higher and did not see it.

Fix. The benches keep their 20 ps grid for the record but hold the simulator's own
step to 10 ps (``tone_max_step`` in the iip3 and iip3_code benches, and in the model
bench). Forced-code bench on the schematic, improvement in dB:

=========  ====  ==============  ==============  ==============  ==============
Corner     Code  20 ps, 1e-5     20 ps, 1e-6     10 ps, 1e-4     2.5 ps, 1e-6
=========  ====  ==============  ==============  ==============  ==============
tt         16    4.756           5.691           6.216           6.217
tt         28    5.208           6.689           7.372           7.373
ff_cold    14    -               -               6.131           6.128
ff_cold    16    4.973           6.133           6.322           6.319
ff_cold    28    5.242           6.570           7.358           7.354
=========  ====  ==============  ==============  ==============  ==============

At 5 ps the figures at tt agree with 2.5 ps to 0.001 dB at reltol 1e-4, 1e-5 and
1e-6, so with the step held the tolerance no longer matters. A two-tone run costs
about twice its earlier CPU time; the CI time is in the README.

Room on fb at ss, 1.08 V, 85 C with bcs passives
------------------------------------------------

Cause. fb = vdd - Vgs3 - I_D3 R3s, and the bleed, which holds out, does not move
it. At 1.08 V and 85 C on slow devices with bcs passives Vgs3 is at its largest,
and the margins bench (schematic) reads the sink 19 mV and M4 41 mV from the edge at
the searched code 19, and the vbc feed 11 mV, against the 50 mV that the stacked devices keep
elsewhere. The crossing's improvement holds all the same: 8.37 dB at the searched
code 19 (iip3 bench, schematic).

Attempts. Each on a copy of the schematic, with the replicas and references changed
alike (the sink's degeneration with its reference resistor in the bias); margins bench at the crossing at code 19, iip3 bench at the crossing and at
tt, NF at tt (noise bench):

=======================================  ======  ======  =======  ===========  ======
Copy                                     fb      M4      sink     Improvement  NF tt
                                         (mV)    (mV)    (mV)     (dB), tt,    (dB)
                                                                  crossing
=======================================  ======  ======  =======  ===========  ======
as built                                 303     41      19       6.41, 8.37   3.91
R3s halved (14.7 ohm)                    320     59      37       3.48, 4.41   4.03
sink degeneration and reference          302     40      56       6.50, 8.41   4.01
halved (50 ohm)                        
M3 twice as wide (57.6 um, 32 fingers)   388     127     104      3.05, 3.09   4.16
=======================================  ======  ======  =======  ===========  ======

What it shows. Any change that lowers Vgs3 or M3's degeneration gives fb room but
makes M3's second-order current larger than M4 can cancel at r0: the improvement
falls to about 3 dB at every case. Halving the sink's degeneration gives the sink
its 50 mV but leaves M4 at 40 mV and adds 0.1 dB of NF, for no gain in the
improvement. The crossing keeps the design as built, and its
margins stay listed in the pending list with these figures.

Improvement at ff, 1.32 V, -20 C with wcs passives
--------------------------------------------------

Cause. At this crossing the search ends on code 12, the lowest of all cases, and the
improvement is 5.89 dB against 6 (``make crossings``, core and DAC extracted). Fast
cold devices with the high wcs RL give the largest gain, 5.9 on paper, so M3's own
third-order term, which the cancellation of second-order currents does not touch,
weighs most here (the sizing script's cubic terms).

Attempts, each on a copy; the iip3 bench at this crossing, the forced-code bench for
the codes above the search. The sink's degeneration was halved with its reference
resistor in the bias, so that the sink keeps its current:

===========================================  ====  ===========  ==========================
Copy                                         Code  Improvement  Cost
                                                   (dB)
===========================================  ====  ===========  ==========================
as built, schematic                          12    5.37         -
R3s one third larger (39.3 ohm), schematic   12    3.22         sink 7 mV at ss_hot_bcs
sink degeneration halved, schematic          14    5.45         NF at tt +0.10 dB
code forced two higher, extracted            14    6.02         S11 at ss_cold further
                                                                from the -8.5 dB aim
code forced four higher, extracted           16    6.13         as above
===========================================  ====  ===========  ==========================

As built, the extracted core gives 5.89 dB at code 12. What it shows: only more
I_D4 lifts the improvement here, about 0.07 dB a code, and r0 is already at the
highest ratio that S11 allows at ss_cold (the forced-code sweep on the Datasheet
page). The row stays in the pending list with its figure.

Trim run stopped at a slow decision
-----------------------------------

Cause. In the sign-off run one of the 40 mismatch samples at tt (sample 36) stopped
with "timestep too small" at 3.01 us, 60 ns after the search's fourth decision, so
the ratio_mismatch row had no value. The same deck run again stopped at the same
time with ``trtol=1`` and with ``maxord=2``.

Fix. The trim bench caps its step at 5 ns instead of 10 ns. Sample 36 then runs to
its end, code 22 with 0.16 % error after trim, in about the same time as the 10 ns
run took to reach its stop (116 s against 95 s to 3.01 us, the same machine).

Operating points at ss_cold that need the transient fallback
------------------------------------------------------------

In the sign-off run the first operating point of the code search at ss_cold (1.08 V,
-20 C) fails ngspice's gmin and source stepping and converges only by its transient
fallback, in the sparam and iip3 benches and in the held-ratio bench at 1.08 V and
-20 C; signoff notes that a node may then float or be unsettled. Every other
operating point converges by gmin stepping. The figures of those runs agree with
their neighbours (code 17, as the noise and ac benches at ss_cold find directly),
and the start-up bench, which ramps the supply, settles at ss_cold in 9.0 us with
out within its window. The cause is not found yet: a nodeset on the level loop's
nodes took source stepping out of a held-ratio run at tt but left gmin stepping in
every operating point.

CI time on the re-sized core
----------------------------

Cause. The clean-clone ``.ci/run`` on the re-sized core ends SIGNOFF PASS in 43
minutes on 8 cores, but takes 280 CPU-minutes (16,717 s user, /usr/bin/time) against
the 150 allowed. From the run folders' times: the 45 trim searches 129 CPU-minutes
(about 171 s each, 138 s for one tt run alone on the same machine with the other
cores idle), the two-tone benches 51, the held-code ratio bench 21, the model bench
15, the two bleed faults 16. A tt trim run with the level loop replaced by a fixed
gate voltage takes the same 133 s, so the loop is not the cost; KLU instead of the
default solver saves 10 %, and the 5 ns step cap costs 5 %. Every operating point
of the code searches needs gmin stepping, and the first at ss_cold source stepping
or the transient fallback.

Not mended yet; it stands in the pending list as ``ci_cpu_time``.

M4's reference diode off the drawing grid
-----------------------------------------

Cause. M4's length went to 0.354 um with its half gate area. The core's layout
script draws gate lengths on the 5 nm grid (0.355 um), but the DAC's script handed
0.354 um to the MOS PCell, which rounds down to 10 nm, so the reference diode was
drawn at 0.35 um and LVS of dac_id4 failed (1.1 % short, over LVS's 1 %).

Fix. Both layout scripts take the length through one on-grid helper in
layout/devices.py; dac_id4 is SIGNOFF PASS again (``signoff run signoff/dac_id4.toml``
and the clean-clone run).

Level loop's node read by the wrong name
----------------------------------------

Cause. The margins bench read the level amplifier's output as
``xdut.xlevel.xamplifier.control``. ngspice names a net after the highest level at
which it is a port, here ``xdut.xlevel.control``, so the expression failed, and with
it the whole print line that also carried the vbc feed's margin: ``make margins``
printed no vbc feed figure, with no error.

Fix. The bench reads ``xdut.xlevel.control``, and ``make margins`` now has rows on
the vbc feed's margin and on M2's and the bleed's, so a figure that goes missing
there leaves its row unmeasured.

Bleed faults reported as errors, not caught
-------------------------------------------

Cause. The start-up post stopped with an error when out ended outside its window.
The sign-off's fault check counts a planted fault as caught only when a row goes
from met to missed, and a post that gives no value is an error, so neither bleed
fault was caught.

Fix. The post prints out's end level against 2 vdd/3 whenever the records are
sound, and an own row, out_level, bounds it at 6 %; it still stops on a record that
is cut short, lacks out, or holds a bias that never starts. Both faults are caught
by out_level in the clean-clone run (18 to 32 % and 25 to 50 %).
