Architecture
============

TheTrimLNA is a shunt-feedback LNA for 0.4 to 3 GHz on IHP SG13G2, built from
sg13_lv devices and running from 1.08 to 1.32 V over -20 to 85 C. Its IIP3 comes
from a common-source device M4 that pulls on the feedback node with the output
swing and cancels the second-order current of the source follower M3, as in
"Wide-band, high linear low noise amplifier design in 0.18 um CMOS technology"
(Othman et al., IEICE Electronics Express, 2010), sections 2 and 3. The
cancellation holds near one ratio I_D4/I_D3 only, so I_D4 is trimmed on the
tester by a SAR search against replicas of I_D4 and I_D3.

This page describes the design as it now stands. Its bias and trim path replace
those of the first cut, which missed gain, noise and the IIP3 improvement at the
slow corners and drifted with supply and temperature once trimmed (Design review,
Review of the first cut).

Signal path
-----------

::

                    vdd                        vdd_sf (vdd)
                     |                          |
                    RL (rppd)          Rg3     M3 (source follower)
                     |                 vdd --/\/-- g3 --||-- out     (Cg3)
   out <-------------+                          |
                     |                         R3s (rppd)
                    M2 (cascode, vbc)           |
     bleed (vbleed) -+ x                        fb ----||---- in  (Cfb)
   in = rf_in ----- M1                          |    |
                     |                        M5     M4 (positive feedback)
                    vss                  (sink, vb5)  gate g4 --||-- out (Cg4),
                                                |     Rg4 to vb4; source vss_pf
                                               R5
                                                |
                                               vss

M1 converts the input to current and M2 cascodes it into RL. The gain from the
input pin is A = gm1 RL. M3 samples the output through Cg3 and drives the
feedback node fb, which Cfb ties to the input at RF, so the loop sets the input
conductance near g3 (1 + A) - gm4 A, where g3 = gm3 / (1 + gm3 R3s) is M3 with its
source resistor. M4 sees the whole output swing through Cg4 and pulls on fb. Its
second-order current cancels that of M3 when

    gm4' / g3' = ((1 + A) / A)^2,    with g3' = gm3' / (1 + gm3 R3s)^3

The fundamental feedback stays negative as long as g3 (1 + A) > gm4 A, which
needs M4's gm'/gm to be well above M3's. M3 therefore runs at gm/ID near 7 with
R3s, while M4 runs at gm/ID near 9. KCL at fb gives I_D3 = I_D4 + I_sink, so
I_D3 > I_D4 at every code. The design value of I_D4/I_D3 is r0 = 0.45. The
forced-code sweep (``make codes``, core and DAC extracted; Datasheet, IIP3 against
code) shows IIP3 and the improvement rising with code over the whole DAC at tt,
ss_hot and ff_cold, so no linearity peak sets r0; the input match does, because the
positive feedback of a larger I_D4 lowers the input conductance and S11 at 3 GHz
rises by about 0.03 dB a code. At 0.45 S11 at ss_cold is -8.45 dB at its searched
code, within the -8 dB limit and 0.05 dB from the -8.5 dB aim for the extracted core.

M4 takes its gate from the output itself (k = 1). A tap of the load, as first
planned, lowers the swing at M4's gate by k and asks for 1/k^2 more gm4', which
costs the same output capacitance and more positive feedback for the same
cancellation. A shorted output still silences M4.

M3's gate is tied to vdd through Rg3, so fb = vdd - Vgs3 - I_D3 R3s. It moves
with the supply, but no current does: the sink M5 and M4 are both current
sources from the bias, and I_D3 is their sum. At 1.08 V, fb stays near 0.36 V
at code 31, which leaves M4 and the degenerated sink their saturation margin.

rf_in is M1's gate at the bias vb1, reached through Rb. The source is AC-coupled
outside the IP, as on a tester's bias tee. Benches model it as a 50-ohm port
with a 1 nF block.

Level loop and bleed
--------------------

