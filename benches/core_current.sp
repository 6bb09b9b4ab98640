TheTrimLNA core supply current with its bias from replicas of the bias cell's branches
vbias bias 0 {vdd}

* vb1: 320 uA into a 1/25 copy of M1; vbc: half the reference current into a diode and rppd
ivb1 bias vb1 320u
xm_vb1 vb1 vb1 0 0 sg13_lv_nmos w=11.2u l=0.13u ng=4
ivbc bias vbc 32u
xm_vbc vbc vbc nc 0 sg13_lv_nmos w=2.8u l=0.13u ng=1
xr_vbc nc 0 0 rppd w=0.5u l=30u
* vb4: the DAC's output near code 16 into its reference diode
ivb4 bias vb4 45u
xm_vb4 vb4 vb4 0 0 sg13_lv_nmos w=3u l=0.5u ng=1

vload load 0 {vdd}
vfollower follower 0 {vdd}
xdut in out load 0 follower 0 vb1 vbc vb4 lna_core

.control
op
let current_ma = -(i(vload) + i(vfollower)) * 1000
print current_ma
.endc
.end
