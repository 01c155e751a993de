* behavioural cap bank, the band is in the oscillator's fit
.subckt cap_bank vdd vss tank_p tank_n band1 band0
cp tank_p vss 1f
cn tank_n vss 1f
.ends cap_bank
