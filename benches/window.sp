window of the auxiliary loops at beta = 0.5, from the amplifier's five blocks

vdd vdd 0 {vdd}
iref vdd ibias 10u
vphi1 phi1 0 {vdd}
vphi2 phi2 0 0

* the auxiliary outputs reach the cascode gates through the probes below
xcore vdd 0 inp inn outp outn cmfb fold_p fold_n sink_p sink_n casp_p casp_n casn_p casn_n ibias ncas0 pbias ota_core
xaux_p vdd 0 fold_p fold_n aux_casp_p aux_casp_n vref_p nba ncas pba pcas aux_p
xaux_n vdd 0 sink_p sink_n aux_casn_p aux_casn_n vref_n nba ncas pba pcas aux_n
xcmfb vdd 0 outp outn phi1 phi2 vcmr vbm6 cmfb cmfb
xbias vdd 0 ibias ncas0 pbias vref_p pba pcas nba ncas vbm6 vref_n vcm vcmr bias
cloadp outp 0 2p
cloadn outn 0 2p

* feedback at beta = 0.5 as in the step bench, each input driven through its Cs. Cs is 1 pF less the
* 414 fF that each input of the amplifier presents at tt.
.param feedback_cap=1p
.param sampling_cap=0.586p
cfp outp inn {feedback_cap}
cfn outn inp {feedback_cap}
csp inp drivep {sampling_cap}
csn inn driven {sampling_cap}
rinp inp vcm 1e13 noisy=0
rinn inn vcm 1e13 noisy=0
vdrivep drivep 0 dc 0 ac 0
vdriven driven 0 dc 0 ac 0 180

* dc restorer of the common-mode feedback, 1e13 ohm so that it acts far below 10 Hz
brestore restore 0 v = (v(outp) + v(outn))/2 - v(vcm) + v(vbm6)
rrestore restore cmfb 1e13 noisy=0

* ngspice's gmin across the junctions of the off switches on cmfb pulls up to a picoampere through
* the 1e13 ohm at its default and moves the output common mode by volts. Below 1e-15 the floating
* plates of Cs leave the operating point to source stepping or a transient.
.option gmin=1e-15

* probes with the voltage on the cascode gate side and the current into the auxiliary output side
vcasp_p casp_p aux_casp_p dc 0 ac 0
vcasp_n casp_n aux_casp_n dc 0 ac 0 180
icasp_p 0 aux_casp_p dc 0 ac 0
icasp_n 0 aux_casp_n dc 0 ac 0 180
vcasn_p casn_p aux_casn_p dc 0 ac 0
vcasn_n casn_n aux_casn_n dc 0 ac 0 180
icasn_p 0 aux_casn_p dc 0 ac 0
icasn_n 0 aux_casn_n dc 0 ac 0 180

* injection at the outputs for beta
ibeta_p 0 outp dc 0 ac 0
ibeta_n 0 outn dc 0 ac 0 180

* injections into the cascode sources
ifold_p 0 fold_p dc 0 ac 0
ifold_n 0 fold_n dc 0 ac 0 180
isink_p 0 sink_p dc 0 ac 0
isink_n 0 sink_n dc 0 ac 0 180

* ac grounds, 1 F in the runs that need them and 1e-30 F in the others, so no dc point moves
cground_casp_p casp_p 0 1e-30
cground_casp_n casp_n 0 1e-30
cground_casn_p casn_p 0 1e-30
cground_casn_n casn_n 0 1e-30
cground_fold_p fold_p 0 1e-30
cground_fold_n fold_n 0 1e-30
cground_sink_p sink_p 0 1e-30
cground_sink_n sink_n 0 1e-30
vsense_p outp ground_p dc 0
vsense_n outn ground_n dc 0
cground_p ground_p 0 1e-30
cground_n ground_n 0 1e-30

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

* beta, the amplifier's differential input over its output with the drives at ac ground. At 100 kHz
* the loop holds the tail and fold nodes still, so the ratio is Cf over all the capacitance on an
* input, the amplifier's own at this corner included.
alter ibeta_p acmag = 1
alter ibeta_n acmag = 1
ac lin 1 100k 100k
alter ibeta_p acmag = 0
alter ibeta_n acmag = 0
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

* closed-loop response
alter vdrivep acmag = 0.5
alter vdriven acmag = 0.5
ac dec 10 10 10g
alter vdrivep acmag = 0
alter vdriven acmag = 0

* aux_p loop, voltage then current injection
alter vcasp_p acmag = 1
alter vcasp_n acmag = 1
ac dec 10 10 10g
alter vcasp_p acmag = 0
alter vcasp_n acmag = 0
alter icasp_p acmag = 1
alter icasp_n acmag = 1
ac dec 10 10 10g
alter icasp_p acmag = 0
alter icasp_n acmag = 0

* aux_n loop, voltage then current injection
alter vcasn_p acmag = 1
alter vcasn_n acmag = 1
ac dec 10 10 10g
alter vcasn_p acmag = 0
alter vcasn_n acmag = 0
alter icasn_p acmag = 1
alter icasn_n acmag = 1
ac dec 10 10 10g
alter icasn_p acmag = 0
alter icasn_n acmag = 0

* the pole at each cascode source is gm of the cascode over the node's capacitance, read as the
* -3 dB point of the current that reaches the outputs with the cascode gates and outputs at ac ground
alter cground_casp_p = 1
alter cground_casp_n = 1
alter cground_casn_p = 1
alter cground_casn_n = 1
alter cground_p = 1
alter cground_n = 1
alter ifold_p acmag = 1
alter ifold_n acmag = 1
ac dec 10 10 10g
alter ifold_p acmag = 0
alter ifold_n acmag = 0
alter isink_p acmag = 1
alter isink_n acmag = 1
ac dec 10 10 10g
alter isink_p acmag = 0
alter isink_n acmag = 0

