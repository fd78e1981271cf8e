clocked start-up of the common-mode feedback from cmfb held near each rail, no restorer

vdd vdd 0 {vdd}
iref vdd ibias 10u

* phases at 10 MHz, each high for 48 ns between the mid-points of its edges, 2 ns apart
vphi2 phi2 0 pulse({vdd} 0 47.9n 0.2n 0.2n 51.8n 100n)
vphi1 phi1 0 pulse(0 {vdd} 49.9n 0.2n 0.2n 47.8n 100n)

xdut vdd 0 inp inn outp outn ibias phi1 phi2 vcm cmfb ota
cloadp outp 0 2p
cloadn outn 0 2p

* switched-capacitor feedback at beta = 0.5 as in the step bench. Cs is 1 pF less the 414 fF that
* each input of the amplifier presents at tt.
.param feedback_cap=1p
.param sampling_cap=0.586p
cfp outp inn {feedback_cap}
cfn outn inp {feedback_cap}
csp inp drivep {sampling_cap}
csn inn driven {sampling_cap}

* front-end reset in phi2, each cf shorted and both inputs on vcm
.model reset sw vt={vdd/2} vh=0 ron=100 roff=1e13
sfp outp inn phi2 0 reset
sfn outn inp phi2 0 reset
sip inp vcm phi2 0 reset
sin inn vcm phi2 0 reset

* steps of 0.5 V times Cf/Cs on each side at the start of every phi1 phase, +1 V then -1 V at the output
.param drive_step={0.5*feedback_cap/sampling_cap}
vdrivep drivep 0 pulse({vdd/2 - drive_step/2} {vdd/2 + drive_step/2} 49.9n 0.2n 0.2n 99.8n 200n)
vdriven driven 0 pulse({vdd/2 + drive_step/2} {vdd/2 - drive_step/2} 49.9n 0.2n 0.2n 99.8n 200n)

* cmfb held at 0.3 V (high = 0) or vdd - 0.3 V (high = 1) for the operating point, released at 0.5 ns
.param high=0
vstart start 0 {0.3 + high*(vdd - 0.6)}
vhold hold 0 pwl(0 1 0.4n 1 0.5n 0)
.model hold sw vt=0.5 vh=0 ron=1 roff=1e15
shold cmfb start hold 0 hold

* the kit's xhigh_po body resistance falls with the voltage across it and turns negative far past the
* rail, which gives the operating point a root with the vcm ladder taps hundreds of volts off; the taps
* start from their divider values
.nodeset v(xdut.xbias.vcm_ladder_1)={5*vdd/6} v(xdut.xbias.vcm_ladder_2)={4*vdd/6}
+ v(xdut.xbias.vcm_ladder_4)={2*vdd/6} v(xdut.xbias.vcm_ladder_5)={vdd/6}

* at ngspice's default gmin the junctions of the off switches on cmfb leak up to a picoampere from a
* node that holds its level only by charge
.option gmin=1e-15

* twice the 26 cycles that the slowest start, fast_cold from near vdd, took to come within 50 mV
.csparam cycles=52

.control
set num_threads=1
let period = 100n
let sampled = 97.9n
let step = 0.1n
let stop = cycles*period

foreach high 0 1
  if $high = 0
    set side = low
  else
    set side = high
  end
  alterparam high = $high
  reset
  save outp outn vcm vdd
  tran 0.1n $&stop 0 0.5n

  * one sample at the end of each phi1 phase, on a time base of 0.1 ns
  linearize v(outp) v(outn) v(vcm) v(vdd)

  * ngspice reads an index past the end of a vector as its last value, so a short run is refused
  if floor(((cycles - 1)*period + sampled)/step + 0.5) >= length(time)
    echo "Error: the run ends before the last sample"
    quit 1
  end

  let error_mv = vector(cycles)
  let cycle = 1
  while cycle <= cycles
    let at = floor(((cycle - 1)*period + sampled)/step + 0.5)
    let sample_mv = 1e3*((v(outp)[at] + v(outn)[at])/2 - v(vcm)[at])
    let vcm_mv = 1e3*(v(vcm)[at] - v(vdd)[at]/2)
    let error_mv[cycle - 1] = sample_mv
    echo "$side start cycle $&cycle common-mode error $&sample_mv mV, vcm $&vcm_mv mV from vdd/2"
    let cycle = cycle + 1
  end

  * first cycle after the last sample outside 50 mV, one past the run when the last is outside
  let settled = cycles + 1
  let cycle = cycles
  while cycle >= 1
    if abs(error_mv[cycle - 1]) > 50
      break
    end
    let settled = cycle
    let cycle = cycle - 1
  end

  if $high = 0
    let startup_low_error_mv = abs(error_mv[cycles - 1])
    let startup_low_cycle = settled
    let startup_low_vcm_mv = abs(vcm_mv)
    print startup_low_error_mv startup_low_cycle startup_low_vcm_mv
  else
    let startup_high_error_mv = abs(error_mv[cycles - 1])
    let startup_high_cycle = settled
    let startup_high_vcm_mv = abs(vcm_mv)
    print startup_high_error_mv startup_high_cycle startup_high_vcm_mv
  end
end

let startup_cycles = cycles
print startup_cycles
.endc

.end
