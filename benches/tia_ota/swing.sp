tia_ota swing: output range of the TIA fixture at DC
* ---------------------------------------------------------------------------
* swing.sp: DC transimpedance over the input current, from mid-scale to the
* rails in both directions
* ---------------------------------------------------------------------------
* The slope of the differential output over the input current is the DC
* transimpedance. Each sweep runs from mid-scale until it has fallen 10 %
* below its mid-scale value, and there the lower output's distance from VSS
* and the higher output's distance from VDD are read. Each figure is the
* larger of the two directions. A sweep that never falls 10 % fails its
* measure, and so the run.

* ---------------------------------------------------------------------------
* Fixture
* ---------------------------------------------------------------------------
Vsupply  vdd    0      {vdd}
Vcm      vcm    0      {vdd/2}
Ireference ibias  0    10u
Xdut     inp inn outp outn vcm cms cms ibias vdd 0 tia_ota

* test load
Cloadp   outp   0      1p
Cloadn   outn   0      1p
Rload    outp   outn   5k

* source: mixer and antenna seen as 150 Ohm, shunt capacitors
Rsourcep inp    vcm    150
Rsourcen inn    vcm    150
Cshuntp  inp    vcm    20p
Cshuntn  inn    vcm    20p

* feedback OUTP to INN and OUTN to INP
Rfeedbackp inn  outp   8k
Rfeedbackn inp  outn   8k
Cfeedbackp inn  outp   1p
Cfeedbackn inp  outn   1p

* input current, drawn from INN and delivered into INP, so OUTP rises
Iinput   inn    inp    dc 0

* ---------------------------------------------------------------------------
* Sweeps
* ---------------------------------------------------------------------------
.control
set num_threads=1
op

* OUTP rising, OUTN falling
dc Iinput 0 200u 0.25u
let slope = deriv(v(outp) - v(outn))
let ratio = slope/slope[0]
meas dc up_low_v find v(outn) when ratio=0.9 fall=1
meas dc up_high_v find v(outp) when ratio=0.9 fall=1

* OUTN rising, OUTP falling
dc Iinput 0 -200u -0.25u
let slope = deriv(v(outp) - v(outn))
let ratio = slope/slope[0]
meas dc down_low_v find v(outp) when ratio=0.9 fall=1
meas dc down_high_v find v(outn) when ratio=0.9 fall=1

let supply_v = dc1.v(vdd)[0]
let low_v = max(dc1.up_low_v, down_low_v)
let high_margin_v = max(supply_v - dc1.up_high_v, supply_v - down_high_v)
print low_v high_margin_v
.endc
.end
