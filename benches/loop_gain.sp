TheTrimLNA level loop gain, broken between the level amplifier and the bleed drive
.include $ROOT/benches/include/code.inc

.param enable=1
vdd vdd 0 {vdd}
ven en_source 0 {enable*vdd}
ren en_source en_pf 1k

* signal path and its bias
vrf rf_source 0 dc 0 ac 0
rrf rf_source rf_block 50
cblock rf_block in 1n
xcore in out vdd 0 vdd 0 vb1 vbc vb4 vb5 vbleed lna_core
xbias vdd 0 vbp vb1 vbc vb5 ibias bias_cgm
xdac vdd 0 vbp vb4 code0 code1 code2 code3 code4 en_pf test dac_id4
c_load out 0 150f

* level loop, opened at control
xamplifier vdd 0 vbp out control level_amplifier
vbreak drive control dc 0 ac 1
xdrive vdd 0 drive vbleed bleed_drive

* An unpowered level_loop is placed because signoff supplies only the cells that a deck
* instantiates, and its file is where level_amplifier and bleed_drive are defined.
xunpowered 0 0 0 0 0 level_loop

* wire loads of the top
c_wire_vb4 vb4 0 30f
c_wire_vb1 vb1 0 30f
c_wire_vbc vbc 0 30f
c_wire_vb5 vb5 0 30f
c_wire_vbleed vbleed 0 30f
c_wire_vbp vbp 0 60f

.control
op
let level_error_mv = (v(out) - 2*v(vdd)/3)*1000
print level_error_mv

.include $ROOT/benches/include/loop_gain.inc
.endc
.end
