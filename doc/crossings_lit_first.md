# Crossings of build/crossings/tia10.toml

Written by tools/crossings.py from build/signoff/tia10-crossings/spec/values.csv, which holds 63 corners. A figure marked (miss) is past its limit, and one marked (near) lies within 10 % of it.

| Point | Process | VDD (V) | Temp (°C) | Passives | transimpedance (dBOhm) | bandwidth (MHz) | peaking (dB) | noise (nA) | noise_input (nA) | offset_corners (mV) | supply_current (mA) | stability (%) | bandwidth_lit (MHz) | peaking_lit (dB) | decision_swing (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | tt | 1.2 | 27 | typ | 98.312 | 16.443 | 0 | 12.515 | 13.645 | -0.059983 | 0.65113 | 8.5301e-08 | 12.609 | 0 | 82.318 |
| ss_hot | ss | 1.08 | 85 | wcs | 99.213 | 13.795 | 0 | 16.938 | 18.847 (near) | -0.032371 | 0.31396 | 1.6737e-07 | 9.3951 (miss) | 0.42492 | 91.302 |
| ss_cold | ss | 1.08 | -40 | wcs | 99.051 | 17.195 | 0.00787 | 12.759 | 13.633 | -0.021296 | 0.24993 | 6.6983e-08 | 11.914 | 1.9535 (miss) | 89.621 |
| ff_hot | ff | 1.32 | 85 | bcs | 97.497 | 15.648 | 0 | 13.289 | 14.639 | -0.13834 | 1.1356 | 1.0488e-07 | 12.221 | 0 | 74.954 |
| ff_cold | ff | 1.32 | -40 | bcs | 97.341 | 20.438 | 0 | 9.2688 | 9.8399 | -0.075316 | 1.3317 | 1.0476e-07 | 17.279 | 0 | 73.62 |
| sf | sf | 1.2 | 27 | typ | 98.311 | 16.101 | 0 | 12.511 | 13.693 | -0.085566 | 0.65533 | 1.1507e-07 | 12.479 | 0 | 82.314 |
| fs | fs | 1.2 | 27 | typ | 98.312 | 16.661 | 0 | 12.492 | 13.589 | -0.037658 | 0.64841 | 9.3401e-08 | 12.568 | 0 | 82.321 |
| x_ss_108_t85_bcs | ss | 1.08 | 85 | bcs | 97.495 | 18.272 | 0.0679 | 18.156 (near) | 18.841 (near) | -0.031462 | 0.31396 | 2.2756e-07 | 13.29 | 0.91829 (near) | 74.925 |
| x_ss_108_m40_bcs | ss | 1.08 | -40 | bcs | 97.337 | 23.025 | 0.46375 | 13.45 | 13.632 | -0.0207 | 0.24993 | 2.0154e-07 | 16.408 | 2.7551 (miss) | 73.572 |
| x_ff_132_t85_wcs | ff | 1.32 | 85 | wcs | 99.215 | 11.628 | 0 | 12.402 | 14.636 | -0.15107 | 1.1356 | 6.2691e-08 | 8.4674 (miss) | 0 | 91.336 |
| x_tt_108_m40_typ | tt | 1.08 | -40 | typ | 98.237 | 18.729 | 0 | 11.387 | 12.122 | -0.033062 | 0.40781 | 6.6627e-08 | 13.696 | 0.18326 | 81.612 |
| x_tt_108_m40_wcs | tt | 1.08 | -40 | wcs | 99.052 | 15.975 | 0 | 11.067 | 12.121 | -0.033878 | 0.40781 | 4.9591e-08 | 11.683 | 0.01488 | 89.638 |
| x_tt_108_m40_bcs | tt | 1.08 | -40 | bcs | 97.338 | 22.165 | 0 | 11.674 | 12.124 | -0.032245 | 0.40781 | 1.9897e-07 | 16.343 | 0.45356 | 73.586 |
| x_tt_108_t85_typ | tt | 1.08 | 85 | typ | 98.396 | 14.776 | 0 | 15.678 | 17.303 | -0.052161 | 0.44955 | 7.2502e-08 | 10.282 (near) | 0 | 83.12 |
| x_tt_108_t85_wcs | tt | 1.08 | 85 | wcs | 99.213 | 12.767 | 0 | 15.107 | 17.306 | -0.053535 | 0.44955 | 7.9284e-08 | 8.4979 (miss) | 0 | 91.308 |
| x_tt_108_t85_bcs | tt | 1.08 | 85 | bcs | 97.495 | 17.26 | 0 | 16.215 | 17.303 | -0.050786 | 0.44955 | 1.1426e-07 | 12.486 | 0.05889 | 74.93 |
| x_tt_132_m40_typ | tt | 1.32 | -40 | typ | 98.24 | 17.931 | 0 | 9.5338 | 10.296 | -0.061919 | 1.0043 | 1.0322e-07 | 14.692 | 0 | 81.646 |
| x_tt_132_m40_wcs | tt | 1.32 | -40 | wcs | 99.055 | 15.357 | 0 | 9.2852 | 10.293 | -0.063786 | 1.0043 | 1.1489e-07 | 12.566 | 0 | 89.675 |
| x_tt_132_m40_bcs | tt | 1.32 | -40 | bcs | 97.341 | 21.316 | 0 | 9.759 | 10.3 | -0.060052 | 1.0043 | 1.7988e-07 | 17.498 | 0 | 73.617 |
| x_tt_132_t85_typ | tt | 1.32 | 85 | typ | 98.399 | 14.384 | 0 | 13.604 | 15.229 | -0.097126 | 0.89246 | 6.5161e-08 | 11.14 | 0 | 83.152 |
| x_tt_132_t85_wcs | tt | 1.32 | 85 | wcs | 99.215 | 12.432 | 0 | 13.139 | 15.23 | -0.099715 | 0.89246 | 9.5438e-08 | 9.4192 (miss) | 0 | 91.344 |
| x_tt_132_t85_bcs | tt | 1.32 | 85 | bcs | 97.498 | 16.898 | 0 | 14.042 | 15.231 | -0.094538 | 0.89246 | 1.1496e-07 | 13.337 | 0 | 74.96 |
| x_ss_108_m40_typ | ss | 1.08 | -40 | typ | 98.236 | 19.92 | 0.16458 | 13.127 | 13.632 | -0.020998 | 0.24993 | 1.7659e-07 | 13.88 | 2.3903 (miss) | 81.597 |
| x_ss_108_t85_typ | ss | 1.08 | 85 | typ | 98.396 | 15.861 | 0 | 17.571 | 18.843 (near) | -0.031917 | 0.31396 | 1.0638e-07 | 11.131 | 0.65799 | 83.114 |
| x_ss_132_m40_typ | ss | 1.32 | -40 | typ | 98.24 | 18.524 | 0 | 10.174 | 10.92 | -0.050564 | 0.73291 | 1.0332e-07 | 14.538 | 0 | 81.639 |
| x_ss_132_m40_wcs | ss | 1.32 | -40 | wcs | 99.054 | 15.799 | 0 | 9.9071 | 10.918 | -0.05128 | 0.73291 | 9.7129e-08 | 12.413 | 0 | 89.667 |
| x_ss_132_m40_bcs | ss | 1.32 | -40 | bcs | 97.34 | 22.087 | 0 | 10.414 | 10.924 | -0.049848 | 0.73291 | 1.5795e-07 | 17.357 | 0 | 73.611 |
| x_ss_132_t85_typ | ss | 1.32 | 85 | typ | 98.399 | 15.327 | 0 | 14.522 | 16.009 | -0.069367 | 0.6857 | 4.8108e-08 | 11.78 | 0 | 83.153 |
| x_ss_132_t85_wcs | ss | 1.32 | 85 | wcs | 99.216 | 13.196 | 0 | 14.037 | 16.01 | -0.070286 | 0.6857 | 1.0287e-07 | 10.018 (near) | 0 | 91.344 |
| x_ss_132_t85_bcs | ss | 1.32 | 85 | bcs | 97.498 | 18.043 | 0 | 14.975 | 16.009 | -0.068447 | 0.6857 | 1.2691e-07 | 14.062 | 0 | 74.96 |
| x_ff_108_m40_typ | ff | 1.08 | -40 | typ | 98.238 | 17.493 | 0 | 10.227 | 11.061 | -0.050414 | 0.6168 | 8.9298e-08 | 13.457 | 0 | 81.621 |
| x_ff_108_m40_wcs | ff | 1.08 | -40 | wcs | 99.053 | 14.964 | 0 | 9.9373 | 11.059 | -0.052363 | 0.6168 | 6.3987e-08 | 11.461 | 0 | 89.648 |
| x_ff_108_m40_bcs | ff | 1.08 | -40 | bcs | 97.338 | 20.776 | 0 | 10.491 | 11.064 | -0.048465 | 0.6168 | 8.5613e-08 | 16.067 | 0 | 73.594 |
| x_ff_108_t85_typ | ff | 1.08 | 85 | typ | 98.396 | 13.559 | 0 | 14.264 | 16.144 | -0.088096 | 0.61804 | 8.5977e-08 | 9.0098 (miss) | 0 | 83.118 |
| x_ff_108_t85_wcs | ff | 1.08 | 85 | wcs | 99.212 | 11.744 | 0 | 13.73 | 16.145 | -0.091807 | 0.61804 | 7.6635e-08 | 7.2569 (miss) | 0 | 91.306 |
| x_ff_108_t85_bcs | ff | 1.08 | 85 | bcs | 97.495 | 15.869 | 0 | 14.774 | 16.144 | -0.084384 | 0.61804 | 7.0394e-08 | 11.174 | 0 | 74.929 |
| x_ff_132_m40_typ | ff | 1.32 | -40 | typ | 98.24 | 17.276 | 0 | 9.052 | 9.8351 | -0.079518 | 1.3317 | 8.4193e-08 | 14.54 | 0 | 81.649 |
| x_ff_132_m40_wcs | ff | 1.32 | -40 | wcs | 99.055 | 14.863 | 0 | 8.8141 | 9.8321 | -0.08372 | 1.3317 | 5.8064e-08 | 12.442 | 0 | 89.679 |
| x_ff_132_t85_typ | ff | 1.32 | 85 | typ | 98.398 | 13.385 | 0 | 12.856 | 14.637 | -0.14471 | 1.1356 | 6.9395e-08 | 10.132 (near) | 0 | 83.145 |
| x_sf_108_m40_typ | sf | 1.08 | -40 | typ | 98.237 | 18.24 | 0 | 11.384 | 12.168 | -0.045016 | 0.41061 | 1.2102e-07 | 13.406 | 0.14169 | 81.607 |
| x_sf_108_m40_wcs | sf | 1.08 | -40 | wcs | 99.052 | 15.578 | 0 | 11.057 | 12.168 | -0.046408 | 0.41061 | 9.3642e-08 | 11.46 | 0.00516 | 89.633 |
| x_sf_108_m40_bcs | sf | 1.08 | -40 | bcs | 97.337 | 21.576 | 0 | 11.68 | 12.17 | -0.043623 | 0.41061 | 1.8058e-07 | 15.97 | 0.38593 | 73.582 |
| x_sf_108_t85_typ | sf | 1.08 | 85 | typ | 98.396 | 14.423 | 0 | 15.62 | 17.339 | -0.074714 | 0.45337 | 1.5494e-07 | 10.399 (near) | 0 | 83.115 |
| x_sf_108_t85_wcs | sf | 1.08 | 85 | wcs | 99.212 | 12.473 | 0 | 15.04 | 17.342 | -0.077501 | 0.45337 | 1.3988e-07 | 8.7536 (miss) | 0 | 91.303 |
| x_sf_108_t85_bcs | sf | 1.08 | 85 | bcs | 97.495 | 16.846 | 0 | 16.168 | 17.338 | -0.071927 | 0.45337 | 9.9114e-08 | 12.471 | 0.03096 | 74.926 |
| x_sf_132_m40_typ | sf | 1.32 | -40 | typ | 98.24 | 17.609 | 0 | 9.5648 | 10.356 | -0.090221 | 1.0071 | 7.7651e-08 | 14.495 | 0 | 81.643 |
| x_sf_132_m40_wcs | sf | 1.32 | -40 | wcs | 99.055 | 15.098 | 0 | 9.3108 | 10.354 | -0.093506 | 1.0071 | 1.1165e-07 | 12.417 | 0 | 89.671 |
| x_sf_132_m40_bcs | sf | 1.32 | -40 | bcs | 97.34 | 20.906 | 0 | 9.7955 | 10.361 | -0.086936 | 1.0071 | 1.2482e-07 | 17.236 | 0 | 73.614 |
| x_sf_132_t85_typ | sf | 1.32 | 85 | typ | 98.399 | 14.142 | 0 | 13.596 | 15.276 | -0.14329 | 0.89802 | 1.4123e-07 | 11.191 | 0 | 83.148 |
| x_sf_132_t85_wcs | sf | 1.32 | 85 | wcs | 99.215 | 12.234 | 0 | 13.125 | 15.276 | -0.14891 | 0.89802 | 9.2021e-08 | 9.5364 (miss) | 0 | 91.34 |
| x_sf_132_t85_bcs | sf | 1.32 | 85 | bcs | 97.498 | 16.598 | 0 | 14.04 | 15.277 | -0.13767 | 0.89802 | 1.2153e-07 | 13.319 | 0 | 74.957 |
| x_fs_108_m40_typ | fs | 1.08 | -40 | typ | 98.238 | 19.033 | 0 | 11.357 | 12.062 | -0.022729 | 0.40657 | 5.7423e-08 | 13.818 | 0.20388 | 81.616 |
| x_fs_108_m40_wcs | fs | 1.08 | -40 | wcs | 99.053 | 16.222 | 0 | 11.043 | 12.062 | -0.023002 | 0.40657 | 7.3851e-08 | 11.758 | 0.01995 | 89.642 |
| x_fs_108_m40_bcs | fs | 1.08 | -40 | bcs | 97.338 | 22.537 | 0 | 11.637 | 12.064 | -0.022457 | 0.40657 | 7.6351e-08 | 16.519 | 0.4888 | 73.589 |
| x_fs_108_t85_typ | fs | 1.08 | 85 | typ | 98.397 | 15.025 | 0 | 15.7 | 17.261 | -0.032493 | 0.44619 | 9.6142e-08 | 9.8502 (miss) | 0.00148 | 83.123 |
| x_fs_108_t85_wcs | fs | 1.08 | 85 | wcs | 99.213 | 12.976 | 0 | 15.135 | 17.264 | -0.032635 | 0.44619 | 9.1333e-08 | 7.9243 (miss) | 0 | 91.312 |
| x_fs_108_t85_bcs | fs | 1.08 | 85 | bcs | 97.496 | 17.553 | 0 | 16.229 | 17.261 | -0.032351 | 0.44619 | 6.6171e-08 | 12.207 | 0.08287 | 74.933 |
| x_fs_132_m40_typ | fs | 1.32 | -40 | typ | 98.24 | 18.055 | 0 | 9.4814 | 10.23 | -0.037408 | 1.0056 | 9.1201e-08 | 14.693 | 0 | 81.648 |
| x_fs_132_m40_wcs | fs | 1.32 | -40 | wcs | 99.055 | 15.458 | 0 | 9.2361 | 10.227 | -0.037912 | 1.0056 | 8.9491e-08 | 12.55 | 0 | 89.677 |
| x_fs_132_m40_bcs | fs | 1.32 | -40 | bcs | 97.341 | 21.471 | 0 | 9.7032 | 10.234 | -0.036903 | 1.0056 | 1.1939e-07 | 17.517 | 0 | 73.619 |
| x_fs_132_t85_typ | fs | 1.32 | 85 | typ | 98.399 | 14.521 | 0 | 13.584 | 15.177 | -0.055789 | 0.88824 | 1.4206e-07 | 10.896 (near) | 0 | 83.154 |
| x_fs_132_t85_wcs | fs | 1.32 | 85 | wcs | 99.216 | 12.544 | 0 | 13.123 | 15.177 | -0.055622 | 0.88824 | 6.7925e-08 | 9.1105 (miss) | 0 | 91.345 |
| x_fs_132_t85_bcs | fs | 1.32 | 85 | bcs | 97.498 | 17.068 | 0 | 14.016 | 15.178 | -0.055955 | 0.88824 | 1.0582e-07 | 13.153 | 0 | 74.962 |

## Worst figures

| Row | Limit | Worst | Unit | Where | Mark |
|---|---|---|---|---|---|
| transimpedance | at least 80 | 97.337 | dBOhm | x_ss_108_m40_bcs |  |
| bandwidth | at least 10 | 11.628 | MHz | x_ff_132_t85_wcs |  |
| peaking | at most 1 | 0.46375 | dB | x_ss_108_m40_bcs |  |
| noise | at most 20 | 18.156 | nA | x_ss_108_t85_bcs | near |
| noise_input | at most 20 | 18.847 | nA | ss_hot | near |
| offset_corners | at least -20, at most 20 | -0.15107 | mV | x_ff_132_t85_wcs |  |
| supply_current | at most 1.5 | 1.3317 | mA | ff_cold |  |
| stability | at most 1 | 2.2756e-07 | % | x_ss_108_t85_bcs |  |
| bandwidth_lit | at least 10 | 7.2569 | MHz | x_ff_108_t85_wcs | miss |
| peaking_lit | at most 1 | 2.7551 | dB | x_ss_108_m40_bcs | miss |
| decision_swing | at least 40 | 73.572 | mV | x_ss_108_m40_bcs |  |

## Points to keep

- ss_hot: noise_input 18.847 nA lies within 10 % of max 20; bandwidth_lit 9.3951 MHz misses min 10
- ss_cold: peaking_lit 1.9535 dB misses max 1
- x_ss_108_t85_bcs: noise 18.156 nA lies within 10 % of max 20; noise_input 18.841 nA lies within 10 % of max 20; peaking_lit 0.91829 dB lies within 10 % of max 1
- x_ss_108_m40_bcs: peaking_lit 2.7551 dB misses max 1
- x_ff_132_t85_wcs: bandwidth_lit 8.4674 MHz misses min 10
- x_tt_108_t85_typ: bandwidth_lit 10.282 MHz lies within 10 % of min 10
- x_tt_108_t85_wcs: bandwidth_lit 8.4979 MHz misses min 10
- x_tt_132_t85_wcs: bandwidth_lit 9.4192 MHz misses min 10
- x_ss_108_m40_typ: peaking_lit 2.3903 dB misses max 1
- x_ss_108_t85_typ: noise_input 18.843 nA lies within 10 % of max 20
- x_ss_132_t85_wcs: bandwidth_lit 10.018 MHz lies within 10 % of min 10
- x_ff_108_t85_typ: bandwidth_lit 9.0098 MHz misses min 10
- x_ff_108_t85_wcs: bandwidth_lit 7.2569 MHz misses min 10
- x_ff_132_t85_typ: bandwidth_lit 10.132 MHz lies within 10 % of min 10
- x_sf_108_t85_typ: bandwidth_lit 10.399 MHz lies within 10 % of min 10
- x_sf_108_t85_wcs: bandwidth_lit 8.7536 MHz misses min 10
- x_sf_132_t85_wcs: bandwidth_lit 9.5364 MHz misses min 10
- x_fs_108_t85_typ: bandwidth_lit 9.8502 MHz misses min 10
- x_fs_108_t85_wcs: bandwidth_lit 7.9243 MHz misses min 10
- x_fs_132_t85_typ: bandwidth_lit 10.896 MHz lies within 10 % of min 10
- x_fs_132_t85_wcs: bandwidth_lit 9.1105 MHz misses min 10

## Stretch rows

Stretch rows gate nothing, so their marks keep no point.

| Row | Limit | Worst | Unit | Where | Mark |
|---|---|---|---|---|---|
| noise_stretch | at most 12 | 18.156 | nA | x_ss_108_t85_bcs | miss |
| area | at most 20000 | 3213.6 | um2 | the bounding box of tia10 |  |

## Rows left out

- offset is left out because it runs 30 mismatch samples at the typical corner only.

# Light states of build/crossings/tia10.toml

Written by tools/crossings.py from the ac bench's run logs under build/signoff/tia10-crossings/spec/ac, at 63 corners. Peaking is judged against the row peaking_lit (at most 1 dB) and bandwidth against bandwidth_lit (at least 10 MHz). drawn states draw the photocurrent out of in and raise out, pushed states push it into in and lower out.

| State | Peaking, largest (dB) | Where | Bandwidth, least (MHz) | Where |
|---|---|---|---|---|
| dark | 0 | tt | 11.628 | x_ff_132_t85_wcs |
| drawn_0u5 | 0.05501 | x_ss_108_m40_bcs | 12.34 | x_ff_132_t85_wcs |
| drawn_1u0 | 0.46375 | x_ss_108_m40_bcs | 13.142 | x_ff_132_t85_wcs |
| drawn_1u5 | 1.3594 (miss) | x_ss_108_m40_bcs | 14.036 | x_ff_132_t85_wcs |
| drawn_2u0 | 2.7551 (miss) | x_ss_108_m40_bcs | 14.971 | x_ff_132_t85_wcs |
| pushed_0u5 | 0 | tt | 10.79 (near) | x_ff_108_t85_wcs |
| pushed_1u0 | 0 | tt | 9.9249 (miss) | x_ff_108_t85_wcs |
| pushed_1u5 | 0 | tt | 8.907 (miss) | x_ff_108_t85_wcs |
| pushed_2u0 | 0 | tt | 7.2569 (miss) | x_ff_108_t85_wcs |

## Every state at x_ss_108_m40_bcs, the point of the largest lit peaking

| State | Peaking (dB) | Bandwidth (MHz) |
|---|---|---|
| dark | 0 | 23.025 |
| drawn_0u5 | 0.05501 | 26.316 |
| drawn_1u0 | 0.46375 | 30.087 |
| drawn_1u5 | 1.3594 (miss) | 33.842 |
| drawn_2u0 | 2.7551 (miss) | 37.005 |
| pushed_0u5 | 0 | 20.445 |
| pushed_1u0 | 0 | 18.558 |
| pushed_1u5 | 0 | 17.252 |
| pushed_2u0 | 0 | 16.408 |

## Every state at x_ff_108_t85_wcs, the point of the least lit bandwidth

| State | Peaking (dB) | Bandwidth (MHz) |
|---|---|---|
| dark | 0 | 11.744 |
| drawn_0u5 | 0 | 12.905 |
| drawn_1u0 | 0 | 14.353 |
| drawn_1u5 | 0 | 16.121 |
| drawn_2u0 | 0 | 18.069 |
| pushed_0u5 | 0 | 10.79 (near) |
| pushed_1u0 | 0 | 9.9249 (miss) |
| pushed_1u5 | 0 | 8.907 (miss) |
| pushed_2u0 | 0 | 7.2569 (miss) |
