* loop filter

.subckt loop_filter tune vss

* zero resistor, 13.4 kOhm at 325 ohm/sq with the head resistance
* 1.41 um, a kit width, keeps the body one 57 um strip
xr tune integrator vss sky130_fd_pr__res_high_po w=1.41 l=57

* integrating capacitor, forty 30 um plates of 1.8 pF each, about 72 pF
xc1_0 integrator vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1_1 integrator vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1_2 integrator vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1_3 integrator vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1_4 integrator vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1_5 integrator vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1_6 integrator vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1_7 integrator vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1_8 integrator vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1_9 integrator vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1_10 integrator vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1_11 integrator vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1_12 integrator vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1_13 integrator vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1_14 integrator vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1_15 integrator vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1_16 integrator vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1_17 integrator vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1_18 integrator vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1_19 integrator vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1_20 integrator vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1_21 integrator vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1_22 integrator vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1_23 integrator vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1_24 integrator vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1_25 integrator vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1_26 integrator vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1_27 integrator vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1_28 integrator vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1_29 integrator vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1_30 integrator vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1_31 integrator vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1_32 integrator vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1_33 integrator vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1_34 integrator vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1_35 integrator vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1_36 integrator vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1_37 integrator vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1_38 integrator vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1_39 integrator vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7

* ripple capacitor, two plates of 1.7 pF, about 3.4 pF
* the varactor adds about 1.7 pF on tune at the tt lock point, which brings C2 to about 5.1 pF and C1/C2 to 14
xc2_0 tune vss sky130_fd_pr__cap_mim_m3_1 w=30 l=28.2
xc2_1 tune vss sky130_fd_pr__cap_mim_m3_1 w=30 l=28.2

.ends loop_filter
