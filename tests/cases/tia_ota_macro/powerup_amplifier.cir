* ---------------------------------------------------------------------------
* powerup_amplifier.cir: behavioural amplifier with rails, bias and latches
* ---------------------------------------------------------------------------
* Every transconductance scales with the bias, the fraction of 10 uA that
* the sink draws through the reference. The reference conducts only above
* its drop, as a diode would. The first-stage node sets the output common
* mode. The error pair pulls it toward VCM plus the common-mode offset, and
* the input pair's common-mode path pushes it along with the input common
* mode. Each pair's current is limited to its tail. The outputs are that
* node plus and minus half the difference node, limited to the rails.
*
* A start-up fires while VDD rises, if the bias is there and VDD is still
* below its ceiling. Once fired it holds, turns the latch currents off and
* trims the untrimmed offsets away.
.param two_pi = 6.283185307179586

.subckt powerup_amplifier INP INN OUTP OUTN VCM CMS CMI IBIAS VDD VSS
+ error_transconductance        = 1e-3
+ error_tail_current            = 200e-6
+ pair_transconductance         = 0.5e-3
+ pair_tail_current             = 200e-6
+ first_resistance              = 20e3
+ first_capacitance             = 10e-12
+ common_mode_offset            = 0
+ difference_transconductance   = 1e-3
+ difference_resistance         = 10e6
+ difference_gbw                = 200e6
+ differential_offset           = 0
+ output_resistance             = 100
+ sense_resistance              = 20e3
+ input_current_p               = 0
+ input_current_n               = 0
+ reference_drop                = 0
+ stuck_low_current             = 0
+ stuck_high_current            = 0
+ pair_threshold                = 0.3
+ pair_headroom                 = 0.2
+ start_conductance             = 0
+ start_time_constant           = 1e-6
+ start_threshold               = 0.05
+ start_ceiling                 = 10
+ untrimmed_common_mode_offset  = 0
+ untrimmed_differential_offset = 0

* bias
Breference  VDD         IBIAS        I = max(v(VDD,IBIAS) - {reference_drop}, 0)/10k
Bbias       bias        VSS          V = min(max((v(VDD,IBIAS) - {reference_drop})/0.1, 0), 1)

* The leakage gives IBIAS a DC path while the sink and the reference are off.
Rleakage    VDD         IBIAS        1G

* start-up, fired while VDD rises and held
Rpor        VDD         por          1meg
Cpor        por         VSS          {start_time_constant/1meg}
Bstart      VSS         started      I = v(bias,VSS)*{start_conductance}*(1 - v(started,VSS))
+ *0.5*(1 + tanh((v(VDD,por) - {start_threshold})/0.005))
+ *0.5*(1 + tanh(({start_ceiling} - v(VDD,VSS))/0.01))
Cstarted    started     VSS          1p
Rstarted    started     VSS          1e12
Bcommon     common      VSS          V = {common_mode_offset} + {untrimmed_common_mode_offset}*(1 - v(started,VSS))
Boffset     offset      VSS          V = {differential_offset} + {untrimmed_differential_offset}*(1 - v(started,VSS))

* input gates, each drawing its set current while biased
Cinp        INP         VSS          0.2p
Cinn        INN         VSS          0.2p
Binputp     INP         VSS          I = v(bias,VSS)*{input_current_p}
Binputn     INN         VSS          I = v(bias,VSS)*{input_current_n}

* first stage, common mode
Berror      VSS         first        I = v(bias,VSS)*min(max({error_transconductance}
+ *(v(VCM,VSS) + v(common,VSS) - v(CMI,VSS)), -{error_tail_current}), {error_tail_current})
Bpair       VSS         first        I = v(bias,VSS)*min(max({pair_transconductance}
+ *(0.5*(v(INP,VSS) + v(INN,VSS)) - v(VCM,VSS)), -{pair_tail_current}), {pair_tail_current})
Rfirst      first       VCM          {first_resistance}
Cfirst      first       VSS          {first_capacitance}

* latches: the input pair cut off near either rail
Bstuck      VSS         first        I = v(bias,VSS)*(1 - v(started,VSS))*(
+ {stuck_high_current}*0.5*(1 + tanh((0.5*(v(INP,VSS) + v(INN,VSS)) - v(VDD,VSS) + {pair_headroom})/0.02))
+ - {stuck_low_current}*0.5*(1 + tanh(({pair_threshold} - 0.5*(v(INP,VSS) + v(INN,VSS)))/0.02)))

* difference
Bdifference VSS         difference   I = v(bias,VSS)*{difference_transconductance}
+ *(v(INP,INN) + v(offset,VSS))
Rdifference difference  VSS          {difference_resistance}
Cdifference difference  VSS          {difference_transconductance/(two_pi*difference_gbw)}

* outputs within the rails
Boutp       outp_drive  VSS          V = min(max(v(first,VSS) + 0.5*v(difference,VSS), 0), v(VDD,VSS))
Boutn       outn_drive  VSS          V = min(max(v(first,VSS) - 0.5*v(difference,VSS), 0), v(VDD,VSS))
Routp       outp_drive  OUTP         {output_resistance}
Routn       outn_drive  OUTN         {output_resistance}

* sense divider and the error pair's gate
Rsensep     OUTP        CMS          {sense_resistance}
Rsensen     OUTN        CMS          {sense_resistance}
Csense      CMS         VSS          0.1p
Ccmi        CMI         VSS          0.05p

.ends powerup_amplifier