The gain is gm1 RL = (gm/ID)1 x (RL's drop), and the constant-gm bias holds gm1 RL,
so without help RL's drop grows as gm/ID falls when hot: out sank to 513 mV at
ss_hot in the what-ifs, M2 left saturation, and the cancellation, which needs the
whole stack saturated under the two tones, fell with it (Design review, findings 34,
45 and 47). A PMOS bleed from vdd into the cascode node x carries the part of I_D1
that RL does not, and a slow loop sets its gate so that RL's drop stays at vdd/3 at
every corner and crossing. out then sits at 2 vdd/3 (0.72 V at 1.08 V, 0.88 V at
1.32 V), with M2 and the bleed at least 100 mV from the edge.

::

        vdd -- 3 equal rhigh units --> reference = vdd/3
        out -- 2 equal rhigh units --> sense = out/2  (0.15 pF: pole near 20 MHz)
        PMOS pair (tail from vbp), NMOS mirror, 4 pF at control
        control --> NMOS drive --> PMOS diode at vbleed (1/100 of the bleed)
        vbleed --> bleed 200 um x 0.5 um, vdd to x, 2 pF from its gate to vdd

- The level is a ratio of vdd from equal rhigh units, not a drop of the
  constant-gm current on rppd, which would scale exactly like RL's own drop
  (finding 45). The amplifier compares out/2 with vdd/3, so out is 2 vdd/3 within
  the loop's DC error.
- The bleed feeds x rather than out: its drain capacitance (about 150 fF at 200 um)
  then sits on the low-impedance cascode node, where it moves the cascode pole
  gm2/(2 pi Cx) to 8.6 to 11.7 GHz on paper, instead of on out, where it would lower the output
  pole. M2 carries I_RL only, so RL and M2's current fall together.
- The bleed is sized at its largest current, I_D1 less I_RL at ff, 1.08 V, 85 C (4.6
  mA on paper), and stays saturated there with 292 mV on paper and 232 mV on the
  schematic (``make margins``).
- RL is 70 ohm, gm1 RL near 5.7 on paper. With the drop held at vdd/3 the bleed
  carries 1.1 to 4.6 mA over the seven cases and never reaches zero, so the loop
  never rails.
- The loop's bandwidth stays well under the 10 MHz where the Rollett K row starts: a
  dominant pole from 4 pF at the amplifier's output, the bleed's gate pole at 4 to 9
  MHz (2 pF against the diode's 1/gm) and the sense pole at 15 to 31 MHz (sizing
  script).

The sizing script prints the level loop's DC gain, crossover and phase margin on
paper, and the loop_gain bench measures them on transistors with the loop broken at
the amplifier's output and the real gate network in place: phase margin 66.8 to 78.1
degrees and crossover 1.11 to 2.51 MHz at codes 0 and 31 over the four corners (own
rows, sign-off run). The start-up bench
saves rf_out and vbleed, and its post fails unless out settles within 6 % of 2 vdd/3;
copies with the bleed's gate held at either rail fail it.

Bias
----

Every current of the core derives from one constant-gm loop whose two devices
are single fingers of M1 at L = 0.13 um, cascoded by fingers of M2 so that they
sit at M1's drain voltage x. The loop sets the unit's gm near 1/R_ref, with R_ref
an rppd resistor like RL, so gm1 RL = 74 gm_unit RL holds within about 3 % over
the four corners (the sizing script prints 4.75 to 4.90). A loop of long devices, as in the first cut,
let I_D1 swing from 5.5 to 10.3 mA, because M1 at L = 0.13 um does not follow the
long devices' gm.

========  =====================================================  ==================
Output    Made from                                              Current at tt
========  =====================================================  ==================
vbp       PMOS diode of the loop                                 115 uA a branch
vbc       quarter-current diode at M2's density on 7.9 kohm      29 uA
vb1       cascoded two-finger copy of M1 and M2                  230 uA
vb5       one finger of the sink on ten times R5                 75 uA
vb4       I_D4 DAC into one finger of M4                         61 uA at code 16
ibias     comparator tail reference, off with TEST low           10 uA in TEST
========  =====================================================  ==================

The start-up pulls vbp down while vbc is low. It senses vbc and not the loop's
gate node vbn, because vbn floats high with the cascodes off and would release
the start-up before the loop conducts.

The DAC feeds 62 base units and the binary units of the code, each 0.78 uA from
vbp, into M4's reference diode, one finger of M4, so I_D4 = 10 (62 + code) units.
Codes 0 and 31 give I_D4/I_D3 of 0.40 and 0.50.
The sink's reference is one finger of M5 on ten times R5. I_D4 and I_sink thus
come from the same vbp through PMOS mirrors, and their ratio, hence I_D4/I_D3, is
a ratio of device sizes. It holds when the code is kept and the supply or the
temperature moves, and the search ends near code 16 at every corner. What the
trim corrects is mismatch: M4 against its reference finger and the DAC units.

Trim path
---------

With TEST asserted the replicas compare a copy of I_D3 against a copy of 2 I_D4:

- the I_D3 branch is a copy of M3 and R3s feeding copies of M4 and of the sink,
  into ten rppd units in parallel (R3);
- the I_D4 branch is two copies of M4 under a copy of M3, into nine units in
  parallel (R4).

The copies of M3 hold the replica drains at a copy of fb, so the replicas carry
the core's currents at the core's own drain voltages. Each copy is 18 fingers of M3
with R3s scaled to match: the lower density makes up for the 0.3 V less Vds that the
loads and switches leave it, and the copies of fb sit within 5 mV of fb at tt. The branches balance when
2 I_D4 R4 = I_D3 R3, that is at I_D4/I_D3 = r0 = 0.45, set by the ratio of equal
resistor units. Each branch drops 0.25 V, which gives 1.35 mV at the comparator
for one code. PMOS switches between the loads and the copies of M3 open both
branches with TEST low. The comparator (a five-transistor OTA, a mirror gain
stage and a NOR gated by TEST) compares vr3 with vr4, the kit's flip-flop samples
its decision, and the SAR logic waits 10 cycles of the 10 MHz tester clock for the
sensing to start and then sets one bit every 4 cycles, which the settle bench
(``make settle``) shows to be enough at every corner (failure notes, CI time). The logic resets to code 16 and holds its code
while TEST is low, so a part that is never trimmed runs at the nominal ratio.

Budgets
-------

The sizing script (trimlna/sizing.py) prints every budget line at the four
corners and the three crossings (ff at 1.08 V and 85 C with bcs passives, ss at
1.08 V and 85 C with bcs passives, ff at 1.32 V and -20 C with wcs passives) from
the project's gm/ID tables. The main lines at tt and at the worst case, as it prints
them for the circuit on this page (``make sizing``, model):

==========================================  ========  =============  ===============
Line                                        tt        worst          case
==========================================  ========  =============  ===============
I_D1                                        8.3 mA    10.3 mA        ff_hot_low
I_RL, bleed                                 5.7, 2.5  5.7, 4.6 mA    ff_hot_low
RL drop, held by the level loop             0.40 V    0.36 V         1.08 V cases
A = gm1 RL                                  5.76      5.55           ss_hot_bcs
gain at 3 GHz                               12.2 dB   11.7 dB        ss_hot
M1 Vds - Vdsat                              76 mV     60 mV          ff_cold_wcs
M2, bleed Vds - Vdsat                       353, 595  207, 279 mV    ff_hot_low, ss_hot_bcs
M4, sink Vds - Vdsat at code 31             263, 258  100, 95 mV     ss_hot (corners)
                                                      34, 31 mV      ss_hot_bcs
level loop DC gain, phase margin            30, 71    29 dB, 69 deg  ff_cold_wcs, ff_cold
supply power                                12.0 mW   14.3 mW        ff_cold
NF estimate                                 4.18 dB   4.67 dB        ff_hot_low
trim error, 3.2 sigma                       6.1 %                    tt
==========================================  ========  =============  ===============

The sizing script solves the bias loop on the tables and reads its unit current
about 10 % below the transistor operating point, so its currents are a little low
throughout. The benches are the figures: the power bench reads the supply power in
the sign-off run (core and DAC extracted), and ``make margins`` prints Vds - Vdsat of
every stacked device from the schematic's operating point. The paper's misses are
in the pending list, each with the transistors' figure beside it.

Trim error. The search balances I4b = r0 (I4a + I5a) in the replicas, so the core
ratio moves by -(e4b - r0 e4a) + (1 - r0) e5a, where e are the relative current
errors of the copies against the core. The random terms add in quadrature at
3.2 sigma, and half an LSB is added: M4 (27.6 by 0.354 um, half the gate area of
the first core, for less load on out) against its two copies gives 1.54 % sigma,
the copy of M4 in the I_D3 branch 0.80 %, the sink 0.36 % and the comparator
offset 0.40 %. On paper the total at 3.2 sigma is 6.1 %, over the 5 % that the
ratio rows allow, while the 40-sample ratio row, which judges the trimmed error on
transistors, reads the figure given in the datasheet. Core M4's own area is the
largest term, and it cannot grow without loading the output.

Layout. The core and the DAC are drawn, and the sign-off rows simulate them
extracted. In the core's extracted netlist from the sign-off run the wiring adds
about 59 fF on in, 88 fF on fb (mostly Cfb's bottom plate), 74 fF on out and 72 fF
on x, where the bleed's drain joins M1 and M2. Six nets of the extracted core are
touched by capacitors alone and tied to ground through 1e15 ohm: they lie on the
bodies of the six resistors (RL, Rb, R3s, R5, Rg3 and Rg4), which the extraction
leaves apart from the resistors' heads; RL's carries 38 fF to vss and 3.1 fF to out.
They stand in the pending list. The sizing script carries these figures. Between the schematic and the
extracted core this costs about 1 dB of S11 and 0.7 dB of gain at 3 GHz (README,
results). M1 and M2 are interleaved 5 um fingers that share the x junctions, the
bleed and its gate capacitor sit beside RL, and the DAC units with M4's reference
diode form a common-centroid array with dummies.

Tone level. The locked rows use -30 dBm a tone. IIP3 is also printed with
-20 dBm tones, with the improvement and the IM3 slope beside it, because the
cancellation leaves a small cubic term and the slope departs from 3.

Ports
-----

=========  ==========  ==========================================================
Pin        Direction   Function
=========  ==========  ==========================================================
rf_in      input       RF input at M1's gate bias, AC-coupled outside
rf_out     output      RF output into 150 fF
vdd, vss   supply      1.08 to 1.32 V
vdd_sf     supply      M3's drain, tied to vdd on the supply ring
vss_pf     supply      M4's source, tied to vss on the supply ring
en_pf      input       high enables I_D4; TEST forces I_D4 on
test       input       TEST mode: replicas, comparator and mux on, the search runs
clk        input       tester clock, 10 MHz in TEST
rst_n      input       logic reset, active low
code0-4    input       code from the trim logic
cmp        output      sampled comparator decision
atest_sel  input       atest carries vr4 when low, vr3 when high
atest      output      test pad, open with TEST low
=========  ==========  ==========================================================

Trim logic
----------

The trim logic (rtl/trim_sar.sv) sits outside the analog top cell and drives
code0 to code4 from cmp. With test high it runs the SAR search, and with test low
it keeps the code. Production stores the searched code, so the logic also takes it
back after power-up. With test low, scan_in is shifted into a 5-bit register on
every rising clock edge, and a rising edge with load high applies that register to
the code and sends the same six-bit frame (code and end-of-range flag) out on
scan_out. A search always overrides a loaded code. The logic goes through the kit's
OpenROAD flow by flow/run.sh, at 10 MHz with the slow and fast Liberty corners and
a 5 % derate.

========  ==========  ==========================================================
Pin       Direction   Function
========  ==========  ==========================================================
scan_in   input       code to load, MSB first, with test low
load      input       applies the shifted-in code at a rising clock edge
scan_out  output      code and end-of-range flag, MSB first
done      output      high from the end of the search until test falls
========  ==========  ==========================================================

Model
-----

trimlna/model.py is the power series of the core's currents. The input stage, M3
with its source resistor, and M4 each give gm, gm' and gm'' at their bias. The
second-order currents of M3 and M4 at fb are -g3' (1 + k3 A)^2 / 2 and
gm4' (k4 A)^2 / 2 per volt squared at the input, where A is the gain at the tones
and k3 and k4 are the shares of the output that Cg3 and Cg4 pass to the gates. Their
ratio is the cancellation. The cubic sum adds the devices' own gm'' terms and the
second-order products that the feedback returns, and sets IIP3. NF comes from the
noise shares, with M1 and RL referred to the input through the feedback factor
(1 + G rs)^2. The sizing script builds the same model from the gm/ID tables, and the
model bench builds it from DC sweeps and an AC point of the whole circuit at each
code.
