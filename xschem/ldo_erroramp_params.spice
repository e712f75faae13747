* error amplifier include, read by the xschem schematic ldo_erroramp
* set from the ngspice study of doc/ldo.rst (Error amplifier and top cell); dibsize size ldo does not write it
* while its window search refuses these sizes

.param ea_bias_l = 2600
.param ea_bias_mirror_l = 8
.param ea_bias_fingers = 2
.param ea_bias_cap_side = 20
.param ea_ota_l = 4
.param ea_unit_l = 8
.param ea_diode_fingers = 2
.param ea_casbias_w = 1
.param ea_casbias_l = 8
.param ea_tail_fingers = 2
.param ea_pair_l = 2
.param ea_pair_fingers = 8
.param ea_cascode_l = 2
.param ea_cascode_fingers = 4
.param ea_load_l = 4
.param ea_load_fingers = 8
.param ea_load_cascode_l = 1
.param ea_load_cascode_fingers = 8
.param ea_load_bias_fingers = 2
.param ea_load_bias_l = 600
.param ea_extra_fingers = 5
.param ea_comp_side = 25
.param ea_comp_units = 5
.param ea_nodea_side = 30
.param ea_nodea_units = 10
.param ea_stage_l = 2
.param ea_stage_fingers = 6
.param ea_mirror_l = 2
.param ea_mirror_fingers = 2
.param ea_bleed_fingers = 2
.param ea_driver_fingers = 3
.param ea_replica_l = 8
.param ea_replica_fingers = 1
.param ea_replica_source_l = 300
.param ea_level_fingers = 1

* boost, from the equations of dibsize/boost.py (doc/ldo.rst, Equations of the boost)
.param ea_boost_lead_l = 1100
.param ea_boost_lead_side = 27
.param ea_boost_pair_l = 1
.param ea_boost_fb_fingers = 3
.param ea_boost_ref_fingers = 5
.param ea_boost_tail_l = 310
.param ea_boost_mirror_l = 2
.param ea_boost_clamp_w = 0.7
.param ea_boost_clamp_l = 4
.param ea_boost_switch_l = 1
.param ea_boost_load_w = 1
.param ea_boost_load_l = 8
.param ea_boost_out_l = 1
.param ea_boost_outdiode_w = 1.15
.param ea_boost_out_w = 2.8
