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
                 vdd ──┬──────────────┬─────────────────────┐
                      RL1            M3 (SF) ◄─ Cg3 ◄─ out  │
          Cg4 ◄──── tap               │                      │
           │          RL2            fb ──► Cfb ──► in       │
           ▼           │              │                      │
  vb4 ─► M4 gate   out ┴─► rf_out   M4 drain, Rsink          │
                       │                                     │
  rf_in ─► M1 ─ M2 (cascode)                                 │
                                                             │
  bias_cgm ─► vb1, vbc, DAC and comparator references         │
  dac_id4 (5 bits + base) ─► vb4       kit buffers ◄─ code    │
  replica ─► vr3, vr4 ─► comparator ─► kit flip-flop ─► cmp   │
  test_mux ─► atest                                          │
                 vss ─────────────────────────────────────────┘
```

## Results

Figures on the schematic, with junction areas and estimated wire loads, at the
four sign-off corners: tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C), ss_cold (1.08 V,
-20 C) and ff_cold (1.32 V, -20 C). Rows marked open are listed, with their reason,
in `signoff/pending`. Nothing is drawn or extracted yet.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Gain, least over 0.4 to 3 GHz | >= 10 dB | 10.31 | 8.65 (open) | 8.89 (open) | 10.84 |
| S11, greatest over 0.4 to 3 GHz | <= -8 dB | -9.47 | -10.14 | -9.25 | -8.61 |
| NF at 1 GHz | <= 4.5 dB | 4.67 (open) | 5.16 (open) | 4.28 | 4.49 |
| IIP3 after trim | >= -6 dBm | 9.64 | 3.16 | 4.33 | 6.86 |
| IIP3 improvement over I_D4 off | >= 6 dB | 11.78 | 3.62 (open) | 7.78 | 8.14 |
| I_D4/I_D3 error after trim | <= 5 % | 0.29 | 1.42 | 3.61 | 2.78 |
| Untrimmed error at code 16 | printed | 0.46 | 4.43 | 0.78 | 10.42 |
| Code found | | 17 | 9 | 20 | 31 |
| Search cycles | <= 64 | 55 | 55 | 55 | 55 |
| Rollett K, least, codes 0 and 31 | >= 1 | 2.19 | 2.39 | 2.49 | 2.22 |
| Start-up settling | <= 20 us | 8.6 | 9.7 | 8.9 | 8.1 |
| Power, TEST low | <= 15 mW | 14.01 | | | |
| Whole chain: search, then IIP3 | >= -6 dBm | 8.17 | | | |
| Sensing blocks, TEST low (own row) | <= 1 uA | 0.19 | 0.14 | 0.13 | 0.29 |
| Held code, I_D4/I_D3 error, worst of the four supply and temperature extremes (own row) | <= 5 % | 10.98 (open) | 10.42 (open) | 10.42 (open) | 11.48 (open) |

The 40 mismatch samples at tt give a trimmed error of 0.04 to 7.45 % (4 above
5 %, open) and an untrimmed error of at most 3.6 %. The logic bench reports 0
failures and 0 unknown outputs after reset. The figures come from the sign-off run
of `make test` (schematic view, SIGNOFF OPEN), except the held-code rows, which come
from `signoff sim` runs of the benches held_ratio and held_iip3 (IIP3 with the held
code is 0.99 dBm or more at every corner). That run took 29 minutes on 8 cores.

A few facts the benches rest on, each from a run on the schematic at tt:

- The kit's sg13_lv subcircuits computed the junction areas themselves (M1's drain
  junction reads 54 fF in the operating point).
- rppd makes noise in `.noise`: with Rb and Rsink swapped for ideal 500 and 350 ohm
  resistors, the core's NF moves from 3.622 to 3.617 dB.
- The small-signal and two-tone benches find their code by the SAR rule on
  operating points with test high, then measure with test low. The trim and chain
  benches run the SystemVerilog SAR itself in d_cosim (Icarus).
- The noise of a clocked circuit is not simulated: ngspice has no periodic noise
  analysis, and every NF here is from `.noise` with test low and the clock idle.

Only a final line of SIGNOFF PASS from `signoff run` is signed off. The first-cut
circuit ends SIGNOFF OPEN: everything that fails is listed in `signoff/pending`.

## Blocks

| Block | File | Contents |
|---|---|---|
| Core | cells/lna_core.spice | M1, M2, RL1, RL2, M3, Rsink, M4, Cfb, Cg3, Cg4, Rb, Rg3, Rg4, bypasses, wire loads |
| Bias | cells/bias_cgm.spice | constant-gm cell with rppd and start-up, vb1, vbc, comparator reference |
| I_D4 DAC | cells/dac_id4.spice | 62 base and 31 binary unit sources into M4's reference diode, enable gating (typed out by trimlna/gen_dac.py) |
| Replicas | cells/replica.spice | I_D3 and I_D4 replicas at 1/20, loads that compare I_D4/I_D3 against r0 = 0.64 |
| Comparator | cells/comparator.spice | five-transistor OTA, mirror gain stage, NOR output held low with TEST low |
| Test mux | cells/test_mux.spice | transmission gates from vr4 and vr3 to atest |
| Top | cells/trimlna.spice | the blocks above, kit buffers on the code lines, kit flip-flop on the decision |
| Trim logic | rtl/trim_sar.sv | SAR search, code register, scan shift-out |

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
2. Assert test and run clk at 10 MHz. The logic waits 8 cycles, then decides one
   bit every 8 cycles, MSB first.
3. Read scan_out: five code bits MSB first, then a flag that is high for code 0 or 31.
   The search takes 55 cycles from test rising to done.
4. Lower test. The code is held until the next search or reset.

## Using it

The project needs ngspice 45 with the IHP SG13G2 PDK at `$PDK_ROOT/ihp-sg13g2`,
Icarus Verilog, Python 3, and the sign-off command `signoff`, which judges every row
against the locked limits. On a fresh machine:

- `make run` builds the tables and the logic, trims and measures the LNA at typical,
  and prints the rows.
- `make test` is what CI runs: pytest, the sizing script, `signoff run
  signoff/trimlna.toml` over every corner and mismatch sample, and the pending list.

`.ci/run` installs what is missing and calls `make test`.
