* regulator parameter include, read by the xschem schematics and the magic generators
* each value is the hand calculation of doc/ldo.rst named beside it, until dibsize size ldo writes this file

* pass device, doc/ldo.rst section Pass device
.param pass_w_finger = 5
.param pass_l = 0.5
.param pass_fingers = 60

* feedback divider, doc/ldo.rst section Feedback divider; six units over twelve, drawn in both views
.param divider_w = 2.85
.param divider_top_l = 44
.param divider_bottom_l = 44

* output capacitor, doc/ldo.rst section Output capacitor
.param cout_w = 30
.param cout_l = 30
.param cout_columns = 8
.param cout_rows = 7
