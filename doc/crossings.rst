Crossings
=========

The four sign-off corners cover slow and hot, slow and cold at 1.08 V, and fast and
cold at 1.32 V. Three more cases cross the ranges of the specification in ways the
corners do not, and ``make crossings`` runs the shortest bench of each block at
them, outside CI:

============  =======  ========  ======  =========
Case          Process  Supply    Temp    Passives
============  =======  ========  ======  =========
ff_hot_low    ff       1.08 V    85 C    bcs
ss_hot_bcs    ss       1.08 V    85 C    bcs
ff_cold_wcs   ff       1.32 V    -20 C   wcs
============  =======  ========  ======  =========

Slow and cold is the sign-off corner ss_cold already. Each case runs the ac,
sparam, noise, stability, iip3, startup, trim and standby benches once, with the
core and the DAC simulated from their extracted layouts.

Results
-------

The figures below come from one ``make crossings`` run on the current circuit and
benches (`signoff sim sweeps/crossings.toml` of each bench, core and DAC extracted,
two-tone step 20 ps, the 37-cycle search). The run took 740 CPU-seconds, 4.8 minutes
on 8 cores.

=========================  =========  ==========  ==========  ===========
Row                        Limit      ff_hot_low  ss_hot_bcs  ff_cold_wcs
=========================  =========  ==========  ==========  ===========
Gain (dB)                  >= 10      10.28       10.03       11.21
S11 (dB)                   <= -8      -8.24       -8.24       -7.97 (miss)
NF (dB)                    <= 4.5     4.20        4.19        3.35
Rollett K, codes 0 and 31  >= 1       1.31        1.35        1.39
IIP3 (dBm)                 >= -6      -1.69       -0.49       -0.60
IIP3 improvement (dB)      >= 6       0.19 (miss) 1.59 (miss) 6.65
Start-up (us)              <= 20      6.3         6.9         7.9
I_D4/I_D3 after trim (%)   <= 5       1.01        1.74        1.08
Code found                 2 to 29    16          17          11
Standby (uA)               <= 1       0.66        0.16        0.33
=========================  =========  ==========  ==========  ===========

Every block keeps working: the bias starts, the search ends inside the DAC's range
and meets the ratio, and gain, NF and K hold. Three rows miss, and each stands in
``signoff/pending``.

The IIP3 improvement collapses at the two hot cases. ``make margins`` shows why:
at ff, 1.08 V and 85 C the constant-gm loop raises I_D1 so far that M2 sits 46 mV
inside triode (least stacked margin -46 mV at codes 0 and 31), and at ss, 85 C with
bcs passives the least margin is 7 mV at code 31. The distortion of the cascode then
dominates with I_D4 on and off alike. IIP3 itself still meets its row. A mend needs
headroom in the cascode at hot and fast, which the sign-off corners do not yet ask
of the bias.

S11 at ff_cold_wcs misses by the same 0.03 dB as at ff_cold, where Cfb's plates
load the input of the drawn core (failure notes, Drawn core).

NF reads 0.15 to 0.18 dB lower than in the earlier run of this page, because the
noise bench now holds its source resistor at 290 K (failure notes, Noise source at
317 K).

Standby missed at ff_hot_low at first, 1.42 uA, from the leakage of the two replica
switches after they were widened to 200 um. At 0.18 um length they leak 0.42 uA
there, and the row reads 0.66 uA, so the case is mended and stays as a run of the
standby bench in this sweep.
