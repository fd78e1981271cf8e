input-referred noise at unity feedback, both phases low

vdd vdd 0 {vdd}
iref vdd ibias 10u
vphi1 phi1 0 0
vphi2 phi2 0 0

* unity feedback, the input source in series from outp to inn
xdut vdd 0 outn inn outp outn ibias phi1 phi2 vcm cmfb ota
vsig inn outp dc 0 ac 1
cloadp outp 0 2p
cloadn outn 0 2p

* dc restorer of the common-mode feedback, noiseless
brestore restore 0 v = (v(outp) + v(outn))/2 - v(vcm) + v(xdut.vbm6)
rrestore restore cmfb 1e13 noisy=0

* ngspice's gmin across the junctions of the off switches on cmfb pulls up to a picoampere through
* the 1e13 ohm at its default and moves the output common mode by volts. Below 1e-15 the floating
* plates of Cs leave the operating point to source stepping or a transient.
.option gmin=1e-15

.control
set num_threads=1

* operating point that the sweep linearises around
op

* the restorer holds the output common mode only as far as the cmfb input reaches and the leakage
* through its 1e13 ohm allows, and a point that it has not held still gives figures, so it is refused
let cm_offset_mv = 1e3*((v(outp) + v(outn))/2 - v(vcm))
print cm_offset_mv
if abs(cm_offset_mv) > 50
  echo "Error: the output common mode is more than 50 mV from vcm at the operating point"
  quit 1
end

noise v(outp,outn) vsig dec 10 10 1meg
setplot noise1

* meas does not read noise plots, so the sweep ends on 1 MHz and its last point is taken
let last = length(frequency) - 1
if abs(frequency[last]/1e6 - 1) > 1e-6
  echo "Error: the noise sweep does not end at 1 MHz"
  quit 1
end
let vn_1mhz_nv = inoise_spectrum[last]*1e9
print vn_1mhz_nv
.endc

.end
