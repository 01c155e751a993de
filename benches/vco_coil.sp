coil inductance and q at the centre frequency
xcoil tank_p tank_n ctap coil
* the tap is a virtual ground under a balanced drive
vtap ctap 0 0
iin_p 0 tank_p dc 0 ac 1
iin_n tank_n 0 dc 0 ac 1
.control
set num_threads=1
ac lin 1 2.44g 2.44g
let impedance = v(tank_p) - v(tank_n)
let coil_inductance_nh = imag(impedance) / (2 * pi * 2.44e9) * 1e9
let coil_q = imag(impedance) / real(impedance)
let coil_parallel_ohm = mag(impedance) * mag(impedance) / real(impedance)
print coil_inductance_nh coil_q coil_parallel_ohm
.endc
.end
