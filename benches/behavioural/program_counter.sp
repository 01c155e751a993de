* behavioural program counter, fixed at P = 15 whatever the program inputs
.subckt program_counter vdd vss clk program3 program2 program1 program0 tc
ain [clk] [dclk] program_adc
adivide dclk dtc program_divider
aout [dtc] [tc] program_dac
.model program_adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model program_divider d_fdiv(div_factor=15 high_cycles=1 i_count=0 rise_delay=10p fall_delay=10p)
.model program_dac dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p)
.ends program_counter
