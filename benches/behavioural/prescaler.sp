* behavioural 2/3 prescaler, divides by 3 while mc is high
.subckt prescaler vdd vss clk mc out
ain [clk mc] [dclk dmc] prescaler_adc
afirst next dclk NULL NULL first firstb prescaler_dff
asecond first dclk NULL NULL second secondb prescaler_dff
aswallow [second dmc] swallowed prescaler_and
anext [first swallowed] next prescaler_nor
aout [first] [out] prescaler_dac
.model prescaler_adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model prescaler_dff d_dff(clk_delay=10p rise_delay=1p fall_delay=1p ic=0)
.model prescaler_and d_and(rise_delay=1p fall_delay=1p)
.model prescaler_nor d_nor(rise_delay=1p fall_delay=1p)
.model prescaler_dac dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p)
.ends prescaler
