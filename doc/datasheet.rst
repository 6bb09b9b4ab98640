TheTrimLNA datasheet
====================

TheTrimLNA is a wideband shunt-feedback low-noise amplifier for IHP SG13G2, built
from sg13_lv devices only. It amplifies 0.4 to 3 GHz from a 50-ohm source into the
next stage's gate pair (150 fF) with one 1.08 to 1.32 V supply over -20 to 85 C.
A cascoded common-source input M1 drives an rppd load, beside a PMOS bleed into the
cascode node whose gate a slow level loop sets, so that the load's drop stays at
vdd/3 and the output at 2 vdd/3 at every supply and temperature. A degenerated source follower
M3 feeds the output back to the input through Cfb and sets the input match. Its
second-order current is cancelled by a positive-feedback device M4 on the same node,
which is what lifts the IIP3. The cancellation holds only near one ratio of I_D4 to
I_D3, so I_D4 comes from a 5-bit current DAC whose code is searched on the tester.
With TEST asserted, replicas of I_D4 and I_D3 and a comparator drive a SAR search in
the trim logic, which shifts the code out for storage. After power-up the stored code
is loaded back through the scan input.

Pins
----

=========== ============= ==========================================================
Pin         Direction     Function
=========== ============= ==========================================================
rf_in       input         RF input at M1's gate bias; AC-couple the 50-ohm source
rf_out      output        RF output, rated into 150 fF
vdd, vss    supply        1.08 to 1.32 V
en_pf       input         high enables I_D4; TEST forces it on
test        input         TEST: replicas, comparator and mux on, rising edge starts the search
clk         input         tester clock, 10 MHz in TEST and for the code load
rst_n       input         logic reset, active low; resets the code to 16
scan_in     input         code to load, MSB first, with TEST low
load        input         applies the shifted-in code at the next rising clock edge
scan_out    output        code and end-of-range flag, MSB first
atest_sel   input         atest carries vr4 when low, vr3 when high
atest       analog output replica voltages for the tester, open when TEST is low
=========== ============= ==========================================================

Performance
-----------

The figures below hold over the four sign-off corners: tt (1.2 V, 27 C), ss_hot
(1.08 V, 85 C), ss_cold (1.08 V, -20 C) and ff_cold (1.32 V, -20 C). Min and max are
over those corners and typical is tt. The view says how each figure was made.
*Extracted* means the sign-off run (``make test``, the whole ``.ci/run`` on a fresh
clone) with the core and the I_D4 DAC simulated from their extracted layouts
(capacitance only) and the other blocks from their schematics. *Schematic* means
``signoff sim signoff/trimlna.toml ac sparam noise stability --schematic``. *Model*
means ``make model`` (the model bench, whose parameters come from block simulations
at each corner). Figures marked open miss the specification's limit and stay in the
pending list with their reason.

================================================== ======== ======== ======== ========== ==========
Figure                                             Min      Typ      Max      Limit      View
================================================== ======== ======== ======== ========== ==========
Gain, least over 0.4 to 3 GHz (dB)                 10.74    11.67    12.44    >= 10      extracted
Gain, least over 0.4 to 3 GHz (dB)                 11.64    12.45    13.11    >= 10      schematic
S11, greatest over 0.4 to 3 GHz (dB)               -8.94    -8.94    -8.45    <= -8      extracted
S11, greatest over 0.4 to 3 GHz (dB)               -10.40   -10.40   -9.82    <= -8      schematic
NF at 1 GHz (dB)                                   3.44     3.89     4.25     <= 4.5     extracted
Rollett K, least, 10 MHz to 20 GHz, codes 0, 31    1.15     1.17     1.25     >= 1       extracted
IIP3 after trim, -30 dBm tones (dBm)               -0.57    0.30     1.61     >= -6      extracted
IIP3 improvement over I_D4 off (dB)                6.62     6.79     7.47     >= 6       extracted
IIP3 after trim, -20 dBm tones (dBm)               -1.57    -1.06    0.80     >= -6      extracted
IIP3, code held from 1.2 V and 27 C (dBm)          -0.57    0.30     1.41     >= -6      extracted
I_D4/I_D3 error after trim (%)                     0.98     0.98     1.62     <= 5       extracted
I_D4/I_D3 error, 40 mismatch samples at tt (%)     0.04              2.94     <= 5       extracted
I_D4/I_D3 error with the code held (%)                               2.93     <= 5       extracted
Code found by the search                           12       16       19       2 to 29    extracted
Search length (clock cycles)                       37       37       37       <= 64      extracted
Start-up settling (us)                             6.5      7.4      9.0      <= 20      extracted
out's level after start-up, from 2 vdd/3 (%)       0.19     0.44     0.87     <= 6       extracted
Level loop phase margin, codes 0, 31 (deg)         66.8     71.9     78.1     >= 45      extracted
Level loop crossover, codes 0, 31 (MHz)            1.11     1.72     2.51     <= 3       extracted
Supply power, TEST low (mW)                                 13.12             <= 15      extracted, tt only
Sensing blocks' current, TEST low (uA)             0.13     0.20     0.33     <= 1       extracted
Whole chain, search then IIP3 (dBm)                         0.33              >= -6      extracted, tt only
================================================== ======== ======== ======== ========== ==========

