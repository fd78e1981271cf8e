common-mode loop gains of cmfb, aux_p and aux_n at beta = 0.5, both phases of cmfb

vdd vdd 0 {vdd}
iref vdd ibias 10u
vphi1 phi1 0 {vdd}
vphi2 phi2 0 0

* the level of a high phase, for the swap of the phases in .control
.csparam phase_high = {vdd}

* the amplifier from its blocks, each common-mode loop broken between the block that drives a net
* (NET_drive) and the gates that it drives
xcore vdd 0 inp inn outp outn cmfb fold_p fold_n sink_p sink_n casp_p casp_n casn_p casn_n ibias ncas0 pbias ota_core
xaux_p vdd 0 fold_p fold_n casp_p_drive casp_n_drive vref_p nba ncas pba pcas aux_p
xaux_n vdd 0 sink_p sink_n casn_p_drive casn_n_drive vref_n nba ncas pba pcas aux_n
xcmfb vdd 0 outp outn phi1 phi2 vcmr vbm6 cmfb_drive cmfb
xbias vdd 0 ibias ncas0 pbias vref_p pba pcas nba ncas vbm6 vref_n vcm vcmr bias

* capacitive feedback at beta = 0.5 as in the step bench, the drives of Cs are ideal sources. Cs is
* 1 pF less the 414 fF that each input of the amplifier presents at tt.
.param feedback_cap=1p
.param sampling_cap=0.586p
cfp outp inn {feedback_cap}
cfn outn inp {feedback_cap}
csp inp 0 {sampling_cap}
csn inn 0 {sampling_cap}
rinp inp vcm 1e13 noisy=0
rinn inn vcm 1e13 noisy=0
cloadp outp 0 2p
cloadn outn 0 2p

* dc restorer on the cmfb side of the break, in parallel with Cc and 300 times under its admittance at
* 10 Hz. On the core side it would close a loop of its own through the M6 gates with a gain near 1 at
* 10 Hz, and the gain of the cmfb loop would read several dB low there.
brestore restore 0 v = (v(outp) + v(outn))/2 - v(vcm) + v(vbm6)
rrestore restore cmfb_drive 1e13 noisy=0

* ngspice's gmin across the junctions of the off switches on cmfb pulls up to a picoampere through
* the 1e13 ohm at its default and moves the output common mode by volts. At the 1e-15 of the other
* benches the phi2 switches join more junctions to cmfb, and their leakage still leaves the outputs
* 48 to 83 mV under vcm in phi2. One phase is always high here, so no plate of Cs floats, and at
* 1e-17 the leakage drops under a millivolt.
.option gmin=1e-17

* probes with the voltage on the gate side and the current into the drive side, in phase on the two
* sides of a break
vcmfb cmfb cmfb_drive dc 0 ac 0
icmfb 0 cmfb_drive dc 0 ac 0
vcaspp casp_p casp_p_drive dc 0 ac 0
vcaspn casp_n casp_n_drive dc 0 ac 0
icaspp 0 casp_p_drive dc 0 ac 0
icaspn 0 casp_n_drive dc 0 ac 0
vcasnp casn_p casn_p_drive dc 0 ac 0
vcasnn casn_n casn_n_drive dc 0 ac 0
icasnp 0 casn_p_drive dc 0 ac 0
icasnn 0 casn_n_drive dc 0 ac 0

.control
set num_threads=1

* operating point of phi1, which the sweeps up to the swap of the phases linearise around
op

* the restorer holds the output common mode only as far as the cmfb input reaches and the leakage
* through its 1e13 ohm allows, and a point that it has not held still gives figures, so it is refused
let cm_offset_phi1_mv = 1e3*((v(outp) + v(outn))/2 - v(vcm))
print cm_offset_phi1_mv
if abs(cm_offset_phi1_mv) > 50
  echo "Error: the output common mode is more than 50 mV from vcm at the operating point of phi1"
  quit 1
end

* cmfb loop in phi1, voltage and current injection
alter vcmfb acmag = 1
ac dec 10 10 10g
alter vcmfb acmag = 0
alter icmfb acmag = 1
ac dec 10 10 10g
alter icmfb acmag = 0

* aux_p loop
alter vcaspp acmag = 1
alter vcaspn acmag = 1
ac dec 10 10 10g
alter vcaspp acmag = 0
alter vcaspn acmag = 0
alter icaspp acmag = 1
alter icaspn acmag = 1
ac dec 10 10 10g
alter icaspp acmag = 0
alter icaspn acmag = 0

* aux_n loop
alter vcasnp acmag = 1
alter vcasnn acmag = 1
ac dec 10 10 10g
alter vcasnp acmag = 0
alter vcasnn acmag = 0
alter icasnp acmag = 1
alter icasnn acmag = 1
ac dec 10 10 10g
alter icasnp acmag = 0
alter icasnn acmag = 0

* cmfb loop in phi2
alter vphi1 dc = 0
alter vphi2 dc = $&phase_high

