* behavioural tri-state pfd
.subckt pfd vdd vss ref div hold up upb dn dnb
ain [ref div hold] [dref ddiv dhold] pfd_adc
ahigh dhigh pfd_one
arst [both dhold] reset pfd_or
aup dhigh dref NULL reset dup dupb pfd_dff
adn dhigh ddiv NULL reset ddn ddnb pfd_dff
aand [dup ddn] both pfd_and
aout [dup dupb ddn ddnb] [up upb dn dnb] pfd_dac
.model pfd_adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model pfd_one d_pullup
.model pfd_or d_or(rise_delay=1p fall_delay=1p)
* the reset delay sets the up and dn overlap
.model pfd_and d_and(rise_delay=200p fall_delay=1p)
.model pfd_dff d_dff(clk_delay=20p reset_delay=20p rise_delay=1p fall_delay=1p ic=0)
.model pfd_dac dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p)
.ends pfd
