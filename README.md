# TheTrimLNA

TheTrimLNA is a wideband shunt-feedback low-noise amplifier IP for IHP SG13G2,
built from sg13_lv devices only. It covers 0.4 to 3 GHz from a 50-ohm source into
the next stage's gate pair (150 fF), from 1.08 to 1.32 V over -20 to 85 C. Its
linearity comes from a positive-feedback common-source device M4 beside the
source-follower feedback M3: M4 cancels the follower's second-order current, as in
"Wide-band, high linear low noise amplifier design in 0.18 um CMOS technology"
(Othman et al., IEICE Electronics Express, 2010), sections 2 and 3. Because the
cancellation holds only near one bias, I_D4 is trimmed on the tester by a SAR
search against replicas of I_D4 and I_D3.

```
            vdd                                    vdd_sf
             |                                       |
            RL (rppd)                    vdd -Rg3- g3-M3 (source follower) <-Cg3- out
             |                                       |
  rf_out <---+ out                                  R3s
             |                                       |
            M2 (cascode, vbc)          in <--Cfb---- fb ----+---------+
  bleed -----+ x                                     |         |
  rf_in ----M1                                  M5 (sink, vb5)  M4 (vb4 -Rg4- g4 <-Cg4- out)
             |                                       |         |
            vss                                     R5       vss_pf
                                                     |
                                                    vss

  bias_cgm: constant-gm loop of M1 fingers -> vb1, vbc, vb5, vbp
  level_loop: out/2 against vdd/3 -> vbleed, the bleed's gate (RL's drop held at vdd/3)
  dac_id4: 62 base + 31 binary units from vbp -> M4's reference diode -> vb4
  replica -> vr3, vr4 -> comparator -> kit flip-flop -> cmp -> trim logic -> code0..code4
```

## Results

The sign-off run is `make test` on the committed sources, with the core and the
I_D4 DAC simulated from their extracted layouts (capacitance only) and the other
blocks, the level loop among them, from their schematics. The figures below come
from the clean-clone `.ci/run` named under CI time, which ends SIGNOFF PASS. The
schematic run is `signoff sim signoff/trimlna.toml ac sparam noise stability
--schematic`, the whole circuit from its schematics (the drawn core without wire
loads). Corners: tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C), ss_cold (1.08 V, -20 C)
and ff_cold (1.32 V, -20 C). Rows marked open are listed, with their reason, in
`signoff/pending`.

