tia_ota powerup: output common mode and difference after a supply ramp
* ---------------------------------------------------------------------------
* powerup.sp: both fixtures powered up with their outputs at a rail
* ---------------------------------------------------------------------------
* The outputs are clamped to VSS, or to VDD, while VDD ramps from 0 V, and
* released at the end of the ramp. A latched amplifier then keeps its
* outputs at the rail, far from VCM. The peaks are taken from the samples
* in a window at the end of each run, not by meas windows, so that a
* difference of exactly zero is a valid reading. A run that stops before
* its end prints no figures, since its window would be empty and read as 0.

* ---------------------------------------------------------------------------
* Timing
* ---------------------------------------------------------------------------
.param ramp_time         = 10u
.param release_time      = 1u
.param bias_rise         = 1u
.param settle_time       = 10u
.param window_time       = 5u
.param late_delay        = 20u
.param max_step          = 100n

* Gear integration, since at these coarse steps the trapezoidal rule rings
* from step to step on the stiff output nodes and the peaks read the ringing.
.option method=gear

* run settings, changed by alterparam
.param clamp_level       = 0
.param bias_delay        = 0

.csparam late_delay      = {late_delay}
.csparam max_step        = {max_step}
.csparam stop_time       = {ramp_time + bias_delay + settle_time}
.csparam window_start    = {ramp_time + bias_delay + settle_time - window_time}

* ---------------------------------------------------------------------------
* Supply, bias arrival and clamp release
* ---------------------------------------------------------------------------
.param reference_current = 10u
.param compliance_v      = 50m
.param clamp_conductance = 1

Vsupply  vdd     0     PWL(0 0 {ramp_time} {vdd})

* IBIAS and VCM arrive with VDD, or bias_delay after the end of its ramp
Varrival arrival 0     PULSE(0 1 {bias_delay > 0 ? ramp_time + bias_delay : 0} {bias_rise} 1 1 2)
Bcm      vcm     0     V = 0.5*v(vdd)*v(arrival)

* The clamp conductance falls a decade every sixth of the release and
* reaches exactly 0 at its end, so that no step in it jolts the time step.
Vrelease release 0     PULSE(0 1 {ramp_time} {release_time} 1 1 2)
Bhold    hold    0     V = (1 - v(release))*pow(1e-6, v(release))

* ---------------------------------------------------------------------------
* Unity-gain fixture
* ---------------------------------------------------------------------------
* An ideal sink would pull IBIAS below VSS while VDD is too low for the
* reference diode, and so force the bias on early. The reference current
* therefore falls as V(IBIAS) approaches VSS, as a transistor sink's would.
Breference_u ibias_u 0 I = {reference_current}*v(arrival)*tanh(v(ibias_u)/{compliance_v})
Xunity   outn_u outp_u outp_u outn_u vcm cms_u cms_u ibias_u vdd 0 tia_ota

* test load
Cloadp_u outp_u  0     1p
Cloadn_u outn_u  0     1p
Rload_u  outp_u  outn_u 5k

* output clamps
Bclampp_u outp_u 0     I = {clamp_conductance}*v(hold)*(v(outp_u) - {clamp_level}*v(vdd))
Bclampn_u outn_u 0     I = {clamp_conductance}*v(hold)*(v(outn_u) - {clamp_level}*v(vdd))

* ---------------------------------------------------------------------------
* TIA fixture, source open
* ---------------------------------------------------------------------------
Breference_t ibias_t 0 I = {reference_current}*v(arrival)*tanh(v(ibias_t)/{compliance_v})
Xtia     inp_t inn_t outp_t outn_t vcm cms_t cms_t ibias_t vdd 0 tia_ota

* test load
Cloadp_t outp_t  0     1p
Cloadn_t outn_t  0     1p
Rload_t  outp_t  outn_t 5k

* shunt capacitors of the source
Cshuntp  inp_t   vcm   20p
Cshuntn  inn_t   vcm   20p

