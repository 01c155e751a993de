* behavioural oscillator and divider for the settling run, one set that replaces every block from tune to div_clk
* the oscillator's clock reaches the divider on a global digital node, so the only analog node at the tank's rate is tank_p
* tank_p shows the oscillator's cycles only from tank_from on, for the lock reader's count, because each of its edges costs time steps
* osc_f0 at osc_v0 with gain osc_kvco is fitted at the lock point, divider_delay to the divider bench
.global settling_clock

.subckt varactor tank_p tank_n tune vdd
aosc tune settling_clock settling_osc
ainvert settling_clock clock_b settling_inverter
vwindow window_level 0 pulse(0 1 {tank_from} 10p 10p 1 2)
awindow [window_level] [window] settling_window
agate [clock_b window] gated settling_gate
atank [gated] [tank_p] settling_tank
bmiddle tank_n 0 v = 0.65
* the transistor varactor's load on tune with the tank oscillating, read by the tune load deck at the preset
ctune tune 0 {osc_load}
.model settling_osc d_osc(cntl_array=[-1 3] freq_array=[{osc_f0-osc_kvco*(osc_v0+1)} {osc_f0+osc_kvco*(3-osc_v0)}]
+ duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p)
.model settling_inverter d_inverter(rise_delay=1p fall_delay=1p)
.model settling_window adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model settling_gate d_and(rise_delay=1p fall_delay=1p)
.model settling_tank dac_bridge(out_low=0.2 out_high=1.1 t_rise=40p t_fall=40p)
.ends varactor

.subckt vco vdd vss tank_p tank_n ctap ibias ibias_ptat
rbias vdd ibias 8k
rbias_ptat vdd ibias_ptat 5.6k
rctap ctap vss 1k
.ends vco

.subckt coil tank_p tank_n ctap
rp tank_p ctap 10k
rn tank_n ctap 10k
.ends coil

.subckt cap_bank vdd vss tank_p tank_n band1 band0
cp tank_p vss 1f
cn tank_n vss 1f
.ends cap_bank

.subckt cml_buffer vdd vss in_p in_n out_p out_n ibias
rbias ibias vss 6k
rp out_p vss 10k
rn out_n vss 10k
.ends cml_buffer

.subckt cml_to_cmos vdd vss in_p in_n out ibias
rbias ibias vss 12k
rout out vss 10k
.ends cml_to_cmos

.subckt prescaler vdd vss clk mc out
rout out vss 10k
.ends prescaler

.subckt swallow_counter vdd vss clk tc swallow mc
rmc mc vss 10k
.ends swallow_counter

* 31 oscillator cycles a period, the first div_clk edge about 8 ns in, late enough to clear the pfd before it
.subckt program_counter vdd vss clk program3 program2 program1 program0 tc
adivide settling_clock divided settling_divider
aout [divided] [tc] settling_output
.model settling_divider d_fdiv(div_factor=31 high_cycles=1 i_count=11 rise_delay={divider_delay} fall_delay={divider_delay})
.model settling_output dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p)
.ends program_counter