| Row | Limit | View and run | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| Gain, least over 0.4 to 3 GHz (dB) | >= 10 | extracted, sign-off run | 11.67 | 10.74 | 10.99 | 12.44 |
|  |  | schematic, schematic run | 12.45 | 11.64 | 11.87 | 13.11 |
| S11, greatest over 0.4 to 3 GHz (dB) | <= -8 | extracted, sign-off run | -8.94 | -8.64 | -8.45 | -8.75 |
|  |  | schematic, schematic run | -10.40 | -10.39 | -9.97 | -9.82 |
| NF at 1 GHz (dB) | <= 4.5 | extracted, sign-off run | 3.89 | 4.25 | 3.44 | 3.60 |
|  |  | schematic, schematic run | 3.91 | 4.26 | 3.45 | 3.62 |
| Rollett K, least, codes 0 and 31 | >= 1 | extracted, sign-off run | 1.17 | 1.15 | 1.22 | 1.25 |
|  |  | schematic, schematic run | 1.15 | 1.13 | 1.20 | 1.22 |
| IIP3 after trim, -30 dBm tones (dBm) | >= -6 | extracted, sign-off run | 0.30 | 1.61 | -0.57 | 0.23 |
| IIP3 improvement over I_D4 off (dB) | >= 6 | extracted, sign-off run | 6.79 | 7.47 | 7.31 | 6.62 |
| IIP3, code held from 1.2 V and 27 C (dBm, own row) | >= -6 | extracted, sign-off run | as iip3 | 1.41 | -0.57 | 0.55 |
| IIP3, -20 dBm tones (dBm, own row) | >= -6 | extracted, sign-off run | -1.06 | 0.80 | -0.88 | -1.57 |
| Improvement, -20 dBm tones (dB, printed) |  | extracted, sign-off run | 5.23 | 5.34 | 4.27 | 5.61 |
| IM3 slope, -25 to -20 dBm (dB/dB, printed) |  | extracted, sign-off run | 3.37 | 3.14 | 2.97 | 3.59 |
| I_D4/I_D3 error after trim (%) | <= 5 | extracted, sign-off run | 0.98 | 1.62 | 1.17 | 1.24 |
| Untrimmed error at code 16 (%, printed) |  | extracted, sign-off run | 1.11 | 3.62 | 2.05 | 1.40 |
| Code found (own rows) | 2 to 29 | extracted, sign-off run | 16 | 19 | 17 | 12 |
| Held code, I_D4/I_D3 error, worst of four extremes (%, own row) | <= 5 | extracted, sign-off run | 2.75 | 2.93 | 2.93 | 2.59 |
| Search cycles | <= 64 | extracted, sign-off run | 37 | 37 | 37 | 37 |
| Start-up settling (us) | <= 20 | extracted, sign-off run | 7.4 | 8.5 | 9.0 | 6.5 |
| out's level after start-up, from 2 vdd/3 (%, own row) | <= 6 | extracted, sign-off run | 0.44 | 0.87 | 0.31 | 0.19 |
| Level loop phase margin, codes 0 and 31 (deg, own row) | >= 45 | extracted, sign-off run | 71.9 | 78.0 | 71.4 | 66.8 |
| Level loop crossover, codes 0 and 31 (MHz, own row) | <= 3 | extracted, sign-off run | 1.72 | 1.11 | 1.33 | 2.51 |
| Power, TEST low (mW) | <= 15 | extracted, sign-off run | 13.12 |  |  |  |
| Whole chain: search, then IIP3 (dBm) | >= -6 | extracted, sign-off run | 0.33 |  |  |  |
| Sensing blocks, TEST low (uA, own row) | <= 1 | extracted, sign-off run | 0.20 | 0.16 | 0.13 | 0.33 |
| Error after trim with en_pf low (%, own row) | <= 5 | extracted, sign-off run | 0.98 |  |  |  |
| Stretch: IIP3 after trim at tt (dBm) | >= 0 | extracted, sign-off run | 0.30 |  |  |  |
| Stretch: NF at 1 GHz at tt (dB, gates nothing) | <= 3.5 | extracted, sign-off run | 3.89 (open) |  |  |  |
| Model IIP3 against the transistors' at the searched code (dB) | <= 3 | model and extracted, sign-off run | 2.12 |  |  |  |
| Model's cancellation of M3's second-order current at the searched code (own row) | 0.8 to 1.2 | model and extracted, sign-off run | 1.02 |  |  |  |
| Trim logic: setup slack, worse of slow and fast, 5 % derate (ns) | >= 0 | routed, sign-off run | 76.81 |  |  |  |
| Trim logic: hold slack, worse of slow and fast, 5 % derate (ns) | >= 0 | routed, sign-off run | 0.192 |  |  |  |
| Trim logic: detailed-routing violations | 0 | routed, sign-off run | 0 |  |  |  |

The held-code IIP3 row leaves out tt, where the code held from 1.2 V and 27 C is the
code that the iip3 row searches, so its figure is the iip3 row's. Over the 40
mismatch samples at tt the clean-clone run gives a trimmed I_D4/I_D3 error of
0.04 to 2.94 % and an untrimmed one of at most 5.66 %, with M4 at half its former gate
area. The logic bench reports 0 failures and 0 unknown outputs after reset. The flow
bench times the routed logic at both Liberty corners: setup slack 76.81 ns slow,
hold slack 0.192 ns fast.

The whole `.ci/run` on a fresh clone with an empty HOME took 43 minutes 7 seconds on
this machine's 8 cores and 280 CPU-minutes (16,717 s user and 83 s system, measured
with `/usr/bin/time`), on the commit that moved M4's reference diode onto the 5 nm
grid. That is over the 150 CPU-minutes that CI is allowed. Most of it goes to the 45
trim searches, about 171 CPU-s each (129 CPU-minutes in all; the earlier README gave
about 75 s each, measured on another machine, before the core was re-sized), to the two-tone benches (51 CPU-minutes, with the step
held to 10 ps at -30 dBm), to the held-code ratio bench (21 CPU-minutes, whose
operating points each need gmin stepping) and to the model bench (15 CPU-minutes).
`signoff run` ends with one verdict line, and only SIGNOFF PASS is
signed off. The run above ends SIGNOFF PASS for trimlna, lna_core and dac_id4: no
row of the specification fails, and `signoff/pending` holds the project's own open
items, the crossings and the later work.

