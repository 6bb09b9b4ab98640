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

Figures at the typical corner (tt, 1.2 V, 27 C), schematic view with junction
areas and estimated wire loads, from `make run` (one `signoff sim` run of each
bench at tt). Every corner and the 40 mismatch samples are run by `make test`; the
rows not met there are listed in `signoff/pending`.

RESULTS_TABLE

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
