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
benches (``signoff sim sweeps/crossings.toml`` of each bench, core and DAC extracted,
two-tone step held to 10 ps, the 37-cycle search), with the level loop holding RL's
drop at vdd/3. The run took 2,129 CPU-seconds (35 CPU-minutes, 34 minutes of wall
time on 8 cores shared with other runs).

=========================  =========  ==========  ==========  ===========
Row                        Limit      ff_hot_low  ss_hot_bcs  ff_cold_wcs
=========================  =========  ==========  ==========  ===========
Gain (dB)                  >= 10      11.55       11.13       11.98
S11 (dB)                   <= -8      -8.93       -8.96       -8.67
NF (dB)                    <= 4.5     4.40        4.36        3.50
Rollett K, codes 0 and 31  >= 1       1.16        1.19        1.21
IIP3 (dBm)                 >= -6      3.90        3.30        -1.96
IIP3 improvement (dB)      >= 6       8.27        7.52        5.89 (miss)
Start-up (us)              <= 20      6.6         7.0         7.9
I_D4/I_D3 after trim (%)   <= 5       1.55        1.42        0.74
Code found                 2 to 29    17          20          12
Standby (uA)               <= 1       0.66        0.16        0.33
=========================  =========  ==========  ==========  ===========

Every block keeps working, and the two hot crossings, where the improvement had
fallen to 0.19 and 1.59 dB with M2 in triode, now keep 8.27 and 7.52 dB: the bleed
holds out at 2 vdd/3 and M2 at least 180 mV from the edge there (``make margins``,
schematic).

The improvement misses at ff, 1.32 V, -20 C with wcs passives, by 0.11 dB. The
search ends on code 12 there, the lowest of all cases, and the forced-code bench at
that case (core and DAC extracted) gives 5.89, 6.02 and 6.13 dB at codes 12, 14 and
16: a ratio two codes higher would meet the row, but it would take S11 at ss_cold,
already -8.45 dB at code 17 in the sign-off run, further from the -8.5 dB aim. Two
changes of the core were tried as well (failure notes, Improvement at ff, 1.32 V,
-20 C with wcs passives), and the row stays in ``signoff/pending`` with its figure.

Margins at the crossings (``make margins``, schematic, codes 0 and 31). At ss,
1.08 V, 85 C with bcs passives, fb sits lowest: the sink keeps 37 mV at code 0 and
8 mV at code 31, M4 81 and 17 mV, and the vbc feed 11 mV. At ff, 1.08 V, 85 C the
replica's copy of M3 in the I_D4 branch is 16 mV inside triode at code 31 (87 mV
at code 0). At the searched codes, 20 and 17, the sink keeps 18 mV and M4 39 mV at
the first, and both replica copies of M3 31 to 32 mV at the second; the ratio and
the improvement hold at both, and the failure
notes record the attempts at more room on fb (Room on fb at ss, 1.08 V, 85 C with
bcs passives). These margins stay in the pending list.

Standby missed at ff_hot_low in an earlier run, 1.42 uA, from the leakage of the two
replica switches after they were widened to 200 um. At 0.18 um length they leak 0.42
uA there, and the row reads 0.66 uA.
