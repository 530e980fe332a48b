* ---------------------------------------------------------------------------
* noise_shaped.cir: 10 kOhm input noise, 300 kHz pole, gain 10
* ---------------------------------------------------------------------------
.include ideal_amplifier.cir
.subckt tia_ota INP INN OUTP OUTN VCM CMS CMI IBIAS VDD VSS
Xamplifier INP INN OUTP OUTN VCM CMS CMI IBIAS VDD VSS ideal_amplifier
+ gain                    = 10
+ noise_resistance        = 10e3
+ noise_capacitance       = 53e-12
+ common_noise_resistance = 1e6
.ends tia_ota
