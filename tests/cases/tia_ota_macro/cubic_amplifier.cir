* ---------------------------------------------------------------------------
* cubic_amplifier.cir: memoryless differential amplifier with a cubic term
* ---------------------------------------------------------------------------
* The differential output is linear_gain*x + cubic_gain*x^3 of the
* differential input x, split equally about VCM by ideal sources.

.subckt cubic_amplifier INP INN OUTP OUTN VCM CMS CMI IBIAS VDD VSS
+ linear_gain = 100
+ cubic_gain  = 0

* outputs about VCM
Boutp       OUTP        VCM          V = 0.5*({linear_gain}*v(INP,INN) + {cubic_gain}*v(INP,INN)*v(INP,INN)*v(INP,INN))
Boutn       OUTN        VCM          V = -0.5*({linear_gain}*v(INP,INN) + {cubic_gain}*v(INP,INN)*v(INP,INN)*v(INP,INN))

* sense and reference stand-ins
Rsense      CMS         VCM          1meg
Rcmi        CMI         VCM          1meg
Rreference  IBIAS       VSS          10k

.ends cubic_amplifier
