* ---------------------------------------------------------------------------
* ideal_amplifier.cir: ideal voltage amplifier with set input offset and noise
* ---------------------------------------------------------------------------
* Each gate sits behind the voltage of a resistor shunted by its capacitor,
* so the input noise is that of two such resistors. The offset raises INP's
* gate above INP. A third resistor moves both outputs together, which a
* differential reading rejects.

.subckt ideal_amplifier INP INN OUTP OUTN VCM CMS CMI IBIAS VDD VSS
+ gain                    = 1e3
+ input_offset            = 0
+ noise_resistance        = 10e3
+ noise_capacitance       = 0
+ common_noise_resistance = 10e3

* noise sources
Rnoisep     noisep      VSS          {noise_resistance}
Rnoisen     noisen      VSS          {noise_resistance}
Cnoisep     noisep      VSS          {noise_capacitance}
Cnoisen     noisen      VSS          {noise_capacitance}
Rnoisecm    noisecm     VSS          {common_noise_resistance}

* gates behind the offset and the noise
Voffset     offsetp     INP          {input_offset}
Egatep      gatep       offsetp      noisep   VSS    1
Egaten      gaten       INN          noisen   VSS    1

* outputs about VCM and the common-mode noise
Ecommon     common      VCM          noisecm  VSS    1
Eoutp       OUTP        common       gatep    gaten  {gain/2}
Eoutn       OUTN        common       gaten    gatep  {gain/2}

* sense and reference stand-ins
Rsense      CMS         VCM          1meg
Rcmi        CMI         VCM          1meg
Rreference  IBIAS       VSS          10k

.ends ideal_amplifier
