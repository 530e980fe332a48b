* ---------------------------------------------------------------------------
* psrr_balanced.cir: equal supply couplings into both outputs
* ---------------------------------------------------------------------------
.include supply_coupling.cir
.subckt tia_ota INP INN OUTP OUTN VCM CMS CMI IBIAS VDD VSS
Xamplifier INP INN OUTP OUTN VCM CMS CMI IBIAS VDD VSS supply_coupling
+ vdd_outp_transconductance = 50e-6
+ vdd_outn_transconductance = 50e-6
+ vss_outp_transconductance = 20e-6
+ vss_outn_transconductance = 20e-6
.ends tia_ota
