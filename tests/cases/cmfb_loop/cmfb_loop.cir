common-mode loop gain of a macro-model, read three ways
* ---------------------------------------------------------------------------
* cmfb_loop.cir: common-mode loop gain from a macro-model
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Loop macro-model
* ---------------------------------------------------------------------------
.param two_pi = 6.283185307179586

.subckt cm_loop vcm sense_out sense_in ocm
+ gbw=100meg second_pole=40meg sense_pole=40meg reference_gain=1 reference_pole=1t

* reference path to the error pair
Ereference reference_drive 0         vcm       0         {reference_gain}
Rreference reference_drive reference 1k
Creference reference       0         {1/(two_pi*1k*reference_pole)}

* error pair
Eerror     error           0         reference sense_in  1

* first stage, DC gain 1000
Gfirst     0               first     error     0         1m
Rfirst     first           0         1meg
Cfirst     first           0         {1000/(two_pi*1meg*gbw)}

* second pole
Esecond    second_drive    0         first     0         1
Rsecond    second_drive    ocm       1k
Csecond    ocm             0         {1/(two_pi*1k*second_pole)}

* sense network
Esense     sense_drive     0         ocm       0         1
Rsense     sense_drive     sense_out 1k
Csense     sense_out       0         {1/(two_pi*1k*sense_pole)}

.ends cm_loop

* ---------------------------------------------------------------------------
* Cases
* ---------------------------------------------------------------------------
* unstable: GBW 100 MHz, second pole 40 MHz, sense pole 40 MHz
* healthy:  as unstable with GBW 10 MHz
* skewed:   as unstable with a reference path gain of 0.99 and a 20 MHz pole

.param step = 1m

* closed loops driven on VCM
Vvcm_unstable vcm_unstable 0 dc 0 ac 1 pulse(0 {step} 10n 100p 100p 1 2)
Vvcm_healthy  vcm_healthy  0 dc 0 ac 1 pulse(0 {step} 10n 100p 100p 1 2)
Vvcm_skewed   vcm_skewed   0 dc 0 ac 1 pulse(0 {step} 10n 100p 100p 1 2)

Xloop_unstable vcm_unstable sense_unstable sense_unstable ocm_unstable cm_loop
Xloop_healthy  vcm_healthy  sense_healthy  sense_healthy  ocm_healthy  cm_loop gbw=10meg
Xloop_skewed   vcm_skewed   sense_skewed   sense_skewed   ocm_skewed   cm_loop reference_gain=0.99 reference_pole=20meg

* loops broken at the sense node
* Voltage injection alone is exact here because the error input draws no
* current; a transistor-level block needs the full Tian probe.
Vprobe_unstable probe_in_unstable probe_out_unstable dc 0 ac 1
Vprobe_healthy  probe_in_healthy  probe_out_healthy  dc 0 ac 1
Vprobe_skewed   probe_in_skewed   probe_out_skewed   dc 0 ac 1

Xprobe_unstable 0 probe_out_unstable probe_in_unstable probe_ocm_unstable cm_loop
Xprobe_healthy  0 probe_out_healthy  probe_in_healthy  probe_ocm_healthy  cm_loop gbw=10meg
Xprobe_skewed   0 probe_out_skewed   probe_in_skewed   probe_ocm_skewed   cm_loop reference_gain=0.99 reference_pole=20meg

* ---------------------------------------------------------------------------
* Analyses
* ---------------------------------------------------------------------------
.control
set num_threads=1

* loop gain, three ways
ac dec 200 10 1g

foreach case unstable healthy skewed
  let output_gain = v(ocm_$case)/v(vcm_$case)
  let sense_gain  = v(sense_$case)/v(vcm_$case)
  let loop_output = output_gain/(1 - output_gain)
  let loop_sense  = sense_gain/(1 - sense_gain)
  let loop_probe  = -v(probe_out_$case)/v(probe_in_$case)

  foreach method output sense probe
    let loop_magnitude = mag(loop_$method)
    let loop_phase     = cph(loop_$method)*180/pi
    let a0_db          = db(loop_magnitude[0])

    if vecmin(loop_magnitude) < 1
      meas ac crossing when loop_magnitude=1 fall=1
      meas ac crossing_phase find loop_phase when loop_magnitude=1 fall=1
      let ugf_mhz = crossing/1e6
      let pm_deg  = 180 + crossing_phase
    else
      let ugf_mhz = 0
      let pm_deg  = 180
    end

    echo "figure $case $method a0_db $&a0_db ugf_mhz $&ugf_mhz pm_deg $&pm_deg"
  end
end

* common-mode step
tran 0.1n 400n 0 0.1n

foreach case unstable healthy skewed
  meas tran early_pp pp v(ocm_$case) from=100n to=200n
  meas tran late_pp pp v(ocm_$case) from=300n to=400n
  let growth_db_per_us = db(late_pp/early_pp)/0.2
  echo "figure $case step early_pp_v $&early_pp late_pp_v $&late_pp growth_db_per_us $&growth_db_per_us"
end
.endc

.end
