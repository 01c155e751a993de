# Static phase error from the PFD's unequal driver loads

With the pump of commit 7d30ec2 the pump bench read a static phase error of 11.9 ps at tt, 15.7 ps at ss_hot and 14.7 ps at ff_cold (pump bench, nominal runs, schematic), and the loop bench's settling run at ss_hot ended at 20.9 ps, outside the lock test's 20 ps. The up and dn currents differ by only 0.2 to 0.3 %, worth under 1 ps at the 100 to 200 ps overlap.

## Cause

A bench with tune held at 1.0 V reads the pump's net charge in one reference cycle at three edge offsets, which gives the offset where the charge nets to zero. With the transistor PFD that offset was 16.9 ps at tt, 20.2 ps at ss_hot and 17.3 ps at ff_cold (held-tune charge runs outside CI, schematic, code 40). With the PFD replaced by ideal up, upb, dn and dnb pulses of equal timing, the pump alone gave -0.24, -0.18 and -0.24 fC a cycle, or -4.4, -3.3 and -4.1 ps. So the PFD's timing made up about 21 to 24 ps of the error and the pump's own charge injection a few picoseconds the other way.

The two flip-flops are copies, but their final drivers are not. up and upb are pulled up by 8 um PMOS devices, dn and dnb pulled down by 3 um NMOS devices, so the up side's middle inverter and its always-on pass gate drive about 8.4 um of gate against 3.6 um on the dn side. The pass gate shows that load to the state node itself. With the edges aligned at the pads, the up state node rose 124 ps after its clock buffer at tt and the dn state node 109 ps after its own (106 and 91 ps at ff_cold, node timing runs outside CI, schematic), and at the steering switches dn turned on 50 to 65 ps earlier than up and off 15 to 35 ps earlier, so the dn pulse was about 25 ps wider.

## Fix

Each side's middle inverter and pass gate now carry dummy gate loads of the other side's strong device type, an NMOS of 1.55 um on up_middle and up_pass and a PMOS of 4.4 um on dn_middle and dn_pass. That is 0.6 of the width difference. Full-width dummies overshot to -8.8 ps at tt and -7.6 ps at ff_cold in the held-tune bench, and half-width ones left 10.3 ps at ss_hot. Widening the pass gates instead also cut the error at tt but spread the corners from -2.8 ps at ss_hot to 9.6 ps at ff_cold, since it leaves the unequal loads in place.

## Results

| corner | static phase error before | after | overlap after |
|---|---|---|---|
| tt | 11.9 ps | -3.9 ps | 151 ps |
| ss_hot | 15.7 ps | 2.0 ps | 205 ps |
| ff_cold | 14.7 ps | -1.4 ps | 114 ps |

All figures are nominal runs of the pump bench on the schematic, outside CI. The overlap stays at or above its earlier 145, 205 and 107 ps. The loop bench at ss_hot now locks, with its settling run ending at 10.6 ps against 20.9 ps before and its half means 0.87 ps apart (loop bench, ss_hot, schematic, a working run outside CI). The settling run is larger than the pump bench because the loop runs the pump at code 23, about 26 uA, against the bench's code 40. Mismatch samples were not run.
