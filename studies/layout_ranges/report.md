# Layout ranges of tia10

Written by `python -m restia layout-ranges design/tia10/sizes.toml --jobs 2` (restia/ranges.py), 2026-12-23, at commit 38f22fd. Each case is today's design/tia10/sizes.toml with one variable moved, the channel length and the unit's finger widths in every stage at once. It is built in a copy of the committed tree of its own (`make schematic layout lef`) and run through `signoff run signoff/tia10.toml --only drc,lvs,pex`. A case is clean when it is built and DRC and LVS pass. 65 of 74 cases are clean, run 2 at a time in 4.6 min. The area is the one that signoff's LVS check gives. Every figure is in cases.csv.

| variable | clean | not clean |
|---|---|---|
| l | 0.13, 0.25, 0.5, 2 | - |
| nmos_w | 1, 4 | - |
| pmos_w | 1, 2 | - |
| diode_w | 2, 4 | - |
| stage1.fingers | 4, 8, 12, 16, 24, 32, 40, 48 | - |
| replica.fingers | 1, 4, 6 | - |
| stage2.fingers | 1, 2, 4, 6, 8 | - |
| stage3.fingers | 1, 2, 4, 6, 8 | - |
| rf.segments | 1, 2, 4, 6, 12, 16, 24 | - |
| rf.w | 1, 2, 4 | - |
| rf.l | 2, 5, 20, 40, 60 | - |
| c side | 1.9, 2, 10, 20 | 1, 1.14, 1.5, 30 |
| cf side | 1.9, 2, 3, 12, 20, 30 | 1, 1.14, 1.5 |
| joint | least_arrays_c_10, least_arrays_c_12, least_arrays_c_14, least_arrays_c_16, least_of_all, greatest_of_all, short_rf_cf_20, short_rf_in_24_cf_20 | least_arrays_c_18, least_arrays_c_and_cf_20 |

| case | value | built | DRC clean | LVS match | area um2 | findings |
|---|---|---|---|---|---|---|
| base | - | yes | yes | yes | 3204.6 |  |
| l_0_13 | 0.13 | yes | yes | yes | 2254.8 |  |
| l_0_25 | 0.25 | yes | yes | yes | 2385.8 |  |
| l_0_5 | 0.5 | yes | yes | yes | 2658.7 |  |
| l_2 | 2 | yes | yes | yes | 4296.3 |  |
| nmos_w_1 | 1 | yes | yes | yes | 3104.8 |  |
| nmos_w_4 | 4 | yes | yes | yes | 3404.2 |  |
| pmos_w_1 | 1 | yes | yes | yes | 2905.2 |  |
| pmos_w_2 | 2 | yes | yes | yes | 3005.0 |  |
| diode_w_2 | 2 | yes | yes | yes | 3304.4 |  |
| diode_w_4 | 4 | yes | yes | yes | 3504.0 |  |
| stage1_fingers_4 | 4 | yes | yes | yes | 2495.6 |  |
| stage1_fingers_8 | 8 | yes | yes | yes | 2672.8 |  |
| stage1_fingers_12 | 12 | yes | yes | yes | 2850.1 |  |
| stage1_fingers_16 | 16 | yes | yes | yes | 3027.3 |  |
| stage1_fingers_24 | 24 | yes | yes | yes | 3381.8 |  |
| stage1_fingers_32 | 32 | yes | yes | yes | 3736.3 |  |
| stage1_fingers_40 | 40 | yes | yes | yes | 4090.8 |  |
| stage1_fingers_48 | 48 | yes | yes | yes | 4445.3 |  |
| replica_fingers_1 | 1 | yes | yes | yes | 3186.0 |  |
| replica_fingers_4 | 4 | yes | yes | yes | 3293.2 |  |
| replica_fingers_6 | 6 | yes | yes | yes | 3381.8 |  |
| stage2_fingers_1 | 1 | yes | yes | yes | 3116.0 |  |
| stage2_fingers_2 | 2 | yes | yes | yes | 3134.6 |  |
| stage2_fingers_4 | 4 | yes | yes | yes | 3223.2 |  |
| stage2_fingers_6 | 6 | yes | yes | yes | 3311.8 |  |
| stage2_fingers_8 | 8 | yes | yes | yes | 3400.4 |  |
| stage3_fingers_1 | 1 | yes | yes | yes | 3116.0 |  |
| stage3_fingers_2 | 2 | yes | yes | yes | 3134.6 |  |
| stage3_fingers_4 | 4 | yes | yes | yes | 3223.2 |  |
| stage3_fingers_6 | 6 | yes | yes | yes | 3311.8 |  |
| stage3_fingers_8 | 8 | yes | yes | yes | 3400.4 |  |
| rf_segments_1 | 1 | yes | yes | yes | 2984.3 |  |
| rf_segments_2 | 2 | yes | yes | yes | 3015.8 |  |
| rf_segments_4 | 4 | yes | yes | yes | 3078.7 |  |
| rf_segments_6 | 6 | yes | yes | yes | 3141.6 |  |
| rf_segments_12 | 12 | yes | yes | yes | 3330.4 |  |
| rf_segments_16 | 16 | yes | yes | yes | 3456.3 |  |
| rf_segments_24 | 24 | yes | yes | yes | 3708.1 |  |
| rf_w_1 | 1 | yes | yes | yes | 3333.0 |  |
| rf_w_2 | 2 | yes | yes | yes | 3589.9 |  |
| rf_w_4 | 4 | yes | yes | yes | 4103.7 |  |
| rf_l_2 | 2 | yes | yes | yes | 3204.6 |  |
| rf_l_5 | 5 | yes | yes | yes | 3204.6 |  |
| rf_l_20 | 20 | yes | yes | yes | 3204.6 |  |
| rf_l_40 | 40 | yes | yes | yes | 4492.0 |  |
| rf_l_60 | 60 | yes | yes | yes | 6488.0 |  |
| c_side_1 | 1 | yes | no | no | 3094.8 | DRC MIM.a (1), MIM.f (1), MIM.h (1); LVS tia10: 8 nets in the layout, 7 in the schematic |
| c_side_1_14 | 1.14 | yes | no | no | 3099.3 | DRC MIM.f (1), MIM.h (1); LVS tia10: 8 nets in the layout, 7 in the schematic |
| c_side_1_5 | 1.5 | yes | no | no | 3110.8 | DRC MIM.h (1); LVS tia10: 8 nets in the layout, 7 in the schematic |
| c_side_1_9 | 1.9 | yes | yes | yes | 3123.7 |  |
| c_side_2 | 2 | yes | yes | yes | 3126.9 |  |
| c_side_10 | 10 | yes | yes | yes | 3383.8 |  |
| c_side_20 | 20 | yes | yes | yes | 3704.9 |  |
| c_side_30 | 30 | no | - | - | - | tia10.tcl: C of 30.0 x 30.0 um reaches above stage two's n2 strap / make: *** [Makefile:75: build/tia10.gds] Error 1 |
| cf_side_1 | 1 | yes | no | no | 3006.8 | DRC MIM.a (1), MIM.f (1), MIM.h (1); LVS tia10: 8 nets in the layout, 7 in the schematic |
| cf_side_1_14 | 1.14 | yes | no | no | 3011.3 | DRC MIM.f (1), MIM.h (1); LVS tia10: 8 nets in the layout, 7 in the schematic |
| cf_side_1_5 | 1.5 | yes | no | no | 3022.8 | DRC MIM.h (1); LVS tia10: 8 nets in the layout, 7 in the schematic |
| cf_side_1_9 | 1.9 | yes | yes | yes | 3035.7 |  |
| cf_side_2 | 2 | yes | yes | yes | 3038.9 |  |
| cf_side_3 | 3 | yes | yes | yes | 3071.0 |  |
| cf_side_12 | 12 | yes | yes | yes | 3360.0 |  |
| cf_side_20 | 20 | yes | yes | yes | 3616.9 |  |
| cf_side_30 | 30 | yes | yes | yes | 4552.4 |  |
| least_arrays_c_10 | joint | yes | yes | yes | 1852.2 |  |
| least_arrays_c_12 | joint | yes | yes | yes | 1908.4 |  |
| least_arrays_c_14 | joint | yes | yes | yes | 1964.6 |  |
| least_arrays_c_16 | joint | yes | yes | yes | 2020.8 |  |
| least_arrays_c_18 | joint | no | - | - | - | tia10.tcl: C of 18.0 x 18.0 um reaches above stage two's n2 strap / make: *** [Makefile:75: build/tia10.gds] Error 1 |
| least_arrays_c_and_cf_20 | joint | no | - | - | - | tia10.tcl: C of 20.0 x 20.0 um reaches above stage two's n2 strap / make: *** [Makefile:75: build/tia10.gds] Error 1 |
| least_of_all | joint | yes | yes | yes | 1289.4 |  |
| greatest_of_all | joint | yes | yes | yes | 23420.5 |  |
| short_rf_cf_20 | joint | yes | yes | yes | 3396.6 |  |
| short_rf_in_24_cf_20 | joint | yes | yes | yes | 4120.4 |  |

