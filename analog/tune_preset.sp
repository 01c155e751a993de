* tune preset taps and hold buffer
.subckt tune_preset vdd vss ibias ctap hold sel1 sel0 tune

* control complements
* hold_b drives the pass pmos gate, so it is sized for about 1 ns
xhold_n hold_b hold vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhold_p hold_b hold vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* the buffer shuts down about 10 ns after the pass gate opens, so its sink cannot pull tune while the gate is still on
xlate_n late_b hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlate_p late_b hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlate_c late_b vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xlate_bn late late_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlate_bp late late_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsel1_n sel1_b sel1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel1_p sel1_b sel1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsel0_n sel0_b sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsel0_p sel0_b sel0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* tap decode, 00 low, 01 and 11 middle, 10 high
xlow_p1 low_x sel1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlow_p0 pick_low sel0 low_x vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlow_n1 pick_low sel1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlow_n0 pick_low sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhigh_p1 high_x sel1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhigh_p0 pick_high sel0 high_x vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhigh_n1 pick_high sel1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhigh_n0 pick_high sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlow_bn pick_low_b pick_low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlow_bp pick_low_b pick_low vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhigh_bn pick_high_b pick_high vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhigh_bp pick_high_b pick_high vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* tank common mode from the coil's centre tap
* 100 kohm and 1 pF take the second harmonic down to about 0.1 mV and settle in 0.5 us
xsense ctap common vss sky130_fd_pr__res_high_po_0p35 l=96
xsense_c common vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* one varactor finger as a replica of its transition, the common mode plus its source-gate voltage
* its drain current is copied 1:1 into the bottom of the string, so ibias splits in half at the replica's source
xreplica replica_drain common replica vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreplica_diode replica_drain replica_drain vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreplica_copy tap_low replica_drain vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ceiling of the window, a second finger beside the replica with its gate one source-gate voltage under a level
* 93 kohm below vdd, so that the replica's source follows the lower of the two and the high tap stays under the
* pump's vdd - 0.2 V at slow devices and -40 C
* 0.465 V rather than 0.425 V, since the second finger's source sits about 20 mV above its diode's once it takes over
xceiling_r vdd ceiling vss sky130_fd_pr__res_high_po w=1.41 l=398
xceiling_diode ceiling_gate ceiling_gate ceiling vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xceiling_copy ceiling_gate replica_drain vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xceiling_select replica_drain ceiling_gate replica vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tap string of res_high_po at the loop filter's width, 20 kohm in 85.6 um
* 10 uA through 20 and 2.5 kohm and 5 uA through 35 kohm give two 0.2 V steps, with the middle tap 25 mV above the replica
xstring_high ibias tap_mid vss sky130_fd_pr__res_high_po w=1.41 l=85.6
xstring_offset tap_mid replica vss sky130_fd_pr__res_high_po w=1.41 l=9.65
xstring_low replica tap_low vss sky130_fd_pr__res_high_po w=1.41 l=150.7

* tap select onto the buffer input, gate loads only
xpass_low_n tap_low pick_low target vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpass_low_p tap_low pick_low_b target vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpass_mid_n tap_mid sel0 target vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpass_mid_p tap_mid sel0_b target vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpass_high_n ibias pick_high target vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpass_high_p ibias pick_high_b target vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* buffer bias from the string top, about 10 uA while held
* the gate draws nothing from the string, and no ibias means no buffer current
xbias_sense bias_p ibias bias_s vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias_r bias_s bias_e vss sky130_fd_pr__res_high_po w=1.41 l=257
xbias_switch bias_e late vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias_diode bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias_copy bias_n bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias_n bias_n bias_n vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* lvt pair for headroom at the 0.8 V tap, lvt loads keep it saturated at the 1.2 V tap
xtail tail bias_n vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xinput_target first target tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xinput_tune mirror tune tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xload_mirror mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xload_first first mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

* output stage, 150 uA class a sink covers the 75 uA that the filter resistor draws at a rail start
xdrive_p drive first vdd vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=1 nf=24 ad=34.8 as=37.7 pd=247 ps=267.5
xdrive_n drive bias_n vss vss sky130_fd_pr__nfet_01v8 w=120 l=2 nf=15 ad=18.56 as=18.56 pd=132.6 ps=132.6
* miller compensation with a nulling resistor near 1/gm of the output pmos
xcompensation first compensation_r sky130_fd_pr__cap_mim_m3_1 w=39 l=39
xnull compensation_r drive vss sky130_fd_pr__res_high_po w=1.41 l=2

* pass gate, lvt pmos for low resistance at mid rail and cold
* feedback is taken on tune, so the gate resistance carries no error
* short channels keep the resistance with a small channel charge, which would land on tune at release
xhold_pass_n drive hold tune vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.35 nf=1 ad=1.218 as=1.218 pd=8.98 ps=8.98
xhold_pass_p drive hold_b tune vdd sky130_fd_pr__pfet_01v8_lvt w=22.4 l=0.35 nf=4 ad=3.248 as=4.872 pd=26.12 ps=39.18
* half-size dummies on tune take back the half of each channel's charge that the pass gate leaves there
xhold_dummy_n tune hold_b tune vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.35 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
xhold_dummy_p tune hold tune vdd sky130_fd_pr__pfet_01v8_lvt w=11.2 l=0.35 nf=2 ad=1.624 as=3.248 pd=13.06 ps=26.12

* off while released
xoff_bias_p bias_p late vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_bias_n bias_n late_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_first first late vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* drive goes to vss so that the lvt pass device sees a reverse gate voltage
xoff_drive drive late_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends tune_preset
