device currents of M4 during the closed-loop step of the step bench, schematic only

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

* fingers of M4 on each side, xm4p_* draining into outp and xm4n_* into outn
set fingers = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 )
save all
foreach finger $fingers
  save @m.xdut.xcore.xm4p_{$finger}.msky130_fd_pr__pfet_g5v0d10v5[id]
  save @m.xdut.xcore.xm4n_{$finger}.msky130_fd_pr__pfet_g5v0d10v5[id]
end

tran 0.1n 200n 0 0.1n

* a let on a missing vector only prints an error and keeps the old value, which would leave the
* sum short, so a finger that is missing or never carries current fails the run
let m4p = 0*time
let m4n = 0*time
foreach finger $fingers
  let finger_p = -1
  let finger_n = -1
  let finger_p = vecmax(@m.xdut.xcore.xm4p_{$finger}.msky130_fd_pr__pfet_g5v0d10v5[id])
  let finger_n = vecmax(@m.xdut.xcore.xm4n_{$finger}.msky130_fd_pr__pfet_g5v0d10v5[id])
  if finger_p <= 0
    echo "Error: finger $finger of M4 on outp is missing or carries no current"
    quit 1
  end
  if finger_n <= 0
    echo "Error: finger $finger of M4 on outn is missing or carries no current"
    quit 1
  end
  let m4p = m4p + @m.xdut.xcore.xm4p_{$finger}.msky130_fd_pr__pfet_g5v0d10v5[id]
  let m4n = m4n + @m.xdut.xcore.xm4n_{$finger}.msky130_fd_pr__pfet_g5v0d10v5[id]
end

* quiescent current at the end of the first reset, the lower side
meas tran quiescent_p find m4p at=49.9n
meas tran quiescent_n find m4n at=49.9n
let quiescent = quiescent_p
if quiescent_n < quiescent
  let quiescent = quiescent_n
end

* least current of either side during either edge
meas tran least_p_rise min m4p from=50n to=97.9n
meas tran least_n_rise min m4n from=50n to=97.9n
meas tran least_p_fall min m4p from=150n to=197.9n
meas tran least_n_fall min m4n from=150n to=197.9n
let least = least_p_rise
if least_n_rise < least
  let least = least_n_rise
end
if least_p_fall < least
  let least = least_p_fall
end
if least_n_fall < least
  let least = least_n_fall
end

let m4_min_ua = 1e6*least
let m4_quiescent_ua = 1e6*quiescent
print m4_min_ua m4_quiescent_ua
.endc

.end