The joint cases move several variables at once from today's sizes.

| case | sizes |
|---|---|
| least_arrays_c_10 | l 0.13, nmos_w 1, pmos_w 1, diode_w 1, stage1.fingers 4, replica.fingers 1, stage2.fingers 1, stage3.fingers 1, c side 10 |
| least_arrays_c_12 | l 0.13, nmos_w 1, pmos_w 1, diode_w 1, stage1.fingers 4, replica.fingers 1, stage2.fingers 1, stage3.fingers 1, c side 12 |
| least_arrays_c_14 | l 0.13, nmos_w 1, pmos_w 1, diode_w 1, stage1.fingers 4, replica.fingers 1, stage2.fingers 1, stage3.fingers 1, c side 14 |
| least_arrays_c_16 | l 0.13, nmos_w 1, pmos_w 1, diode_w 1, stage1.fingers 4, replica.fingers 1, stage2.fingers 1, stage3.fingers 1, c side 16 |
| least_arrays_c_18 | l 0.13, nmos_w 1, pmos_w 1, diode_w 1, stage1.fingers 4, replica.fingers 1, stage2.fingers 1, stage3.fingers 1, c side 18 |
| least_arrays_c_and_cf_20 | l 0.13, nmos_w 1, pmos_w 1, diode_w 1, stage1.fingers 4, replica.fingers 1, stage2.fingers 1, stage3.fingers 1, c side 20, cf side 20 |
| least_of_all | l 0.13, nmos_w 1, pmos_w 1, diode_w 1, stage1.fingers 4, replica.fingers 1, stage2.fingers 1, stage3.fingers 1, rf.segments 1, rf.w 0.5, rf.l 2, c side 2, cf side 2 |
| greatest_of_all | l 2, nmos_w 4, pmos_w 4, diode_w 4, stage1.fingers 48, replica.fingers 6, stage2.fingers 8, stage3.fingers 8, rf.segments 24, rf.w 4, rf.l 60, c side 20, cf side 20 |
| short_rf_cf_20 | rf.segments 1, rf.l 2, cf side 20 |
| short_rf_in_24_cf_20 | rf.segments 24, rf.l 2, cf side 20 |
