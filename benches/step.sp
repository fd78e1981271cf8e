settling of a 1 V differential output step at beta = 0.5, both edges

vdd vdd 0 {vdd}
iref vdd ibias 10u

* cmfb phases at 10 MHz, each high for 48 ns with 2 ns between them, phi2 first
vphi2 phi2 0 pulse({vdd} 0 47.9n 0.1n 0.1n 52n 100n)
vphi1 phi1 0 pulse(0 {vdd} 50n 0.1n 0.1n 47.8n 100n)

xdut vdd 0 inp inn outp outn ibias phi1 phi2 vcm cmfb ota
cloadp outp 0 2p
cloadn outn 0 2p

* front end, Cs from each drive and Cf from the opposite output. Cs is 1 pF less the 414 fF that
* each input of the amplifier presents at tt, so that beta = Cf/(Cs + Cf + Cin) is 0.5 there.
.param feedback_cap=1p
.param sampling_cap=0.586p
csp drivep inp {sampling_cap}
csn driven inn {sampling_cap}
cfp outp inn {feedback_cap}
cfn outn inp {feedback_cap}

* drives step by 0.5 V times Cf/Cs in opposite senses at the start of each phi1 phase, up at 50 ns and
* back at 150 ns, for a 1 V differential output step
.param drive_step={0.5*feedback_cap/sampling_cap}
vdrivep drivep 0 pwl(0 0 50n 0 50.1n {drive_step} 150n {drive_step} 150.1n 0)
vdriven driven 0 pwl(0 0 50n 0 50.1n {-drive_step} 150n {-drive_step} 150.1n 0)

* reset through the phi2 phase before each edge, shorting Cf and tying the inputs to vcm.
* It opens in the 0.1 ns before the drives move, so that none of the step is lost into vcm.
* vopen is 0 V in the transient, and at -1 V it opens the reset for the step bench's beta run.
vreset reset_phase 0 pulse(1 0 49.9n 0.1n 0.1n 49.9n 100n)
vopen reset reset_phase dc 0
sshortp outp inn reset 0 reset_switch
sshortn outn inp reset 0 reset_switch
stiep inp vcm reset 0 reset_switch
stien inn vcm reset 0 reset_switch
.model reset_switch sw vt=0.5 vh=0 ron=100 roff=1e13

* dc restorer of the common-mode feedback for the operating point, acting over milliseconds.
* While the reset ties the outputs to vcm, a restorer on vcm sees no error and the mismatch current
* of the cell drags vcm, so it reads vcmr as the clocked network does. Through 1e13 ohm the gmin
* leakage of cmfb would drop tens of millivolts, through 1e9 ohm microvolts.
brestore restore 0 v = (v(outp) + v(outn))/2 - v(xdut.vcmr) + v(xdut.vbm6)
rrestore restore cmfb 1e9

* differential injection at the outputs for the beta run, idle in the transient
ibetap 0 outp dc 0 ac 1
ibetan 0 outn dc 0 ac 1 180

* gmin as in the op, loop and noise benches
.option gmin=1e-15

.control
set num_threads=1

* beta, the amplifier's differential input over its output with the reset open and the drives at ac
* ground. At 100 kHz the loop holds the tail and fold nodes still, so the ratio is Cf over all the
* capacitance on an input, the amplifier's own at this corner included.
alter vopen dc = -1
ac lin 1 100k 100k
let beta = real(-(v(inp) - v(inn))/(v(outp) - v(outn)))
print beta
if beta < 0.49
  echo "Error: beta of the front end is under 0.49"
  quit 1
end
if beta > 0.51
  echo "Error: beta of the front end is over 0.51"
  quit 1
end
alter vopen dc = 0

tran 0.1n 200n 0 0.1n

let vdiff = v(outp) - v(outn)
let outcm = (v(outp) + v(outn))/2
let incm = (v(inp) + v(inn))/2 - v(vcm)