* feedback OUTP to INN and OUTN to INP
Rfeedbackp inn_t outp_t 8k
Rfeedbackn inp_t outn_t 8k
Cfeedbackp inn_t outp_t 1p
Cfeedbackn inp_t outn_t 1p

* output clamps
Bclampp_t outp_t 0     I = {clamp_conductance}*v(hold)*(v(outp_t) - {clamp_level}*v(vdd))
Bclampn_t outn_t 0     I = {clamp_conductance}*v(hold)*(v(outn_t) - {clamp_level}*v(vdd))

* ---------------------------------------------------------------------------
* Runs
* ---------------------------------------------------------------------------
.control
set num_threads=1

* outputs at VSS
tran 10n $&stop_time 0 $&max_step
if time[length(time) - 1] ge stop_time
  let window = time ge window_start
  let ug_low_cm_mv = 1e3*vecmax(abs((v(outp_u) + v(outn_u))/2 - v(vcm))*window)
  let ug_low_dm_mv = 1e3*vecmax(abs(v(outp_u) - v(outn_u))*window)
  let tia_low_cm_mv = 1e3*vecmax(abs((v(outp_t) + v(outn_t))/2 - v(vcm))*window)
  let tia_low_dm_mv = 1e3*vecmax(abs(v(outp_t) - v(outn_t))*window)
  print ug_low_cm_mv ug_low_dm_mv tia_low_cm_mv tia_low_dm_mv
else
  echo "powerup: the run with the outputs at VSS failed before its end"
end

* outputs at VDD
alterparam clamp_level = 1
reset
tran 10n $&stop_time 0 $&max_step
if time[length(time) - 1] ge stop_time
  let window = time ge window_start
  let ug_high_cm_mv = 1e3*vecmax(abs((v(outp_u) + v(outn_u))/2 - v(vcm))*window)
  let ug_high_dm_mv = 1e3*vecmax(abs(v(outp_u) - v(outn_u))*window)
  let tia_high_cm_mv = 1e3*vecmax(abs((v(outp_t) + v(outn_t))/2 - v(vcm))*window)
  let tia_high_dm_mv = 1e3*vecmax(abs(v(outp_t) - v(outn_t))*window)
  print ug_high_cm_mv ug_high_dm_mv tia_high_cm_mv tia_high_dm_mv
else
  echo "powerup: the run with the outputs at VDD failed before its end"
end

* outputs at VSS, IBIAS and VCM late
alterparam clamp_level = 0
alterparam bias_delay = $&late_delay
reset
tran 10n $&stop_time 0 $&max_step
if time[length(time) - 1] ge stop_time
  let window = time ge window_start
  let ug_late_cm_mv = 1e3*vecmax(abs((v(outp_u) + v(outn_u))/2 - v(vcm))*window)
  let ug_late_dm_mv = 1e3*vecmax(abs(v(outp_u) - v(outn_u))*window)
  let tia_late_cm_mv = 1e3*vecmax(abs((v(outp_t) + v(outn_t))/2 - v(vcm))*window)
  let tia_late_dm_mv = 1e3*vecmax(abs(v(outp_t) - v(outn_t))*window)
  print ug_late_cm_mv ug_late_dm_mv tia_late_cm_mv tia_late_dm_mv
else
  echo "powerup: the run with IBIAS and VCM late failed before its end"
end

* greatest peaks
let cm_peak_mv = max(max(tran1.ug_low_cm_mv, tran1.tia_low_cm_mv), max(tran2.ug_high_cm_mv, tran2.tia_high_cm_mv))
let cm_peak_mv = max(cm_peak_mv, max(ug_late_cm_mv, tia_late_cm_mv))
let dm_peak_mv = max(max(tran1.ug_low_dm_mv, tran1.tia_low_dm_mv), max(tran2.ug_high_dm_mv, tran2.tia_high_dm_mv))
let dm_peak_mv = max(dm_peak_mv, max(ug_late_dm_mv, tia_late_dm_mv))
let peak_mv = max(cm_peak_mv, dm_peak_mv)
print cm_peak_mv dm_peak_mv peak_mv
.endc
.end