The figures marked extracted come from the clean-clone ``.ci/run`` named in the
README (SIGNOFF PASS); those marked schematic from the schematic run. At ff_cold the supply power is 16.36 mW (``signoff sim signoff/trimlna.toml power
--corner ff_cold``, core and DAC extracted; 14.3 mW on paper in the sizing script),
and the specification bounds power at typical only, where it is 13.12 mW.

The held-code IIP3 at tt is the iip3 row's own figure, because the code held from
1.2 V and 27 C is the code searched there. The specification's stretch rows gate
nothing. IIP3 after trim at tt is 0.30 dBm against at least 0 dBm (met), and NF at
1 GHz at tt is 3.89 dB against at most 3.5 dB (not met, on the pending list); both
come from the sign-off run with the core and DAC extracted.

The IIP3 figure depends on the tone level, because the cancellation leaves a
residue of higher order. With -20 dBm tones the IM3 slope between -25 and -20 dBm
is 2.97 to 3.59 dB/dB and the improvement is 4.27 to 5.61 dB (extracted, sign-off
run). The IIP3 plot against tone level shows the trend at tt.

The model against the transistors
---------------------------------

The model (trimlna/model.py) is a power series of the core's currents. The bench
``model`` simulates the whole circuit at every code, holds the core's nets at their
bias and sweeps each device's gate by 40 mV either side. A polynomial fit gives gm,
gm' and gm'' of the input stage, of M3 with its source resistor and of M4. An AC
point at 1.5 GHz gives the voltage gain at the tones and the share of the output
that Cg3 and Cg4 pass to the gates (0.96 and 0.94 at tt), which is where most of the
difference from a low-frequency series lies. The same command searches the code and
runs the two-tone transient at it. At tt (the model bench in the sign-off run, core
and DAC extracted) it gives:

========================================= ============ ============================
Figure                                    Model        Transistors
========================================= ============ ============================
IIP3 at the searched code 16 (dBm)        -1.83        0.30
Improvement over I_D4 off (dB)            4.84         6.79 (iip3 bench)
Cancellation of M3's second-order current 1.02
NF (dB)                                   4.19         3.89 (noise bench)
Code of the highest IIP3                  31           31 (forced-code sweep)
========================================= ============ ============================

The model is within 2.12 dB of the transistors against a limit of 3 dB, and an own
row holds its cancellation between 0.8 and 1.2 at the searched code, which catches a
core M4 that no longer matches its reference and replicas. It is pessimistic,
because it is quasi-static at 1.5 GHz and treats Cfb as a short. Its IIP3 rises with
code, by about 0.06 dB a code, as the transistors' does in the forced-code sweep
below (0.09 to 0.13 dB a code at tt), and both put the best code at the top of the
DAC. The model is used for trends and for the budget lines in the sizing script,
never to choose the code.

IIP3 against code
-----------------