* a measure that fails prints an error and leaves the value set here, which the checks refuse
let settled_rise = -1
let settled_fall = -1

* rising edge at 50 ns, settled against its value at the end of the phi1 phase
meas tran incm_rise find incm at=49.9n
meas tran start_rise find vdiff at=50n
meas tran final_rise find vdiff at=97.9n
meas tran cm_rise find outcm at=50n
meas tran cm_high_rise max outcm from=50n to=97.9n
meas tran cm_low_rise min outcm from=50n to=97.9n
let outside_rise = abs(vdiff - final_rise) - 1m
meas tran settled_rise when outside_rise=0 fall=last from=50n to=97.9n

* falling edge at 150 ns
meas tran incm_fall find incm at=149.9n
meas tran start_fall find vdiff at=150n
meas tran final_fall find vdiff at=197.9n
meas tran cm_fall find outcm at=150n
meas tran cm_high_fall max outcm from=150n to=197.9n
meas tran cm_low_fall min outcm from=150n to=197.9n
let outside_fall = abs(vdiff - final_fall) - 1m
meas tran settled_fall when outside_fall=0 fall=last from=150n to=197.9n

* an edge that starts away from vcm was not set by the reset, read as the reset opens
if abs(incm_rise) > 50m
  echo "Error: the input common mode is more than 50 mV from vcm at the rising edge"
  quit 1
end
if abs(incm_fall) > 50m
  echo "Error: the input common mode is more than 50 mV from vcm at the falling edge"
  quit 1
end

* an edge whose settling measure failed
if settled_rise < 50n
  echo "Error: the rising edge does not settle to 1 mV inside its phase"
  quit 1
end
if settled_fall < 150n
  echo "Error: the falling edge does not settle to 1 mV inside its phase"
  quit 1
end

* the ideal step is Cs/Cf times the drive step, 1 V differential
let error_rise_pct = 100*abs(final_rise - start_rise - 1)
let error_fall_pct = 100*abs(final_fall - start_fall + 1)

* an output that ends more than 0.1 % from the ideal step has not settled to 0.1 % of it,
* and a dead amplifier would read as settled at once
if error_rise_pct > 0.1
  echo "Error: the rising edge ends more than 0.1 % from the ideal step"
  quit 1
end
if error_fall_pct > 0.1
  echo "Error: the falling edge ends more than 0.1 % from the ideal step"
  quit 1
end

let settle_rise_ns = (settled_rise - 50n)*1e9
let settle_fall_ns = (settled_fall - 150n)*1e9
let peak_rise_mv = 1e3*(cm_high_rise - cm_rise)
if cm_rise - cm_low_rise > cm_high_rise - cm_rise
  let peak_rise_mv = 1e3*(cm_rise - cm_low_rise)
end
let peak_fall_mv = 1e3*(cm_high_fall - cm_fall)
if cm_fall - cm_low_fall > cm_high_fall - cm_fall
  let peak_fall_mv = 1e3*(cm_fall - cm_low_fall)
end

* worse edge of each figure
let settle_ns = settle_rise_ns
if settle_fall_ns > settle_rise_ns
  let settle_ns = settle_fall_ns
end
let step_error_pct = error_rise_pct
if error_fall_pct > error_rise_pct
  let step_error_pct = error_fall_pct
end
let cm_peak_mv = peak_rise_mv
if peak_fall_mv > peak_rise_mv
  let cm_peak_mv = peak_fall_mv
end
let input_cm_rise_mv = 1e3*incm_rise
let input_cm_fall_mv = 1e3*incm_fall

* waveform for the tail fit, written only for a run that passed the checks above
set wr_singlescale
set wr_vecnames
wrdata step_wave.txt vdiff reset

print settle_ns settle_rise_ns settle_fall_ns step_error_pct cm_peak_mv input_cm_rise_mv input_cm_fall_mv
.endc

.end
