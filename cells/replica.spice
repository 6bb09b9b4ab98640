* TheTrimLNA trim replicas: I_D3 and twice I_D4 at a copy of fb, read against r0 through a resistor ratio
.subckt replica vdd vss vb4 vb5 test vr3 vr4

* test inverter
xm_test_p test_n test vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1                  ; logic, minimum length
xm_test_n test_n test vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1                ; logic, minimum length

* loads: nineteen equal rppd units, ten in parallel for the I_D3 branch and nine for the
* I_D4 branch, so R3/R4 = 0.9 and the branches balance at I_D4/I_D3 = r0 = 0.45
xr_load3_a vdd vr3 vss rppd w=2u l=14.39u                                     ; 1.9 kohm unit, 0.25 V across either branch
xr_load3_b vdd vr3 vss rppd w=2u l=14.39u
xr_load3_c vdd vr3 vss rppd w=2u l=14.39u
xr_load3_d vdd vr3 vss rppd w=2u l=14.39u
xr_load3_e vdd vr3 vss rppd w=2u l=14.39u
xr_load3_f vdd vr3 vss rppd w=2u l=14.39u
xr_load3_g vdd vr3 vss rppd w=2u l=14.39u
xr_load3_h vdd vr3 vss rppd w=2u l=14.39u
xr_load3_i vdd vr3 vss rppd w=2u l=14.39u
xr_load3_j vdd vr3 vss rppd w=2u l=14.39u
xr_load4_a vdd vr4 vss rppd w=2u l=14.39u
xr_load4_b vdd vr4 vss rppd w=2u l=14.39u
xr_load4_c vdd vr4 vss rppd w=2u l=14.39u
xr_load4_d vdd vr4 vss rppd w=2u l=14.39u
xr_load4_e vdd vr4 vss rppd w=2u l=14.39u
xr_load4_f vdd vr4 vss rppd w=2u l=14.39u
xr_load4_g vdd vr4 vss rppd w=2u l=14.39u
xr_load4_h vdd vr4 vss rppd w=2u l=14.39u
xr_load4_i vdd vr4 vss rppd w=2u l=14.39u

* I_D3 branch: copies of M3, M4 and the sink
xm_switch3 follower3 test_n vr3 vdd sg13_lv_pmos w=200u l=0.18u ng=40         ; opens the branch with test low; 0.18 um holds both switches to 0.42 uA of leakage at ff and 85 C
xm_follower3 follower3 vdd source3 vss sg13_lv_nmos w=32.4u l=0.22u ng=18     ; 18 M3 fingers, whose lower density makes up for the 0.3 V less Vds, so fb3 copies fb
xr_follower3 source3 fb3 vss rppd w=13.5u l=1.093u                            ; M3's degeneration times 16/18
xm_pf3 fb3 vb4 vss vss sg13_lv_nmos w=27.6u l=0.354u ng=10                       ; M4
xm_sink3 fb3 vb5 sink3 vss sg13_lv_nmos w=100u l=0.5u ng=10                   ; the sink
xr_sink3 sink3 vss vss rppd w=4u l=1.271u                                     ; the sink's degeneration

* I_D4 branch: two copies of M4
xm_switch4 follower4 test_n vr4 vdd sg13_lv_pmos w=200u l=0.18u ng=40         ; as the I_D3 switch
xm_follower4 follower4 vdd source4 vss sg13_lv_nmos w=32.4u l=0.22u ng=18     ; as the I_D3 copy, carrying 2 I_D4 = 0.9 I_D3 at balance
xr_follower4 source4 fb4 vss rppd w=13.5u l=1.093u                            ; M3's degeneration times 16/18
xm_pf4_a fb4 vb4 vss vss sg13_lv_nmos w=27.6u l=0.354u ng=10                     ; M4 as drawn
xm_pf4_b fb4 vb4 vss vss sg13_lv_nmos w=27.6u l=0.354u ng=10                     ; second copy halves the replica's share of the mismatch
.ends replica
