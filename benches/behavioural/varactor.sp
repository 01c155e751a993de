* behavioural oscillator, the whole tank in one element
* osc_f0 at osc_v0 with gain osc_kvco, fitted to the vco bench of the corner
.subckt varactor tank_p tank_n tune vdd
aosc tune clock varactor_osc
adac [clock] [tank_p] varactor_dac
ainv clock clockb varactor_inv
adacb [clockb] [tank_n] varactor_dac
.model varactor_osc d_osc(cntl_array=[-1 3] freq_array=[{osc_f0-osc_kvco*(osc_v0+1)} {osc_f0+osc_kvco*(3-osc_v0)}]
+ duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p)
.model varactor_inv d_inverter(rise_delay=1p fall_delay=1p)
.model varactor_dac dac_bridge(out_low=0.2 out_high=1.1 t_rise=40p t_fall=40p)
.ends varactor
