* ---------------------------------------------------------------------------
* clipping_amplifier.cir: voltage amplifier whose outputs clip at set levels
* ---------------------------------------------------------------------------
* Each output follows VCM plus half the gain times the input, clipped to
* its own distance from VSS and from VDD. Past a knee, shared by both
* outputs, the gain falls to knee_fraction of itself.

.subckt clipping_amplifier INP INN OUTP OUTN VCM CMS CMI IBIAS VDD VSS
+ gain               = 1e5
+ outp_low_v         = 0.1
+ outp_high_margin_v = 0.1
+ outn_low_v         = 0.1
+ outn_high_margin_v = 0.1
+ knee_low_v         = 0.3
+ knee_high_margin_v = 0.3
+ knee_fraction      = 1

* linear drive
Blinearp    linearp     VSS          V = v(VCM,VSS) + {gain/2}*v(INP,INN)
Blinearn    linearn     VSS          V = v(VCM,VSS) - {gain/2}*v(INP,INN)

* knees, upper then lower
Bupperp     upperp      VSS          V = min(v(linearp,VSS),
+ v(VDD,VSS) - {knee_high_margin_v} + {knee_fraction}*(v(linearp,VSS) - v(VDD,VSS) + {knee_high_margin_v}))
Buppern     uppern      VSS          V = min(v(linearn,VSS),
+ v(VDD,VSS) - {knee_high_margin_v} + {knee_fraction}*(v(linearn,VSS) - v(VDD,VSS) + {knee_high_margin_v}))
Bkneep      kneep       VSS          V = max(v(upperp,VSS), {knee_low_v} + {knee_fraction}*(v(upperp,VSS) - {knee_low_v}))
Bkneen      kneen       VSS          V = max(v(uppern,VSS), {knee_low_v} + {knee_fraction}*(v(uppern,VSS) - {knee_low_v}))

* clipped outputs
* The window opens only once the supply spans it. The operating point's
* first Newton step starts with every node at zero, where a closed window
* would pin both outputs and the loop would then toggle them between rails.
Boutp       OUTP        VSS          V = v(VDD,VSS) > {outp_low_v + outp_high_margin_v}
+ ? min(max(v(kneep,VSS), {outp_low_v}), v(VDD,VSS) - {outp_high_margin_v}) : v(linearp,VSS)
Boutn       OUTN        VSS          V = v(VDD,VSS) > {outn_low_v + outn_high_margin_v}
+ ? min(max(v(kneen,VSS), {outn_low_v}), v(VDD,VSS) - {outn_high_margin_v}) : v(linearn,VSS)

* sense and reference stand-ins
Rsense      CMS         VCM          1meg
Rcmi        CMI         VCM          1meg
Rreference  IBIAS       VSS          10k

.ends clipping_amplifier
