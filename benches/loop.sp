differential loop gain at unity feedback, two injections in both feedback paths

vdd vdd 0 {vdd}
iref vdd ibias 10u
vphi1 phi1 0 {vdd}
vphi2 phi2 0 0

xdut vdd 0 inp inn outp outn ibias phi1 phi2 vcm cmfb ota
cloadp outp 0 2p
cloadn outn 0 2p

* dc restorer of the common-mode feedback, 1e13 ohm so that it acts far below 10 Hz
brestore restore 0 v = (v(outp) + v(outn))/2 - v(vcm) + v(xdut.vbm6)
rrestore restore cmfb 1e13 noisy=0

* ngspice's gmin across the junctions of the off switches on cmfb pulls up to a picoampere through
* the 1e13 ohm at its default and moves the output common mode by volts. Below 1e-15 the floating
* plates of Cs leave the operating point to source stepping or a transient.
.option gmin=1e-15

* probes with the voltage on the input side and the current into the output side, opposite in the two paths
vprobep inn outp dc 0 ac 1
vproben inp outn dc 0 ac 1 180
iprobep 0 outp dc 0 ac 0
iproben 0 outn dc 0 ac 0 180

.control
set num_threads=1

* operating point that the sweeps linearise around
op

* the restorer holds the output common mode only as far as the cmfb input reaches and the leakage
* through its 1e13 ohm allows, and a point that it has not held still gives figures, so it is refused
let cm_offset_mv = 1e3*((v(outp) + v(outn))/2 - v(vcm))
print cm_offset_mv
if abs(cm_offset_mv) > 50
  echo "Error: the output common mode is more than 50 mV from vcm at the operating point"
  quit 1
end

* voltage injection
ac dec 10 10 10g

* current injection
alter vprobep acmag = 0
alter vproben acmag = 0
alter iprobep acmag = 1
alter iproben acmag = 1
ac dec 10 10 10g

* input-side voltage and current of each run, halved so that one probe reads as a unit injection
let va = (ac1.v(inn) - ac1.v(inp))/2
let ia = (ac1.vproben#branch - ac1.vprobep#branch)/2
let vb = (v(inn) - v(inp))/2
let ib = (vproben#branch - vprobep#branch)/2

* tian's loop gain, positive at dc for negative feedback
let s = 1 - va - ib + 2*(va*ib - ia*vb)
let loop = s/(1 - s)

* a loop of positive feedback at dc has no phase margin to read
if real(loop[0]) <= 0
  echo "Error: loop gain at 10 Hz is not negative feedback"
  quit 1
end

let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)

* a loop gain still above 1 at the end of the sweep leaves its crossing unknown
if loop_db[length(loop_db) - 1] >= 0
  echo "Error: loop gain is above 1 at 10 GHz"
  quit 1
end

* a loop gain that falls through 1 more than once has no single margin, so it is refused
let falls = 0
let point = 1
while point < length(loop_db)
  if loop_db[point - 1] >= 0
    if loop_db[point] < 0
      let falls = falls + 1
    end
  end
  let point = point + 1
end
if falls > 1
  echo "Error: the loop gain falls through 1 more than once"
  quit 1
end

meas ac ugf_hz when loop_db=0 fall=last
meas ac ugf_deg find loop_deg at=ugf_hz

let gain_db = db(loop[0])
let ugf_mhz = ugf_hz/1e6
let pm_deg = 180 + ugf_deg
print gain_db ugf_mhz pm_deg
.endc

.end
