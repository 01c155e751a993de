* loop filter

.subckt loop_filter tune vss

* zero resistor, 8.04 kOhm at 325 ohm/sq with the head resistance
* 0.6 of the first filter's 13.4 kOhm, so that the pump code at the 400 um varactor's Kvco stays near 30,
* where the pump's residual charge gives half the static phase error that code 17 did
* 1.41 um, a kit width, keeps the body one 33.8 um strip
xr tune integrator vss sky130_fd_pr__res_high_po w=1.41 l=33.8

* integrating capacitor, 67 plates of 30 um and 1.8 pF each, about 120 pF, to keep the zero with the shorter resistor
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
xc1_40 integrator vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1_41 integrator vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1_42 integrator vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1_43 integrator vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1_44 integrator vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1_45 integrator vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1_46 integrator vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1_47 integrator vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1_48 integrator vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1_49 integrator vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1_50 integrator vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1_51 integrator vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1_52 integrator vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1_53 integrator vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1_54 integrator vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1_55 integrator vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1_56 integrator vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1_57 integrator vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1_58 integrator vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1_59 integrator vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1_60 integrator vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1_61 integrator vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1_62 integrator vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1_63 integrator vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1_64 integrator vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1_65 integrator vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7
xc1_66 integrator vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.7

* ripple capacitor, four plates of 1.7 pF, about 6.8 pF
* the varactor's load on tune, about 1.7 to 2 pF at the lock point, makes up the rest of a C2 near C1 / 14
xc2_0 tune vss sky130_fd_pr__cap_mim_m3_1 w=30 l=28.2
xc2_1 tune vss sky130_fd_pr__cap_mim_m3_1 w=30 l=28.2
xc2_2 tune vss sky130_fd_pr__cap_mim_m3_1 w=30 l=28.2
xc2_3 tune vss sky130_fd_pr__cap_mim_m3_1 w=30 l=28.2

.ends loop_filter
