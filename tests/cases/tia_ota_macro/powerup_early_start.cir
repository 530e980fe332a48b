* ---------------------------------------------------------------------------
* powerup_early_start.cir: start-up over before the 0.5 V reference drop
* ---------------------------------------------------------------------------
.include powerup_amplifier.cir

.subckt tia_ota INP INN OUTP OUTN VCM CMS CMI IBIAS VDD VSS
Xamplifier INP INN OUTP OUTN VCM CMS CMI IBIAS VDD VSS powerup_amplifier
+ reference_drop         = 0.5
+ stuck_low_current      = 400e-6
+ start_conductance      = 10e-6
+ start_ceiling          = 0.4
.ends tia_ota
