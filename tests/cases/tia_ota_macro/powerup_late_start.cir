* ---------------------------------------------------------------------------
* powerup_late_start.cir: latch at VSS, turned off by a biased start-up
* ---------------------------------------------------------------------------
.include powerup_amplifier.cir

.subckt tia_ota INP INN OUTP OUTN VCM CMS CMI IBIAS VDD VSS
Xamplifier INP INN OUTP OUTN VCM CMS CMI IBIAS VDD VSS powerup_amplifier
+ stuck_low_current      = 400e-6
+ start_conductance      = 10e-6
.ends tia_ota