The flow bench is part of the sign-off run and can run alone as `signoff sim
signoff/trimlna.toml flow` or `make flow`: the trim logic through the kit's OpenROAD
flow, 250 standard cells without the fillers in 3,788 um2. The model bench is part of
the sign-off run too (`signoff sim signoff/trimlna.toml model --corner tt` alone). At
tt the model gives -1.83 dBm at the searched code 16 against the transistors' 0.30 dBm,
an improvement of 4.84 dB, a cancellation of 1.02 and NF of 4.19 dB, and its best
code is 31, as the transistors' is in the forced-code sweep. `make model` prints the
same at every corner, code by code, and `make codes` records the transistors' IIP3
and improvement against code at tt, ss_hot and ff_cold (doc/codes.csv, 221
CPU-minutes, outside CI). The datasheet (doc/datasheet.rst) gives every figure with
min, typical and max, its view and run, the tester procedure, the area and the plots.

Planted faults, each a patch that CI applies to a copy: the logic keeps a trial bit
the wrong way round (caught by the logic bench, 73 failures), Cg4 taken from the
cascode node (caught by the stability row, K of 0.47 at worst), a DAC unit on the
wrong bit line (caught by LVS), M4 drawn at 0.13 um while its reference and
replicas stay at 0.354 um, and the bleed's gate tied to vdd or to vss. The M4 patch
has two entries: the held-code ratio row catches it at 20 to 62 % over the corners,
and the model's cancellation row at 1.37 against 0.8 to 1.2. The bleed patches leave
the bias starting as before and are caught by the out_level row, out's level after
start-up from 2 vdd/3 (18 to 32 % with the gate at vdd, 25 to 50 % at vss, against
at most 6 %). These figures come from the sign-off run's
fault check, with the core from its schematic in the M4 and Cg4 copies and the DAC
extracted.

Outside CI, `make crossings` runs the shortest benches at the crossings of supply,
temperature and passives (results on the Crossings page in doc/), `make margins`
prints Vds - Vdsat of every stacked device at codes 0 and 31 with out's level, the
bleed's current and the level loop's nodes, `make codes` sweeps the forced-code
two-tone bench, and `make settle` measures how long the trim sensing takes to settle
after a code step and after test rises, which sets the SAR's cycle counts.

A few facts the benches rest on:

- The kit's sg13_lv subcircuits compute the junction areas of a schematic device
  themselves. The extracted core gives them per finger from the layout.
- The small-signal and two-tone benches find their code by the SAR rule on
  operating points with test high, then measure with test low. Every bench runs the
  level loop and the bleed's real gate network. The trim and chain
  benches run the SystemVerilog SAR itself in d_cosim (Icarus).
- The noise of a clocked circuit is not simulated: ngspice has no periodic noise
  analysis, and every NF here is from `.noise` with test low and the clock idle.

## Layout

The core (left) and the I_D4 DAC are drawn by gdstk scripts in `layout/` from the
kit's PCells. Both are clean in the kit's DRC and in LVS in their own sign-off
configurations (`signoff/lna_core.toml`, `signoff/dac_id4.toml`, SIGNOFF PASS in
the sign-off run), and `make rules` checks LU.b and the wide-metal spacing with
the project's own scripts.

Areas are the drawn bounding boxes from the sign-off run of each cell's own
configuration.

| Cell | Area | Picture |
|---|---|---|
| lna_core | 19,485 um2 | ![core](doc/lna_core_layout.png) |
| dac_id4 | 5,103 um2 | ![DAC](doc/dac_id4_layout.png) |

## Blocks

