* ---------------------------------------------------------------------------
* powerup_no_solution.cir: settling model with no solution after 12 us
* ---------------------------------------------------------------------------
* Past 12 us the inverter's output is its own input, so that no time step
* converges and the transient stops before its end.
.include powerup_amplifier.cir

.subckt tia_ota INP INN OUTP OUTN VCM CMS CMI IBIAS VDD VSS
Xamplifier INP INN OUTP OUTN VCM CMS CMI IBIAS VDD VSS powerup_amplifier
Binverter  loop VSS V = time > 12u ? (v(loop,VSS) > 0.5 ? 0 : 1) : 0
Rloop      loop VSS 1k
.ends tia_ota
