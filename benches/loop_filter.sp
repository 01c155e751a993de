loop filter admittance at tune, for its resistor and two capacitors at the corner
.param tune_dc = 1.0

vtune tune 0 dc {tune_dc} ac 1
xfilter tune 0 loop_filter

.control
set num_threads=1
ac dec 10 1k 1g
let admittance = -i(vtune)
set wr_singlescale
wrdata loop_filter.txt real(admittance) imag(admittance)
let points = length(frequency)
print points
.endc
.end
