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
.param ea_tail_fingers = 4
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
