TheTrimLNA saturation margins of the stacked devices, TEST high so that the replicas conduct
.include $ROOT/benches/include/lna.inc
.include $ROOT/benches/include/code.inc
.param testing=1

vrf rf_source 0 0
rrf rf_source rf_block 50
cblock rf_block rf_in 1n

.control
op

* Vds - Vdsat in mV, core
let m1_mv = (v(xdut.xcore.x) - @n.xdut.xcore.xm_input.nsg13_lv_nmos[vdss]) * 1000
let m2_mv = (v(rf_out) - v(xdut.xcore.x) - @n.xdut.xcore.xm_cascode.nsg13_lv_nmos[vdss]) * 1000
let m3_mv = (vdd - v(xdut.xcore.s3) - @n.xdut.xcore.xm_follower.nsg13_lv_nmos[vdss]) * 1000
let m4_mv = (v(xdut.xcore.fb) - @n.xdut.xcore.xm_pf.nsg13_lv_nmos[vdss]) * 1000
let sink_mv = (v(xdut.xcore.fb) - v(xdut.xcore.s5) - @n.xdut.xcore.xm_sink.nsg13_lv_nmos[vdss]) * 1000
let bleed_mv = (vdd - v(xdut.xcore.x) - abs(@n.xdut.xcore.xm_bleed.nsg13_lv_pmos[vdss])) * 1000

* replicas
let follower3_mv = (v(xdut.xreplica.follower3) - v(xdut.xreplica.source3) - @n.xdut.xreplica.xm_follower3.nsg13_lv_nmos[vdss]) * 1000
let follower4_mv = (v(xdut.xreplica.follower4) - v(xdut.xreplica.source4) - @n.xdut.xreplica.xm_follower4.nsg13_lv_nmos[vdss]) * 1000
let pf3_mv = (v(xdut.xreplica.fb3) - @n.xdut.xreplica.xm_pf3.nsg13_lv_nmos[vdss]) * 1000
let pf4_mv = (v(xdut.xreplica.fb4) - @n.xdut.xreplica.xm_pf4_a.nsg13_lv_nmos[vdss]) * 1000
let sink3_mv = (v(xdut.xreplica.fb3) - v(xdut.xreplica.sink3) - @n.xdut.xreplica.xm_sink3.nsg13_lv_nmos[vdss]) * 1000

* bias feeds from vbp
let level_drive_mv = (v(xdut.vbleed) - @n.xdut.xlevel.xdrive.xm_drive.nsg13_lv_nmos[vdss]) * 1000
let vbc_source_mv = (vdd - v(xdut.vbc) - abs(@n.xdut.xbias.xm_vbc_source.nsg13_lv_pmos[vdss])) * 1000
let vb1_source_mv = (vdd - v(xdut.vb1) - abs(@n.xdut.xbias.xm_vb1_source.nsg13_lv_pmos[vdss])) * 1000
let vb5_source_mv = (vdd - v(xdut.vb5) - abs(@n.xdut.xbias.xm_vb5_source.nsg13_lv_pmos[vdss])) * 1000

* a DAC base unit, on at every code
let dac_unit_mv = (vdd - v(xdut.xdac.s_base_0) - abs(@n.xdut.xdac.xm_unit_base_0.nsg13_lv_pmos[vdss])) * 1000

let fb_mv = v(xdut.xcore.fb) * 1000
let x_mv = v(xdut.xcore.x) * 1000
let out_mv = v(rf_out) * 1000
let drop_mv = (vdd - v(rf_out)) * 1000
let control_mv = v(xdut.xlevel.control) * 1000
let vbleed_mv = v(xdut.vbleed) * 1000
let bleed_ma = abs(@n.xdut.xcore.xm_bleed.nsg13_lv_pmos[ids]) * 1000
* drain current and gm/ID of M1, M3 and M4, for the widths derived from the gm/ID tables
let m1_id_ma = @n.xdut.xcore.xm_input.nsg13_lv_nmos[ids] * 1000
let m3_id_ma = @n.xdut.xcore.xm_follower.nsg13_lv_nmos[ids] * 1000
let m4_id_ma = @n.xdut.xcore.xm_pf.nsg13_lv_nmos[ids] * 1000
let m1_gm_id = @n.xdut.xcore.xm_input.nsg13_lv_nmos[gm] / @n.xdut.xcore.xm_input.nsg13_lv_nmos[ids]
let m3_gm_id = @n.xdut.xcore.xm_follower.nsg13_lv_nmos[gm] / @n.xdut.xcore.xm_follower.nsg13_lv_nmos[ids]
let m4_gm_id = @n.xdut.xcore.xm_pf.nsg13_lv_nmos[gm] / @n.xdut.xcore.xm_pf.nsg13_lv_nmos[ids]
let s3_mv = v(xdut.xcore.s3) * 1000
print m1_id_ma m3_id_ma m4_id_ma m1_gm_id m3_gm_id m4_gm_id s3_mv

compose stacked values m1_mv m2_mv bleed_mv m3_mv m4_mv sink_mv follower3_mv follower4_mv pf3_mv pf4_mv sink3_mv dac_unit_mv
let least_mv = vecmin(stacked)
compose upper values m2_mv bleed_mv
let upper_mv = vecmin(upper)
print m1_mv m2_mv bleed_mv m3_mv m4_mv sink_mv follower3_mv follower4_mv pf3_mv pf4_mv sink3_mv dac_unit_mv
print vbc_source_mv vb1_source_mv vb5_source_mv level_drive_mv fb_mv x_mv out_mv drop_mv control_mv vbleed_mv bleed_ma least_mv upper_mv
.endc
.end
