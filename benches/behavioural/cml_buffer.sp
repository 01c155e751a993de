* behavioural cml output buffer
.subckt cml_buffer vdd vss in_p in_n out_p out_n ibias
rbias ibias vss 6k
bp drive_p vss v = {1.5 - 0.2*(1 + tanh(10*(v(in_p) - v(in_n))))}
bn drive_n vss v = {1.5 - 0.2*(1 + tanh(10*(v(in_n) - v(in_p))))}
rp drive_p out_p 200
rn drive_n out_n 200
.ends cml_buffer
