* regulator parameter include as drafted for the error amplifier, a fixed input of tests/test_erroramp.py

* pass device, pfet_g5v0d10v5 in rows of 20 fingers
.param pass_w_finger = 5
.param pass_l = 0.5
.param pass_fingers = 60

* feedback divider, res_high_po_2p85, 6 units over 12
.param divider_w = 2.85
.param divider_top_l = 44
.param divider_bottom_l = 44

* output capacitor, cap_mim_m3_1 in the squarest array
.param cout_w = 30
.param cout_l = 30
.param cout_columns = 8
.param cout_rows = 7

* bandgap, R2 and R3 set by simulation
.param bg_mirror_l = 8
.param bg_mirror_fingers = 10
.param bg_cascode_l = 8
.param bg_source_l = 615
.param bg_pair_l = 8
.param bg_pair_fingers = 126
.param bg_load_l = 8
.param bg_load_fingers = 5
.param bg_load_source_l = 530
.param bg_r1_l = 210
.param bg_r2_l = 2250
.param bg_r3_l = 2172
.param bg_comp_cap_w = 30
.param bg_comp_cap_units = 5
.param bg_filter_l = 5630
.param bg_filter_cap_w = 30
.param bg_filter_cap_units = 4
.param bg_startup_l = 2120

* error amplifier, draft values until dibsize size ldo writes this section
* drafted before the boost
.param ea_boost_drawn = 0
.param ea_bias_l = 2600
.param ea_bias_mirror_l = 8
.param ea_bias_fingers = 2
.param ea_bias_cap_side = 20
.param ea_start_l = 8
.param ea_start_w = 0.42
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
.param ea_nodea_units = 6
.param ea_stage_l = 2
.param ea_stage_fingers = 6
.param ea_mirror_l = 2
.param ea_mirror_fingers = 2
.param ea_bleed_fingers = 2
.param ea_driver_fingers = 3
.param ea_replica_l = 0.5
.param ea_replica_fingers = 1
.param ea_replica_source_l = 565
.param ea_level_fingers = 1