``make codes`` runs the forced-code two-tone bench (benches/iip3_code.sp: the iip3
bench's tones, grid, step cap and stop, with the code given and no search) at every
other code and code 31, at tt, ss_hot and ff_cold, with the core and the DAC
extracted, and writes doc/codes.csv. The run took 221 CPU-minutes and is outside CI.
At every corner IIP3 and the improvement rise with code over the whole DAC:

========  ==========  ===============  ==================  =====================
Corner    Best code   IIP3 there       Improvement there   Improvement >= 6 dB
                      (dBm)            (dB)                at codes
========  ==========  ===============  ==================  =====================
tt        31          1.92             8.41                8 to 31
ss_hot    31          2.78             8.63                6 to 31
ff_cold   31          1.28             7.67                6 to 31
========  ==========  ===============  ==================  =====================

The search ends on codes 16, 19, 17 and 12 at tt, ss_hot, ss_cold and ff_cold (6.79,
7.47, 7.31 and 6.62 dB in the sign-off run). The ratio r0 = 0.45 is therefore set by
the input match rather than by a linearity peak inside the DAC: the positive feedback
of a larger I_D4 lowers the input conductance, and with the code forced S11 at ss_cold
rises by about 0.03 dB a code (-8.75 dB at code 8, -8.52 dB at code 16, -8.15 dB at
code 31, from a copy of the sparam bench without its search, core and DAC extracted,
run before vbc's resistor was shortened from 16.6 to 15.08 um; the copy is not part
of the project). At r0 = 0.45 the searched code at ss_cold gives
-8.45 dB, within the -8 dB limit; a higher r0 would buy about 0.07 dB of improvement a
code at the cost of that match. The plot shows the three curves beside the model's at
tt.

Trim logic timing
-----------------

The trim logic goes through the kit's stock OpenROAD flow by ``flow/run.sh`` at a
10 MHz clock, repaired at the slow and fast Liberty corners with a 5 % derate. The
flow bench in the sign-off run times setup and hold at both corners: setup slack is
76.81 ns slow and 78.54 ns fast, hold slack 0.529 ns slow and 0.192 ns fast (reset
removal on rst_n), and there are no detailed-routing violations. The flow extracts one nominal
set of parasitics, which both corners use.

Tester procedure
----------------

1. Ramp vdd to its value with test, load and scan_in low. Hold rst_n low for at least
   two clock cycles, then release it. The code register now holds the nominal code 16.
2. Wait 20 us for the constant-gm bias to settle.
3. Run clk at 10 MHz and assert test synchronously to clk. The SAR waits 10 cycles,
   decides one bit every 4 cycles from the MSB down, then shifts the result out.
   done rises 37 cycles after the rising edge of test.
4. Read scan_out on the five rising clock edges before done rises. The bits are the
   code, MSB first, followed by the end-of-range flag on the sixth. The flag is high
   when the search ended on code 0 or 31, which means the part could not reach its
   design ratio and should be rejected.
5. Release test. The code stays applied while power is on. Store the five code bits
   (in production, the fuses).
6. After each power-up and reset, keep test low and shift the stored code in on
   scan_in, MSB first, one bit per rising clock edge (five edges). Then hold load high
   for the next rising edge: it applies the five bits shifted in before it (the bit on
   scan_in at that edge is not part of the code), and the same six-bit frame (code and
   flag) then shifts out on scan_out for a read-back check.
7. Optionally, with test high, atest carries vr4 (atest_sel low) or vr3 (atest_sel
   high) for a DC check of the replicas.

A search always overrides a loaded code. en_pf low removes I_D4 for characterisation.

Area
----

============================================= ========== ============================
Block                                         um2        Source
============================================= ========== ============================
Core (lna_core), drawn                        19,485     measured on the drawn layout
I_D4 DAC (dac_id4), drawn                     5,103      measured on the drawn layout
Bias, replicas, comparator, test mux          7,000      estimated, see below
Level loop                                    3,300      estimated, see below
Trim logic, routed                            3,788      the flow bench in the sign-off run, 250 cells
============================================= ========== ============================

The estimate for the undrawn analog blocks is four times their gate and resistor
area (1,740 um2 from the netlists), the ratio that the drawn DAC shows. The level
loop adds its MIM capacitors as drawn (4 pF and 0.15 pF, 2,763 um2) to four times its
gate and resistor area (139 um2). The total, about 0.04 mm2 before the top-level
wiring, is dominated by the MIM capacitors (Cfb 9 pF, and Cg3, Cg4, the bleed's gate
and the bias bypasses at 2 pF each).

Plots
-----

Each plot names its run in its title. They are made by ``make plots``.

.. image:: plots/gain.png
.. image:: plots/s11.png
.. image:: plots/nf.png
.. image:: plots/stability.png
.. image:: plots/iip3.png
.. image:: plots/model_iip3.png
.. image:: plots/iip3_code.png
.. image:: lna_core_layout.png
.. image:: dac_id4_layout.png