* auxiliary output capacitance, each gate net driven with fold, sink and outputs at ac ground
alter cground_casp_p = 1e-30
alter cground_casp_n = 1e-30
alter cground_casn_p = 1e-30
alter cground_casn_n = 1e-30
alter cground_fold_p = 1
alter cground_fold_n = 1
alter cground_sink_p = 1
alter cground_sink_n = 1
alter icasp_p acmag = 1
alter icasp_n acmag = 1
ac dec 10 10 10g
alter icasp_p acmag = 0
alter icasp_n acmag = 0
alter icasn_p acmag = 1
alter icasn_n acmag = 1
ac dec 10 10 10g

* responses against their 10 Hz value, each side's unit injection from the halved differential
let closed = ac2.v(outp) - ac2.v(outn)
let response_closed = closed/closed[0]
let current_fold = (ac7.vsense_p#branch - ac7.vsense_n#branch)/2
let response_fold = current_fold/current_fold[0]
let current_sink = (ac8.vsense_p#branch - ac8.vsense_n#branch)/2
let response_sink = current_sink/current_sink[0]

* the bandwidth is the first fall through -3 dB, which must lie inside the sweep
foreach name closed fold sink
  let response_db = db(response_$name)
  if response_db[length(response_db) - 1] >= -3.0103
    echo "Error: the $name response is not under -3 dB at 10 GHz"
    quit 1
  end
  meas ac bandwidth_{$name}_hz when response_db=-3.0103 fall=1
end
let beta_w5_mhz = bandwidth_closed_hz/1e6
let w6_p_mhz = bandwidth_fold_hz/1e6
let w6_n_mhz = bandwidth_sink_hz/1e6

* tian's loop gain of each auxiliary loop, positive at dc for negative feedback
let va = (ac3.v(casp_p) - ac3.v(casp_n))/2
let ia = (ac3.vcasp_n#branch - ac3.vcasp_p#branch)/2
let vb = (ac4.v(casp_p) - ac4.v(casp_n))/2
let ib = (ac4.vcasp_n#branch - ac4.vcasp_p#branch)/2
let s = 1 - va - ib + 2*(va*ib - ia*vb)
let loop_p = s/(1 - s)
let va = (ac5.v(casn_p) - ac5.v(casn_n))/2
let ia = (ac5.vcasn_n#branch - ac5.vcasn_p#branch)/2
let vb = (ac6.v(casn_p) - ac6.v(casn_n))/2
let ib = (ac6.vcasn_n#branch - ac6.vcasn_p#branch)/2
let s = 1 - va - ib + 2*(va*ib - ia*vb)
let loop_n = s/(1 - s)

foreach side p n
  let loop = loop_$side
  if real(loop[0]) <= 0
    echo "Error: the aux_$side loop gain at 10 Hz is not negative feedback"
    quit 1
  end
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  if loop_db[length(loop_db) - 1] >= 0
    echo "Error: the aux_$side loop gain is above 1 at 10 GHz"
    quit 1
  end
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
  if falls < 1
    echo "Error: the aux_$side loop gain never falls through 1"
    quit 1
  end
  if falls > 1
    echo "Error: the aux_$side loop gain falls through 1 more than once"
    quit 1
  end
  meas ac w4_{$side}_hz when loop_db=0 fall=last
  meas ac w4_{$side}_deg find loop_deg at=w4_{$side}_hz
end
let w4_p_mhz = w4_p_hz/1e6
let w4_n_mhz = w4_n_hz/1e6
let aux_p_pm_deg = 180 + w4_p_deg
let aux_n_pm_deg = 180 + w4_n_deg

* capacitance of each gate net at 100 MHz, where its conductance must be under a tenth of its
* susceptance; without its compensation the aux_p node is small enough to fail this at 10 MHz
let admittance_p = 2/(ac9.v(casp_p) - ac9.v(casp_n))
let admittance_n = 2/(ac10.v(casn_p) - ac10.v(casn_n))
foreach side p n
  let conductance = real(admittance_$side)
  let susceptance = imag(admittance_$side)
  meas ac conductance_{$side} find conductance at=100e6
  meas ac susceptance_{$side} find susceptance at=100e6
  let measured_conductance = conductance_$side
  let measured_susceptance = susceptance_$side
  if abs(measured_conductance) >= 0.1*measured_susceptance
    echo "Error: the conductance of the aux_$side output is not negligible at 100 MHz"
    quit 1
  end
end
let cap_p_ff = susceptance_p/(2*pi*100e6)*1e15
let cap_n_ff = susceptance_n/(2*pi*100e6)*1e15

* printed ahead of the window check, so that a run with an empty window still logs them
print beta_w5_mhz w4_p_mhz w4_n_mhz aux_p_pm_deg aux_n_pm_deg w6_p_mhz w6_n_mhz cap_p_ff cap_n_ff

* w6 is the lower pole, and a window whose upper edge is not above beta w5 gives no position
if w6_p_mhz < w6_n_mhz
  let w6_mhz = w6_p_mhz
else
  let w6_mhz = w6_n_mhz
end
if w6_mhz <= beta_w5_mhz
  echo "Error: w6 is not above beta w5, so the window is empty"
  quit 1
end
let w4_p_position = ln(w4_p_mhz/beta_w5_mhz)/ln(w6_mhz/beta_w5_mhz)
let w4_n_position = ln(w4_n_mhz/beta_w5_mhz)/ln(w6_mhz/beta_w5_mhz)
print w6_mhz w4_p_position w4_n_position
.endc

.end
