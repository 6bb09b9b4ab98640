* TheTrimLNA trim replicas: I_D4 and scaled I_D3 at the core's own terminal voltages
.subckt replica vdd vss vb4 test vr3 vr4

* I_D3 branch, 1/20 of the feedback path
xr_load3 vdd vr3 vss rppd w=1u l=8.6u                          ; 2.27 kohm, 0.25 V at 110 uA
xm_follower vr3 vdd fbr vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; M3/20, gate at vdd as in the core
xr_sink fbr sink_bottom vss rppd w=1u l=25u                     ; 20 x Rsink
xm_sink_switch sink_bottom test vss vss sg13_lv_nmos w=10u l=0.13u ng=1 ; wide so its drop stays below 0.5 %
xm_pf_a pf_a_drain vb4 vss vss sg13_lv_nmos w=3u l=0.5u ng=1    ; M4/20 pulling on fbr
xm_pf_a_switch fbr test pf_a_drain vss sg13_lv_nmos w=4u l=0.13u ng=1

* I_D4 branch, read against r0 through the load ratio
xr_load4 vdd vr4 vss rppd w=1u l=14.4u                         ; 1.66 x R3, which balances at a core I_D4/I_D3 of r0 = 0.64
xm_copy vr4 vdd fb_copy vss sg13_lv_nmos w=0.3u l=0.13u ng=1    ; M3/20 at r0 density, holds the drain at a copy of fb
xm_pf_b_switch fb_copy test pf_b_drain vss sg13_lv_nmos w=4u l=0.13u ng=1
xm_pf_b pf_b_drain vb4 vss vss sg13_lv_nmos w=3u l=0.5u ng=1    ; M4/20 read out
.ends replica