| Block | File | Contents |
|---|---|---|
| Core | cells/lna_core.spice, layout/lna_core.py | M1, M2, RL, the bleed PMOS into x with its 2 pF gate capacitor, M3 with R3s, sink M5 with R5, M4, Cfb, Cg3, Cg4, Rb, Rg3, Rg4, bypasses; drawn |
| Bias | cells/bias_cgm.spice | cascoded constant-gm loop of M1 fingers with an rppd reference and start-up; vb1, vbc, vb5, vbp, comparator reference |
| Level loop | cells/level_loop.spice | PMOS-pair amplifier comparing out/2 with vdd/3 from equal rhigh units, 4 pF dominant pole, NMOS drive into a PMOS diode that the bleed mirrors 100 to 1; schematic leaf |
| I_D4 DAC | cells/dac_id4.spice, layout/dac_id4.py | 62 base and 31 binary unit sources into M4's reference diode, enable gating (typed out by trimlna/gen_dac.py); drawn in common centroid |
| Replicas | cells/replica.spice | whole-size copies of M3, M4 and the sink in an I_D3 branch and a 2 I_D4 branch, loads that compare I_D4/I_D3 against r0 = 0.45 |
| Comparator | cells/comparator.spice | five-transistor OTA, mirror gain stage, NOR output held low with TEST low |
| Test mux | cells/test_mux.spice | transmission gates from vr4 and vr3 to atest |
| Top | cells/trimlna.spice | the blocks above, kit buffers on the code lines, kit flip-flop on the decision |
| Trim logic | rtl/trim_sar.sv, flow/ | SAR search, code register, scan shift-out, code load on scan_in and load with TEST low; through the kit's OpenROAD flow by flow/run.sh |

## Pins

| Pin | Direction | Function |
|---|---|---|
| rf_in | input | RF input at M1's gate bias, AC-coupled outside |
| rf_out | output | RF output into 150 fF |
| vdd, vss | supply | 1.08 to 1.32 V |
| vdd_sf, vss_pf | supply | M3's drain and M4's source, tied to vdd and vss on the supply ring; benches read I_D3 and I_D4 here |
| en_pf | input | high enables I_D4; low turns the DAC off and M4's gate to vss. TEST forces I_D4 on |
| test | input | TEST mode: replicas, comparator and mux on, the search runs |
| clk, rst_n | input | tester clock (10 MHz in TEST) and the flip-flop's reset |
| code0 to code4 | input | code from the trim logic |
| cmp | output | sampled comparator decision to the trim logic |
| atest_sel, atest | input, output | test pad carries vr4 when atest_sel is low, vr3 when high, open with TEST low |

Note that ngspice's `.probe` reaches only instances at the top of a deck, so the
supply pins of M3 and M4 are brought out of the top cell rather than tied inside it.

## Tester procedure

1. Power up with rst_n low, then release it. The code is 16.
2. Assert test and run clk at 10 MHz. The logic waits 10 cycles, then decides one
   bit every 4 cycles, MSB first.
3. Read scan_out: five code bits MSB first, then a flag that is high for code 0 or 31.
   The search takes 37 cycles from test rising to done.
4. Lower test. The code is held until the next search or reset. Store it.
5. After each power-up, with test low, shift the stored code in on scan_in (MSB
   first, five clock edges), then hold load high for the next edge. That edge applies
   the five bits, and the code reads back on scan_out.

The datasheet gives the procedure in full.

## Using it

The project needs ngspice 45 with the IHP SG13G2 PDK at `$PDK_ROOT/ihp-sg13g2`,
Icarus Verilog, Python 3, and the sign-off command `signoff`, which judges every row
against the locked limits. On a fresh machine:

- `make run` builds the tables, the logic and the layouts, trims and measures the
  LNA at typical, and prints the rows.
- `make test` is what CI runs: pytest, the sizing script, the own layout rules, `signoff
  run` of every configuration in `signoff/` (the whole circuit over every corner and
  mismatch sample, and the drawn core and DAC alone), and the pending list.

`.ci/run` installs what is missing and calls `make test`. The pages in doc/
(Datasheet, Architecture, Design review, Failure notes and Crossings) explain the
design. `make model` prints the model against code at every corner, and `make plots`
draws the datasheet's plots from `signoff sim` runs.
