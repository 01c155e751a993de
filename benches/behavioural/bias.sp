* behavioural bias
.subckt bias vdd vss pll_en ibias_pump ibias_tap ibias_vco ibias_cml ibias_conv ibias_ptat
bpump vdd ibias_pump i = {10u * (v(pll_en) > 0.9 ? 1 : 0)}
btap vdd ibias_tap i = {10u * (v(pll_en) > 0.9 ? 1 : 0)}
bvco ibias_vco vss i = {100u * (v(pll_en) > 0.9 ? 1 : 0)}
bptat ibias_ptat vss i = {140u * (v(pll_en) > 0.9 ? 1 : 0)}
bcml vdd ibias_cml i = {100u * (v(pll_en) > 0.9 ? 1 : 0)}
bconv vdd ibias_conv i = {50u * (v(pll_en) > 0.9 ? 1 : 0)}
.ends bias
