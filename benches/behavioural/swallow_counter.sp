* behavioural swallow counter, mc high through the prescaler cycle after each reload when swallow is set
.subckt swallow_counter vdd vss clk tc swallow mc
ain [tc swallow] [dtc dswallow] swallow_adc
aand [dtc dswallow] dmc swallow_and
aout [dmc] [mc] swallow_dac
.model swallow_adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model swallow_and d_and(rise_delay=1p fall_delay=1p)
.model swallow_dac dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p)
.ends swallow_counter
