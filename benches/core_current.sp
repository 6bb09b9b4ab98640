TheTrimLNA core supply current with its bias from replicas of the bias cell's branches
vbias bias 0 {vdd}

* vbc: quarter-current diode at M2's density on its 10.8 kohm rppd
ivbc bias vbc 29u
xm_vbc vbc vbc vbc_source 0 sg13_lv_nmos w=1.225u l=0.13u ng=1
xr_vbc vbc_source 0 0 rppd w=0.5u l=20.746u

* vb1: cascoded two-finger copy of M1 and M2
ivb1 bias vb1 230u
xm_vb1_cascode vb1 vbc vb1_drain 0 sg13_lv_nmos w=9.8u l=0.13u ng=2
xm_vb1 vb1_drain vb1 0 0 sg13_lv_nmos w=10u l=0.13u ng=2

* vb5: one finger of the sink on ten times its degeneration
ivb5 bias vb5 75u
xm_vb5 vb5 vb5 vb5_source 0 sg13_lv_nmos w=10u l=0.5u ng=1
xr_vb5 vb5_source 0 0 rppd w=1u l=3.598u

* vb4: the DAC's output at code 16 into its reference diode, one M4 finger
ivb4 bias vb4 61u
xm_vb4 vb4 vb4 0 0 sg13_lv_nmos w=3.9u l=0.5u ng=1

vload load 0 {vdd}
vfollower follower 0 {vdd}
xdut in out load 0 follower 0 vb1 vbc vb4 vb5 lna_core

.control
op
.include $ROOT/benches/include/core_current.inc
.endc
.end
