varactor c-v sweep, pfet_01v8_lvt with source and drain on tune and bulk at vdd

.param w=4 l=0.5 nf=2
* the gate range holds the tank's swing with its harmonics, which dips below ground at ff_cold
.param gate_start=-0.3 gate_stop=1.8 gate_step=0.02
.param tune_start=0 tune_stop=1.8 tune_step=0.05
.param frequency=10e6
.csparam gate_start={gate_start}
.csparam gate_stop={gate_stop}
.csparam gate_step={gate_step}
.csparam tune_start={tune_start}
.csparam tune_stop={tune_stop}
.csparam tune_step={tune_step}
.csparam frequency={frequency}

vsupply bulk 0 {vdd}
vgate gate 0 dc 0 ac 1
vtune tune 0 dc 0
* junction areas for 0.29 um of diffusion beside each finger, shared between fingers
xvaractor tune gate tune bulk sky130_fd_pr__pfet_01v8_lvt w={w} l={l} nf={nf}
+ ad={floor((nf+1)/2)*0.29*w/nf} as={floor((nf+2)/2)*0.29*w/nf}
+ pd={2*floor((nf+1)/2)*(0.29+w/nf)} ps={2*floor((nf+2)/2)*(0.29+w/nf)}

.control
set num_threads=1
set wr_singlescale
* appendwrite adds to a sweep left by an earlier run, so that is removed first
set appendwrite
shell rm -f cv.txt
let cmin = 1
let cmax = 0
let points = 0
let tunecount = floor((tune_stop - tune_start)/tune_step + 0.5) + 1
let gatecount = floor((gate_stop - gate_start)/gate_step + 0.5) + 1
let tuneindex = 0
while tuneindex < tunecount
  let tunebias = tune_start + tuneindex*tune_step
  alter vtune dc = $&tunebias
  let gateindex = 0
  while gateindex < gatecount
    let gatebias = gate_start + gateindex*gate_step
    alter vgate dc = $&gatebias
    ac lin 1 $&frequency $&frequency
    let capacitance = -imag(i(vgate))/(2*pi*const.frequency)
    let gatevoltage = const.gatebias + 0*capacitance
    let tunevoltage = const.tunebias + 0*capacitance
    wrdata cv.txt gatevoltage tunevoltage capacitance
    if capacitance < const.cmin
      let const.cmin = capacitance
    end
    if capacitance > const.cmax
      let const.cmax = capacitance
    end
    let const.points = const.points + 1
    destroy
    let gateindex = gateindex + 1
  end
  let tuneindex = tuneindex + 1
end
let cmin_ff = cmin*1e15
let cmax_ff = cmax*1e15
print points
print cmin_ff
print cmax_ff
.endc
.end