* operating point of phi2
op
let cm_offset_phi2_mv = 1e3*((v(outp) + v(outn))/2 - v(vcm))
print cm_offset_phi2_mv
if abs(cm_offset_phi2_mv) > 50
  echo "Error: the output common mode is more than 50 mV from vcm at the operating point of phi2"
  quit 1
end

* the larger distance of the two phases, under the name that the other benches print. The one of
* phi1 is a vector of the first op's plot, which is no longer the current one.
let cm_offset_mv = op1.cm_offset_phi1_mv
if abs(cm_offset_phi2_mv) > abs(op1.cm_offset_phi1_mv)
  let cm_offset_mv = cm_offset_phi2_mv
end
print cm_offset_mv

alter vcmfb acmag = 1
ac dec 10 10 10g
alter vcmfb acmag = 0
alter icmfb acmag = 1
ac dec 10 10 10g

* input-side voltage and current of each run, the mean of the two sides where two nets are broken
let va_cm_phi1 = ac1.v(cmfb)
let ia_cm_phi1 = -ac1.vcmfb#branch
let vb_cm_phi1 = ac2.v(cmfb)
let ib_cm_phi1 = -ac2.vcmfb#branch
let va_cm_p = (ac3.v(casp_p) + ac3.v(casp_n))/2
let ia_cm_p = -(ac3.vcaspp#branch + ac3.vcaspn#branch)/2
let vb_cm_p = (ac4.v(casp_p) + ac4.v(casp_n))/2
let ib_cm_p = -(ac4.vcaspp#branch + ac4.vcaspn#branch)/2
let va_cm_n = (ac5.v(casn_p) + ac5.v(casn_n))/2
let ia_cm_n = -(ac5.vcasnp#branch + ac5.vcasnn#branch)/2
let vb_cm_n = (ac6.v(casn_p) + ac6.v(casn_n))/2
let ib_cm_n = -(ac6.vcasnp#branch + ac6.vcasnn#branch)/2
let va_cm_phi2 = ac7.v(cmfb)
let ia_cm_phi2 = -ac7.vcmfb#branch
let vb_cm_phi2 = v(cmfb)
let ib_cm_phi2 = -vcmfb#branch

foreach name cm_phi1 cm_phi2 cm_p cm_n
  * tian's loop gain, positive at dc for negative feedback
  let s = 1 - va_$name - ib_$name + 2*(va_$name*ib_$name - ia_$name*vb_$name)
  let loop = s/(1 - s)

  * a loop of positive feedback at dc has no phase margin to read
  if real(loop[0]) <= 0
    echo "Error: $name loop gain at 10 Hz is not negative feedback"
    quit 1
  end

  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)

  * a loop gain still above 1 at the end of the sweep leaves its crossing unknown
  if loop_db[length(loop_db) - 1] >= 0
    echo "Error: $name loop gain is above 1 at 10 GHz"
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
    echo "Error: $name loop gain falls through 1 more than once"
    quit 1
  end
  if falls < 1
    echo "Error: $name loop gain is below 1 at 10 Hz"
    quit 1
  end

  meas ac ugf_hz_$name when loop_db=0 fall=last
  meas ac ugf_deg_$name find loop_deg at=ugf_hz_$name

  let gain_$name = db(loop[0])
  let ugf_$name = ugf_hz_$name/1e6
  let pm_$name = 180 + ugf_deg_$name
end

* the phase of cmfb with the lower margin, with its own gain and crossing
if pm_cm_phi1 <= pm_cm_phi2
  let cm_gain_db = gain_cm_phi1
  let cm_ugf_mhz = ugf_cm_phi1
  let cm_pm_deg = pm_cm_phi1
else
  let cm_gain_db = gain_cm_phi2
  let cm_ugf_mhz = ugf_cm_phi2
  let cm_pm_deg = pm_cm_phi2
end
let cm_pm_phi1_deg = pm_cm_phi1
let cm_pm_phi2_deg = pm_cm_phi2

* the lower dc gain of the two phases, which need not be that of the lower margin
let cm_gain_phi1_db = gain_cm_phi1
let cm_gain_phi2_db = gain_cm_phi2
let cm_gain_least_db = gain_cm_phi1
if gain_cm_phi2 < gain_cm_phi1
  let cm_gain_least_db = gain_cm_phi2
end
let cm_p_gain_db = gain_cm_p
let cm_p_ugf_mhz = ugf_cm_p
let cm_p_pm_deg = pm_cm_p
let cm_n_gain_db = gain_cm_n
let cm_n_ugf_mhz = ugf_cm_n
let cm_n_pm_deg = pm_cm_n
print cm_gain_db cm_ugf_mhz cm_pm_deg cm_pm_phi1_deg cm_pm_phi2_deg
print cm_gain_phi1_db cm_gain_phi2_db cm_gain_least_db
print cm_p_gain_db cm_p_ugf_mhz cm_p_pm_deg cm_n_gain_db cm_n_ugf_mhz cm_n_pm_deg
.endc

.end
