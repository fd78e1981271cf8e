* behavioural amplifier of the step stand-ins, one pole with a current limit. Its values are global
* parameters that each test sets, most of them apart for the rising and the falling edge.

.subckt step_amplifier vdd vss inp inn outp outn vcm drive
* input capacitance of each side
cinp inp vss {input_cap}
cinn inn vss {input_cap}

* transconductor, limited to limit_rise while inp is above inn and to limit_fall below
bgm drive vss v = v(inp) > v(inn) ? min({gm}*(v(inp) - v(inn)), {limit_rise}) : max({gm}*(v(inp) - v(inn)), -{limit_fall})
bp vss outp i = v(drive)
bn outn vss i = v(drive)

* output resistance on each side, with its own value for each sign of the output, and from the time
* hold_from on a short that holds the outputs together
bload outp outn i = (v(outp) - v(outn))/(time >= {hold_from} ? 2e-3 : v(outp) > v(outn) ? 2*{rout_rise} : 2*{rout_fall})

* common mode, a kick in proportion to the output current of each edge, and a pull of cm_gain towards
* vcm that aims cm_offset higher from the time cm_from on
bcmp vss outp i = {kick_rise}*max(v(drive), 0) + {kick_fall}*max(-v(drive), 0) + {cm_gain}*(v(vcm) + (time >= {cm_from} ? {cm_offset} : 0) - (v(outp) + v(outn))/2)
bcmn vss outn i = {kick_rise}*max(v(drive), 0) + {kick_fall}*max(-v(drive), 0) + {cm_gain}*(v(vcm) + (time >= {cm_from} ? {cm_offset} : 0) - (v(outp) + v(outn))/2)
.ends
