whole pll at 2.48 ghz from the lock voltage
* defaults for a run by hand, the loop part sets each of them
.param tune_start=1.0 ref_delay=20n clear_delay=1 release=30n stop=3u step=8p power_from=2u
.csparam stop={stop} step={step} power_from={power_from}
* the stand-in oscillator and divider, used only when the bench puts them ahead of the cells
.param osc_f0=2.48g osc_v0=1.0 osc_kvco=-200meg osc_load=1.7p divider_delay=10p tank_from=0
.param preset_ron=100
.param band1=0 band0=0 code5=1 code4=0 code3=1 code2=0 code1=0 code0=0 swallow=1

* supply and enable
vdd vdd 0 {vdd}
ven enable 0 {vdd}
ren enable pll_en 1k

* 80 mhz reference through a 50 ohm source
* a lone early edge clears a dn state that div_clk set at power-up
vref ref_clock 0 pulse(0 {vdd} {ref_delay} 100p 100p 6.15n 12.5n)
vclear ref_source ref_clock pulse(0 {vdd} {clear_delay} 100p 100p 1n 1)
rref ref_source ref_in 50

* static control through 1k
vband1 band1_source 0 {band1*vdd}
vband0 band0_source 0 {band0*vdd}
rband1 band1_source band1 1k
rband0 band0_source band0 1k
vcode5 code5_source 0 {code5*vdd}
vcode4 code4_source 0 {code4*vdd}
vcode3 code3_source 0 {code3*vdd}
vcode2 code2_source 0 {code2*vdd}
vcode1 code1_source 0 {code1*vdd}
vcode0 code0_source 0 {code0*vdd}
rcode5 code5_source code5 1k
rcode4 code4_source code4 1k
rcode3 code3_source code3 1k
rcode2 code2_source code2 1k
rcode1 code1_source code1 1k
rcode0 code0_source code0 1k
vhold hold 0 0
vsel1 sel1 0 0
vsel0 sel0_source 0 {vdd}
rsel0 sel0_source sel0 1k
vprogram program_source 0 {vdd}
rprogram program_source program 1k
vswallow swallow_source 0 {swallow*vdd}
rswallow swallow_source swallow 1k

xpll vdd 0 ref_in clk_out_p clk_out_n div_clk pll_en band1 band0
+ code5 code4 code3 code2 code1 code0 hold sel1 sel0
+ program program program program swallow pll

* adc clock pins and the control logic's input
cload_p clk_out_p 0 250f
cload_n clk_out_n 0 250f
cload_div div_clk 0 5f

* preset tune and kick the tank
* the preset source holds tune until the tank has started, which pumps charge into tune through the varactors
* an .ic on tune as well stalled the operating point at ff_cold, so the switch alone sets it
.ic v(xpll.xfilter.integrator)={tune_start} v(xpll.tank_p)=0.8 v(xpll.tank_n)=0.5
* with the converter's output free the prescaler's dynamic stages left the operating point without a solution at ff_cold
.ic v(xpll.vco_clk)=0
* start state of the dynamic nodes, which have no dc solution at ff_cold
* the settling run drops the divider's line, since its stand-ins lack those nodes
.include $ROOT/benches/initial/pll_pfd.sp
.include $ROOT/benches/initial/pll_divider.sp
vpreset preset 0 {tune_start}
vrelease release_control 0 pulse({vdd} 0 {release} 100p 100p 1 2)
spreset preset xpll.tune release_control 0 preset_switch
.model preset_switch sw vt={vdd/2} vh=0.1 ron={preset_ron} roff=1e12

.option method=trap klu
.control
set num_threads=1
set wr_singlescale
save v(ref_in) v(div_clk) v(xpll.tank_p) v(xpll.tank_n) v(xpll.tune) v(xpll.up) v(xpll.dn) i(vdd)
tran $&step $&stop 0 $&step
let supply_ma = -i(vdd)*1e3
meas tran supply_avg_ma avg supply_ma from=$&power_from to=$&stop
let tank = v(xpll.tank_p)-v(xpll.tank_n)
wrdata loop.dat v(ref_in) v(div_clk) tank v(xpll.tune) v(xpll.up) v(xpll.dn)
rusage all
.endc
.end
