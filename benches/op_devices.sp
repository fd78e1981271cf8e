saturation margin of every mos device at the operating point of op

vdd vdd 0 {vdd}
iref vdd ibias 10u
vphi1 phi1 0 {vdd}
vphi2 phi2 0 0

* unity feedback, outp on inn and outn on inp
xdut vdd 0 outn outp outp outn ibias phi1 phi2 vcm cmfb ota
cloadp outp 0 2p
cloadn outn 0 2p

* dc restorer of the common-mode feedback
brestore restore 0 v = (v(outp) + v(outn))/2 - v(vcm) + v(xdut.vbm6)
rrestore restore cmfb 1e13 noisy=0

* ngspice's gmin across the junctions of the off switches on cmfb pulls up to a picoampere through
* the 1e13 ohm at its default and moves the output common mode by volts. Below 1e-15 the floating
* plates of Cs leave the operating point to source stepping or a transient.
.option gmin=1e-15

* ngspice lists every mos instance of the flattened circuit, so no list of names can go stale.
* altshow writes each device under its whole name, where the default table cuts names to 21 characters.
* benches/op_devices.py reads the file, leaves out the cmfb switches and prints the least margin.
.control
set num_threads=1
set altshow
op

* the restorer holds the output common mode only as far as the cmfb input reaches and the leakage
* through its 1e13 ohm allows, and a point that it has not held still gives figures, so it is refused
let cm_offset_mv = 1e3*((v(outp) + v(outn))/2 - v(vcm))
print cm_offset_mv
if abs(cm_offset_mv) > 50
  echo "Error: the output common mode is more than 50 mV from vcm at the operating point"
  quit 1
end

show m : vds vdsat > devices.txt
.endc

.end
