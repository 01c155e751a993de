* tri-state phase-frequency detector of dynamic flip-flops

.subckt pfd vdd vss ref div hold up upb dn dnb

* input buffers
* the first stage is small to keep the load on the pad line and the counter low
xref_n1 ref_b ref vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xref_p1 ref_b ref vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xref_n2 clock_ref ref_b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xref_p2 clock_ref ref_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=2 ad=0.3654 as=0.7308 pd=3.1 ps=6.2
xdiv_n1 div_b div vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdiv_p1 div_b div vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xdiv_n2 clock_div div_b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xdiv_p2 clock_div div_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=2 ad=0.3654 as=0.7308 pd=3.1 ps=6.2

* hold complement
xhold_n hold_b hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold_p hold_b hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* up flip-flop
* arm node, charged while the clock and reset are low, cleared by reset
xup_pa1 up_arm_s reset vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xup_pa2 up_arm clock_ref up_arm_s vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xup_na up_arm reset vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* evaluate node, discharged on the rising clock edge while armed
xup_pb up_eval up_arm vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xup_nb1 up_eval up_arm up_eval_s vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xup_nb2 up_eval_s clock_ref vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* weak keeper, long so that both transitions overpower it
xup_kn up_eval up_state vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xup_kp up_eval up_state vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xup_n1 up_state up_eval vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xup_p1 up_state up_eval vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* up and upb with matched delay
* the always-on transmission gate stands in for one inverter of the true path
* strong pull-up and weak pull-down, so that up and upb cross high and both NMOS steering switches conduct at the crossing
* the weak devices set the pulse ends that the steering sees, so they are four times the minimum length and large for matching
* at l = 0.6 they drive less than at l = 0.15 with the same width over length, and at four times the width dn crossed half supply
* for only 10 ps at ff, 125 C and 1.71 V, so they are six times as wide
* the pass gate shows the final drivers' gates to the state node, and with the weak devices this large the two sides' gate areas
* differ by 0.1 um2, less than the 0.3 um2 that the former gate loads left, so neither side carries a load device
xup_n2 up_middle up_state vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xup_p2 up_middle up_state vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xup_n3 up up_middle vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.6 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xup_p3 up up_middle vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xup_tn up_pass vdd up_state vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xup_tp up_pass vss up_state vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xup_n4 upb up_pass vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.6 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xup_p4 upb up_pass vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* dn flip-flop, a copy of the up flip-flop with its drivers skewed the other way for the PMOS steering switches
xdn_pa1 dn_arm_s reset vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xdn_pa2 dn_arm clock_div dn_arm_s vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xdn_na dn_arm reset vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdn_pb dn_eval dn_arm vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xdn_nb1 dn_eval dn_arm dn_eval_s vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xdn_nb2 dn_eval_s clock_div vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xdn_kn dn_eval dn_state vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdn_kp dn_eval dn_state vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdn_n1 dn_state dn_eval vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdn_p1 dn_state dn_eval vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xdn_n2 dn_middle dn_state vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdn_p2 dn_middle dn_state vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xdn_n3 dn dn_middle vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdn_p3 dn dn_middle vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.6 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xdn_tn dn_pass vdd dn_state vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdn_tp dn_pass vss dn_state vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xdn_n4 dnb dn_pass vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdn_p4 dnb dn_pass vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.6 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78

* reset when both are set or while held
xboth_n1 both up_state both_s vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xboth_n2 both_s dn_state vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xboth_p1 both up_state vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xboth_p2 both dn_state vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* 2 fF on the slow pull-down of both, against 3.6 fF before, keeps up and dn overlapping by 67 ps at half supply at ff_cold,
* above the pump's 39 ps switching time there
xdelay both vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xreset_n1 reset both reset_s vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xreset_n2 reset_s hold_b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xreset_p1 reset both vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreset_p2 reset hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends pfd
