=========================================
tia_ota: hand design of the circuit step
=========================================

1. Design
=========

tia_ota is a fully differential two-stage OTA with Miller compensation. The NMOS input pair is folded into a
PMOS-cascoded summing branch per side. A floating class-AB control of one PMOS and one NMOS sits in each summing
branch and drives the gates of a common-source PMOS and NMOS output device. Each side has a `cap_cmim` Miller
capacitor with an `rppd` nulling resistor in series, from the output to the PMOS output gate. Two `rppd` sense
resistors, each with a `cap_cmim` across it, join the outputs at CMS. An NMOS error pair compares CMI with VCM and
steers most of the first-stage PMOS load. Every bias is mirrored from the 10 µA that the reference source sinks
at IBIAS, which the block draws from VDD through a PMOS diode. The kit's PMOS has three to four times the NMOS's
intrinsic gain, so mirrors taken from a PMOS diode hold their ratio over the supply range.

The hand record designs/tia_ota_hand.json gives every size of this design. The sizer's record, designs/tia_ota.json,
is described in section 11. `python -m drylo netlist` renders a record through
drylo/topologies/tia_ota/tia_ota.spice.j2 into netlists/tia_ota.spice, and writes the schematic-only deck
benches/tia_ota/devices.sp. The netlist holds 39 transistors, 4 `cap_cmim` and 10 `rppd` segments.

The devices are listed in the following table, with their currents at tt from the devices deck.

.. list-table::
   :header-rows: 1

   * - role
     - instances
     - kind
     - W × m, L (µm)
     - current at tt
   * - input_pair
     - XM1A, XM1B
     - nmos
     - 4 × 16, 0.5
     - 83 µA each
   * - tail
     - XMT
     - nmos
     - 10 × 16, 0.5
     - 166 µA
   * - load_fixed
     - XMPFA, XMPFB
     - pmos
     - 10 × 2, 1
     - 19 µA each
   * - load_steered
     - XMPSA, XMPSB
     - pmos
     - 5 × 11, 0.35
     - 108 µA each
   * - cascode_p, cascode_n, sink
     - XMPCA/B, XMNCA/B, XMNA/B
     - pmos, nmos, nmos
     - 4 × 8, 0.25; 4 × 10, 0.5; 10 × 5, 0.5
     - 44 µA each
   * - floating_p, floating_n
     - XMFPA/B, XMFNA/B
     - pmos (own well), nmos
     - 5 × 12, 0.5; 5 × 5, 1
     - 22 µA each
   * - output_p, output_n
     - XMOPA/B, XMONA/B
     - pmos, nmos
     - 5 × 30, 0.25; 5 × 10, 0.5
     - 257 µA each
   * - error_pair, error_tail, error_load
     - XME1/2, XMET, XMDC/XMDD
     - nmos, nmos, pmos
     - 4 × 4, 0.5; 10 × 8, 0.5; 5 × 4, 0.35
     - 42 µA and 37 µA, tail 79 µA
   * - class-AB stacks
     - XMSN, XMRN1/2, XMRP1/2, XMSP
     - both
     - replicas at 1/10 of the output devices
     - 20 µA (NMOS), 22 µA (PMOS)
   * - bias
     - XMREF, XMBN, XMNREF, XMBCN, XMVCN, XMBCP, XMVCP
     - both
     - 10 × 1, 1 (pmos); 10 × 1, 0.5 (nmos); 1 × 1, 0.5 (cascode diodes)
     - 10 µA each

The passives are given in the following table, at the typical corner.

.. list-table::
   :header-rows: 1

   * - role
     - device
     - size
     - value
   * - miller
     - cap_cmim, one per side
     - 29.5 µm × 29.5 µm
     - 1.31 pF
   * - sense_lead
     - cap_cmim, one per side
     - 8.15 µm × 8.15 µm
     - 0.10 pF
   * - nulling
     - rppd, one per side
     - 1 µm × 2.2 µm, 1 segment
     - 0.64 kΩ with its heads
   * - sense
     - rppd, one per side
     - 0.5 µm × 14 µm, 4 segments
     - 29 kΩ with its heads

2. Class-AB control
===================

Each floating class-AB device has its gate on a stack of two gate-source voltages, one of a replica of the output
device and one of a replica of the floating device, both at 1/10 of the main devices' width. The NMOS stack
(XMRN1, XMRN2) stands on VSS and is fed from a PMOS source. The PMOS stack (XMRP1, XMRP2) hangs from VDD and is
sunk by an NMOS. The floating PMOS and its replica sit in wells of their own, tied to their sources, so that
neither sees a body effect.

The PMOS stack is the one that DR1 found too tall. It fits here because both of its devices run in moderate
inversion at a low current density (1.3 µA/µm in the output PMOS, 0.4 µA/µm in the floating PMOS) and because
its sink is a wide NMOS at 1 µA/µm, whose saturation voltage is 104 mV at ss_1v08_m20c. The stack then needs
VSG = 507 mV + 459 mV and leaves 114 mV to the sink, 10 mV more than it needs (section 3).

3. Headroom budget
==================

The budget of every stack at the two cold low-supply corners is given in the following tables. Each \|VGS\| is
taken from the gm/ID tables at the device's simulated current density, \|VDS\| and \|VSB\|, and printed beside the
simulated value. The margin is \|VDS\| − \|VDSsat\| of the simulation. The figures come from a run of
`pytest -s tests/test_tia_ota_hand.py` on 2026-12-19 at commit e28b241, in which fs is read from the ff NMOS and
ss PMOS tables. Every gate voltage agrees within 25 mV at ss_1v08_m20c and 27 mV at fs_1v08_m20c.

The stacks at ss_1v08_m20c (VDD 1.08 V, VCM 0.54 V) are given in the following table, in mV.

.. list-table::
   :header-rows: 1

   * - stack
     - device
     - \|VGS\| table / simulated
     - \|VDS\|
     - \|VDSsat\|
     - margin
   * - tail and pair at VCM
     - XMT, XM1A
     - 369 / 351, 376 / 380
     - 175, 713
     - 104, 100
     - 71, 613
   * - load and PMOS cascode to the output PMOS gate
     - XMPFA, XMPSA, XMPCA
     - 556 / 558, 546 / 545, 553 / 552
     - 192, 192, 320
     - 152, 138, 123
     - 40, 55, 197
   * - sink and NMOS cascode to the output NMOS gate
     - XMNA, XMNCA
     - 369 / 351, 387 / 391
     - 138, 282
     - 104, 104
     - 34, 178
   * - floating pair between the output gates
     - XMFPA, XMFNA
     - 454 / 454, 430 / 416
     - 148, 148
     - 102, 115
     - 46, 33
   * - output devices
     - XMOPA, XMONA
     - 513 / 513, 420 / 420
     - 525, 555
     - 120, 121
     - 405, 434
   * - NMOS class-AB stack and its source
     - XMRN1, XMRN2, XMSN
     - 432 / 432, 404 / 404, 556 / 558
     - 432, 404, 245
     - 127, 110, 152
     - 305, 294, 93
   * - PMOS class-AB stack and its sink
     - XMRP1, XMRP2, XMSP
     - 507 / 507, 460 / 459, 369 / 351
     - 507, 459, 114
     - 117, 104, 104
     - 390, 356, 10
   * - CMFB error pair at VCM
     - XMET, XME1, XMDC
     - 369 / 351, 418 / 423, 546 / 545
     - 132, 403, 545
     - 104, 114, 138
     - 29, 288, 407
   * - bias mirrors
     - XMREF, XMNREF, XMVCN, XMVCP
     - 556 / 558, 368 / 351, 500 / 529, 760 / 745
     - diodes
     - 152, 104, 165, 266
     - 405, 248, 364, 479

The stacks at fs_1v08_m20c are given in the following table, in mV.

.. list-table::
   :header-rows: 1

   * - stack
     - device
     - \|VGS\| table / simulated
     - \|VDS\|
     - \|VDSsat\|
     - margin
   * - tail and pair at VCM
     - XMT, XM1A
     - 276 / 283, 295 / 322
     - 231, 649
     - 106, 104
     - 125, 544
   * - load and PMOS cascode to the output PMOS gate
     - XMPFA, XMPSA, XMPCA
     - 556 / 534, 556 / 532, 559 / 535
     - 200, 200, 298
     - 152, 143, 126
     - 48, 57, 172
   * - sink and NMOS cascode to the output NMOS gate
     - XMNA, XMNCA
     - 276 / 283, 295 / 322
     - 127, 230
     - 106, 107
     - 21, 122
   * - floating pair between the output gates
     - XMFPA, XMFNA
     - 458 / 435, 338 / 340
     - 225, 225
     - 104, 114
     - 121, 111
   * - output devices
     - XMOPA, XMONA
     - 522 / 498, 334 / 357
     - 527, 553
     - 124, 127
     - 403, 426
   * - NMOS class-AB stack and its source
     - XMRN1, XMRN2, XMSN
     - 340 / 363, 312 / 334, 556 / 534
     - 363, 334, 383
     - 130, 112, 152
     - 234, 222, 231
   * - PMOS class-AB stack and its sink
     - XMRP1, XMRP2, XMSP
     - 515 / 490, 466 / 442, 276 / 283
     - 490, 442, 147
     - 121, 106, 106
     - 369, 336, 41
   * - CMFB error pair at VCM
     - XMET, XME1, XMDC
     - 276 / 283, 337 / 365, 556 / 532
     - 188, 360, 532
     - 106, 119, 144
     - 82, 240, 388

The least margin at ss_1v08_m20c is that of the PMOS class-AB sink, 10 mV. At sf_1v08_m20c every device has at
least 21 mV. tests/test_tia_ota_schematic.py holds every device at or above 0 mV at ss_1v08_m20c, fs_1v08_m20c and
sf_1v08_m20c.

4. Current split
================

The supply current at tt is split as in the following table.

.. list-table::
   :header-rows: 1

   * - branch
     - current
   * - reference at IBIAS and the three bias branches
     - 40 µA
   * - class-AB stacks
     - 42 µA
   * - first stage, two loads of 19 µA and 108 µA (the tail's 166 µA flows through them)
     - 254 µA
   * - CMFB error pair
     - 79 µA
   * - output stage, 257 µA a side
     - 513 µA
   * - supply current I(VDD)
     - 0.931 mA

The dc bench prints idd_ma = I(VDD) + I(IBIAS source) = 0.941 mA. This block draws its reference from VDD, so the
sum counts the reference twice, which errs by 10 µA on the safe side. The output stage takes 55 % of the supply
current. Its quiescent current per side is printed by the devices deck at
every corner, and runs from 170 µA at ss_1v08_m20c to 348 µA at ff_1v32_85c, a spread of 2.04. The output devices'
drains sit at VDD/2 while their replicas are diodes, so the output current grows with VDD by channel-length
modulation. The spread is above the prototype's 1.95 and stays a listed miss in tests/test_tia_ota_schematic.py.
The supply current stays at or below 1.198 mA at every corner.

5. Poles and zeros
==================

The loop is a two-stage Miller loop. Its hand figures at tt, from the devices deck's gm and the record's
capacitors, are given in the following table.

.. list-table::
   :header-rows: 1

   * - item
     - expression
     - value at tt
   * - gain-bandwidth
     - gm1/(2π·Cc), gm1 = 1.66 mS, Cc = 1.31 pF
     - 202 MHz by hand, 176 MHz simulated
   * - output stage transconductance
     - gmp + gmn = 3.82 mS + 3.29 mS
     - 7.1 mS
   * - output stage gain
     - (gmp + gmn) · 2.5 kΩ, before the devices' own drain resistance
     - 25.0 dB at most
   * - output pole
     - (gmp + gmn)·Cc/(2π(C1·C2 + Cc(C1 + C2))), C1 ≈ 0.5 pF, C2 ≈ 1.2 pF
     - about 520 MHz
   * - right-half-plane zero without Rz
     - (gmp + gmn)/(2π·Cc)
     - 860 MHz
   * - zero with Rz = 0.64 kΩ
     - 1/(2π·Cc·(Rz − 1/(gmp + gmn)))
     - about 245 MHz, in the left half-plane
   * - folding node
     - gm of the PMOS cascode over the folding node, 0.67 mS over about 0.25 pF
     - about 430 MHz
   * - NMOS output gate
     - (gm of the floating pair) over that gate, 0.85 mS over about 0.3 pF
     - about 450 MHz
   * - CMFB mirror node
     - gm of the error load, 0.52 mS, over the steered loads' gates
     - about 200 MHz

Rz is about four times 1/(gmp + gmn), so the zero moves into the left half-plane below the output pole. It raises
the crossing above gm1/(2π·Cc) and adds phase, which the high-gain corners need. The gain-bandwidth falls by 1.46
from tt to ss_1v08_85c, where the pair's gm/ID falls with temperature, so the crossing at ff_1v32_m20c reaches
271 MHz, where the folding node and the output pole set the margin. tests/test_tia_ota_schematic.py holds the
simulated GBW within 25 % of gm1/(2π·Cc) at tt, and the first stage between 30 dB and 60 dB.

6. Start-up
===========

With the input pair off and both outputs low, the CMFB steers no current, and only the fixed load of 19 µA feeds
each summing branch against the sink of 44 µA. The branch is pulled low, the PMOS output turns on, and the outputs
rise until the pair conducts. With inputs and outputs high, the whole error tail flows through the steered loads,
which then outweigh half the tail and the sink, and the branch is pulled high. tests/test_tia_ota_schematic.py
checks both signs from the currents of the devices deck at every corner. The predictor holds the same rule over the
node's whole range, and the power-up bench of section 13.3 runs both start-ups in transient.

7. Figures at the 17 corners
============================

The figures of the sized record (section 11) on the schematic at every corner are given in the following two
tables. They come from `signoff run signoff/tia_ota.toml` in the clean-clone `.ci/run` of commit b914854 on
2026-12-20, pinned to two cores. The last line of each table gives the worst value and its corner. The loop
figures are given in the following table. gbw is the unity-gain frequency of the loop gain. The nulling zero lifts
the loop gain near it, so A0 times the −3 dB frequency, which sets the bandwidth of a closed loop with a noise gain
above 1, is lower.

.. list-table::
   :header-rows: 1

   * - corner
     - a0 (dB)
     - gbw (MHz)
     - pm (°)
     - idd (mA)
     - cmfb pm (°)
     - cm_return
   * - tt
     - 67.8
     - 177.5
     - 77.3
     - 0.812
     - 68.2
     - 0.159
   * - ss_1v08_m20c
     - 67.5
     - 152.6
     - 80.3
     - 0.603
     - 72.9
     - 0.160
   * - ss_1v08_85c
     - 63.4
     - 110.3
     - 83.6
     - 0.701
     - 71.3
     - 0.141
   * - ss_1v32_m20c
     - 71.2
     - 236.3
     - 72.6
     - 0.771
     - 75.1
     - 0.178
   * - ss_1v32_85c
     - 66.2
     - 146.3
     - 84.2
     - 0.850
     - 73.0
     - 0.150
   * - ff_1v08_m20c
     - 68.6
     - 207.5
     - 69.8
     - 0.779
     - 62.9
     - 0.164
   * - ff_1v08_85c
     - 61.1
     - 148.1
     - 74.5
     - 0.868
     - 61.5
     - 0.142
   * - ff_1v32_m20c
     - 71.5
     - 279.1
     - 64.1
     - 0.954
     - 63.7
     - 0.173
   * - ff_1v32_85c
     - 63.8
     - 181.4
     - 74.4
     - 1.020
     - 62.3
     - 0.146
   * - sf_1v08_m20c
     - 68.4
     - 177.3
     - 76.2
     - 0.686
     - 68.5
     - 0.162
   * - sf_1v08_85c
     - 62.7
     - 126.6
     - 80.4
     - 0.783
     - 67.0
     - 0.142
   * - sf_1v32_m20c
     - 71.5
     - 254.7
     - 69.2
     - 0.861
     - 69.8
     - 0.175
   * - sf_1v32_85c
     - 65.3
     - 160.8
     - 80.5
     - 0.935
     - 68.1
     - 0.148
   * - fs_1v08_m20c
     - 68.0
     - 180.4
     - 75.0
     - 0.692
     - 68.5
     - 0.161
   * - fs_1v08_85c
     - 62.7
     - 129.6
     - 78.8
     - 0.783
     - 66.8
     - 0.140
   * - fs_1v32_m20c
     - 71.2
     - 259.1
     - 68.0
     - 0.860
     - 70.1
     - 0.176
   * - fs_1v32_85c
     - 65.6
     - 165.1
     - 78.8
     - 0.932
     - 68.1
     - 0.147
   * - worst
     - 61.1 at ff_1v08_85c
     - 110.3 at ss_1v08_85c
     - 64.1 at ff_1v32_m20c
     - 1.020 at ff_1v32_85c
     - 61.5 at ff_1v08_85c
     - 0.178 at ss_1v32_m20c

The figures of the benches of section 12 are given in the following table. The PSRR columns are those of the
nominal circuit, which carry a rounding residue only (section 12.2). The offset and the PSRR on mismatch samples
are taken at tt and given in section 12.

.. list-table::
   :header-rows: 1

   * - corner
     - noise at 1 MHz (nV/√Hz)
     - psrr_vdd (dB)
     - psrr_vss (dB)
     - swing_low (V)
     - swing_high (V)
   * - tt
     - 11.33
     - 234
     - 229
     - 0.106
     - 0.063
   * - ss_1v08_m20c
     - 10.42
     - 232
     - 251
     - 0.107
     - 0.050
   * - ss_1v08_85c
     - 14.01
     - 247
     - 252
     - 0.126
     - 0.069
   * - ss_1v32_m20c
     - 9.84
     - 245
     - 232
     - 0.099
     - 0.055
   * - ss_1v32_85c
     - 13.38
     - 220
     - 226
     - 0.118
     - 0.074
   * - ff_1v08_m20c
     - 9.69
     - 233
     - 228
     - 0.099
     - 0.056
   * - ff_1v08_85c
     - 13.12
     - 230
     - 235
     - 0.124
     - 0.083
   * - ff_1v32_m20c
     - 9.24
     - 242
     - 245
     - 0.092
     - 0.059
   * - ff_1v32_85c
     - 12.63
     - 222
     - 237
     - 0.119
     - 0.088
   * - sf_1v08_m20c
     - 10.14
     - 229
     - 224
     - 0.101
     - 0.053
   * - sf_1v08_85c
     - 13.68
     - 239
     - 238
     - 0.121
     - 0.074
   * - sf_1v32_m20c
     - 9.60
     - 269
     - 267
     - 0.094
     - 0.057
   * - sf_1v32_85c
     - 13.09
     - 237
     - 232
     - 0.115
     - 0.079
   * - fs_1v08_m20c
     - 10.00
     - 233
     - 228
     - 0.106
     - 0.054
   * - fs_1v08_85c
     - 13.48
     - 245
     - 241
     - 0.125
     - 0.075
   * - fs_1v32_m20c
     - 9.52
     - 228
     - 251
     - 0.098
     - 0.058
   * - fs_1v32_85c
     - 12.96
     - 240
     - 226
     - 0.119
     - 0.080
   * - worst
     - 14.01 at ss_1v08_85c
     - 220 at ss_1v32_85c
     - 224 at sf_1v08_m20c
     - 0.126 at ss_1v08_85c
     - 0.088 at ff_1v32_85c

Every binding row holds at every corner, the noise row with 14.01 nV/√Hz against 15 nV/√Hz at ss_1v08_85c. Every
stretch row with a bench holds on the schematic. The input noise at 10 kHz, which no row holds, runs from
70.8 nV/√Hz at ff_1v32_m20c to 104.5 nV/√Hz at ss_1v08_85c.

The hand record's figures are given in the following table. They come from `signoff run signoff/tia_ota.toml` on
2026-12-19 at commit e28b241, in a clean clone pinned to two cores, with the dc, loopgain and cmfb benches.

.. list-table::
   :header-rows: 1

   * - corner
     - a0 (dB)
     - gbw (MHz)
     - pm (°)
     - idd (mA)
     - cmfb pm (°)
     - cm_return
   * - tt
     - 68.4
     - 176.4
     - 69.1
     - 0.941
     - 52.8
     - 0.27
   * - ss_1v08_m20c
     - 70.0
     - 149.9
     - 72.3
     - 0.696
     - 57.9
     - 0.25
   * - ss_1v08_85c
     - 63.9
     - 114.2
     - 74.5
     - 0.813
     - 57.1
     - 0.23
   * - ss_1v32_m20c
     - 72.6
     - 209.5
     - 71.1
     - 0.887
     - 60.1
     - 0.27
   * - ss_1v32_85c
     - 66.0
     - 142.9
     - 76.4
     - 0.988
     - 58.9
     - 0.24
   * - ff_1v08_m20c
     - 69.7
     - 211.2
     - 60.7
     - 0.903
     - 46.1
     - 0.32
   * - ff_1v08_85c
     - 58.7
     - 158.4
     - 64.6
     - 1.015
     - 46.4
     - 0.29
   * - ff_1v32_m20c
     - 72.0
     - 271.2
     - 57.6
     - 1.110
     - 47.0
     - 0.32
   * - ff_1v32_85c
     - 60.2
     - 189.0
     - 64.9
     - 1.198
     - 47.5
     - 0.29
   * - sf_1v08_m20c
     - 69.8
     - 175.6
     - 68.2
     - 0.791
     - 52.8
     - 0.28
   * - sf_1v08_85c
     - 61.0
     - 132.4
     - 71.2
     - 0.909
     - 52.6
     - 0.26
   * - sf_1v32_m20c
     - 72.3
     - 235.8
     - 65.7
     - 0.994
     - 54.3
     - 0.29
   * - sf_1v32_85c
     - 62.7
     - 161.8
     - 72.2
     - 1.091
     - 53.9
     - 0.26
   * - fs_1v08_m20c
     - 70.0
     - 181.7
     - 66.2
     - 0.803
     - 52.4
     - 0.28
   * - fs_1v08_85c
     - 62.9
     - 137.2
     - 69.0
     - 0.914
     - 51.6
     - 0.26
   * - fs_1v32_m20c
     - 72.5
     - 243.0
     - 63.7
     - 0.997
     - 53.9
     - 0.29
   * - fs_1v32_85c
     - 64.9
     - 167.4
     - 70.1
     - 1.091
     - 53.0
     - 0.26

Every binding row of the hand record holds at every corner. The sizer's margins (a0 + 0.5 dB, gbw + 10 %, pm + 3°,
idd − 2 %) hold everywhere except pm at ff_1v32_m20c, 57.6° against 58°, where the folding node and the output pole
limit the phase at the highest crossing. The stretch row cmfb_pm misses at the four ff corners, at best 46.1° at
ff_1v08_m20c, where the CMFB mirror node lies closest to the common-mode crossing of 82 MHz to 92 MHz.

8. Sizing steps
===============

The record was reached in the steps listed in the following table. Each ran the dc, loopgain and cmfb decks at the
17 corners through plain ngspice with the kit's corner libraries, and the last one through signoff (section 7).

.. list-table::
   :header-rows: 1

   * - step
     - change
     - result
   * - 1
     - first hand sizes, pair 60 µA a side, Cc 1.2 pF, Rz 0.33 kΩ
     - a0 59.3 dB, pm 62°, cmfb pm 45° worst; gbw 74.6 MHz at ss_1v08_85c
   * - 2
     - pair 80 µA a side and 16 units, Cc 0.9 pF
     - gbw 117 MHz worst; pm 41.7° and cmfb pm 23.6° worst
   * - 3
     - Rz 0.6 kΩ, error tail 80 µA
     - pm 51.9°, cmfb pm 46.5° worst
   * - 4
     - Rz 0.9 kΩ, Cc 0.98 pF
     - pm 55.8° worst
   * - 5
     - Cc 1.13 pF
     - every binding row with its margin; but steered loads, sinks and the PMOS class-AB sink out of
       saturation at ss_1v08_m20c, and an output current spread of 2.06
   * - 6 to 8
     - wider NMOS sink unit, wider output and floating PMOS, PMOS cascode gate lower, summing branch 50 µA
     - every device saturated at the cold corners except the PMOS class-AB sink (−12 mV); pm 51.2° worst
   * - 9 to 12
     - NMOS sink unit 10 µm by 0.5 µm, Cc 1.26 pF, Rz 0.6 kΩ
     - pm 57.2° worst, PMOS class-AB sink +2 mV
   * - 13
     - NMOS sink unit 20 µm by 0.5 µm
     - cm_return rose to 0.50 and pm fell to 53.4°; reverted
   * - 14
     - floating PMOS 12 units, Cc 1.31 pF
     - the record of this step

9. Area
=======

The devices, the MIM capacitors and the resistor bodies of the sized record sum to 3583 µm², as
`python -m drylo netlist` prints it. That sum leaves out spacing, wells, rings and routing, and puts no MIM over a
device group. The two Miller capacitors take 1711 µm² of it. The area row stays open until the layout is drawn.

9.1 Blocks
----------

The floorplan (drylo/layout/floorplan.py) plans the bounding box without drawing, from the geometry of the
generators that will draw it. It takes the topology's floorplan data as plain values: the tiers and their blocks,
the tier on which the MIM band stands, the band's capacitor arrays in order, the roles that keep a ring of their
own, the wire groups with their nets and port sides, and the template's instances with their sides and nets. For
tia_ota these are in drylo/topologies/tia_ota/plan.py, and the layout code imports no topology. It places the
blocks in seven tiers, mirrored about the centre line, in the order of the following table, from the bottom up.

.. list-table::
   :header-rows: 1

   * - tier
     - blocks, left to right or from the centre out
   * - 0
     - the output PMOS row
   * - 1
     - the sense resistor pair on the centre line, then each side's floating NMOS and floating PMOS
   * - 2
     - error pair, class-AB sink and the two NMOS replicas, and the output NMOS row, all in one ptap ring
   * - 3
     - the sink and NMOS cascode rows in one ptap ring; the nulling resistor pair
   * - 4
     - tail, error tail, bias sinks and NMOS cascode bias diode in one ptap ring; the reference, the class-AB
       source and the PMOS cascode bias diode in one ntap ring
   * - 5
     - error load and PMOS cascode row in one ntap ring; the input pair
   * - 6
     - the floating PMOS replica in its own well; the PMOS replica and both load rows in one ntap ring

The blocks are drawn as follows:

- A matched row has a dummy at each end and its Metal2 track bands above and below the units.
- Unmatched devices are multi-finger devices with shared diffusion, one SG13_dev PCell each, as units.py draws
  them. Every finger is at least 1 µm wide.
- Neighbouring blocks of one tie kind and net share one closed ring. The input pair keeps a ptap ring of its own,
  so a deleted ring is seen in it alone. A PMOS whose bulk is not VDD stands at the end of its block in its own
  NWell and ring, NW.b1 from the shared well.
- A resistor pair is one block of resistors.py, with its two strings interleaved, a dummy segment at each end and
  its own ptap ring.
- The Miller pair and, 1.64 µm (TM1.b) above it, the sense-lead pair are cap_cmim arrays of caps.py. They stand
  over the tiers, centred across them, from the bottom of tier 0 up. A capacitor is split into 8, 4 or 2 equal
  units a side, the most whose side is still 10 µm or more, else 2. Units of 5.15 µm measured 2.33 % above the
  kit's formula after extraction, past the 2 % of the value row, while units of 14.625 µm and 10.34 µm measured
  0.41 % and 0.70 %.
- A matched row whose two sides share one source net (the input pair, the output rows, the loads and the sink)
  stands on one diffusion, as fingers.py draws it, with units of two fingers where the count allows and of one
  where not. An odd count a side is planned at the next even one. The cascode rows, whose sides have sources of
  their own, are rows of one-finger units.

Between two tiers the floorplan keeps the larger of two spaces. One is the rule space between the facing rings. The
other is a channel of one track pitch for each net that leaves the lower tier for a higher one, and for each net
that reaches the upper tier from a tier not next to it. A net passes the tiers between on Metal4 over the rows.
Only supplies may run on Metal4 under a MIM array, so every signal net whose tiers lie on both sides of a tier edge
under the band takes a Metal4 lane of one track pitch beside it. The box widens where the band and its lanes are
wider than the tiers.

Every signal port has a way to the left or right edge of the box, where its pin stands. The way runs on the
port's own track through the tier that holds it where no block of that tier stands between the pin and the edge,
and else on a track of its own in the channel above that tier. A port of side A prefers the left edge and one of
side B the right, and a port of neither side prefers the edge nearer its block. Where a pin lies beside the MIM
band, the edge stands one track pitch beyond the band's lanes, so that neither MIM nor a lane covers the pin. A
port that no block of a tier holds has no way out, and the floorplan refuses it. A pin on the tracks of a tier of
unmatched devices stands on its own track as units.py draws it, no longer at the tier's middle, which moves the
wire estimates by less than 0.1 % of any predicted figure.

The order of the tiers and the band's tier come from `python -m drylo floorplan --search-order`. It plans a record
in every order of the tiers with the band standing on each tier in turn, 35280 plans for seven tiers, and prints
the least box with its order and the count of plans made. Of two plans of one area it keeps the one whose order
sorts first, so the result does not depend on the order in which the plans are met. It refuses more than 50000
plans, and it refuses a topology whose tiers cannot all be placed in any order. The topology's floorplan data
holds the order chosen for the sized record, with a comment that names the command and the record.

9.2 Planned box and its shares
------------------------------

`python -m drylo floorplan` prints the box, its area by share, each tier and the way of each port, and `--blocks`
adds every placed block. The shares of the sized record are given in the following table. They were printed at
commit 24a221b on 2026-12-20, with the ways of the ports planned.

.. list-table::
   :header-rows: 1

   * - share
     - µm²
     - of the box
     - what it holds
   * - gates
     - 560.0
     - 9.6 %
     - gate areas of the working fingers
   * - diffusion and contacts
     - 578.8
     - 9.9 %
     - the working devices' diffusion less their gates
   * - dummies
     - 110.7
     - 1.9 %
     - dummy fingers and units at the row ends
   * - rings and well spacing
     - 435.8
     - 7.5 %
     - tie rings, their implant and well margins, and the rule spaces beside blocks
   * - tracks in the blocks
     - 971.8
     - 16.7 %
     - the Metal2 track bands of the rows and tiers
   * - routing channels
     - 1277.2
     - 21.9 %
     - the channels between the tiers, with the tracks of the ports that leave through them
   * - resistor strings
     - 168.6
     - 2.9 %
     - the working rppd segments with their heads
   * - spacing
     - 337.9
     - 5.8 %
     - what is left inside the blocks
   * - unfilled
     - 1348.8
     - 23.1 %
     - beside a tier narrower than the box, and above or below a block lower than its tier
   * - MIM beyond the rows
     - 0.0
     - 0.0 %
     - the MIM band where it reaches past the tiers
   * - MIM lanes and port pins
     - 44.1
     - 0.8 %
     - the Metal4 lanes and the port pins beyond them, where they reach past the tiers

The box is 63.46 µm by 91.92 µm, 5834 µm², 166 µm² under the stretch row's 6000 µm², with the channels between the
tiers and the ways of the ports planned but no routing drawn. The MIM band is 53.06 µm by 87.37 µm and stands
within the tiers, with 18 Metal4 lanes beside it. Before the ports had ways, the same record planned at 62.98 µm
by 91.41 µm, 5757 µm². The ways added one track to the channel above tier 1, 0.52 µm of height, and a pin column
of one track pitch beyond the lanes on each side, which widened the box by 0.48 µm where the band and its lanes
had left 0.06 µm to the tiers' edge on each side. The first plan of the same record, with a ring for every role and one-finger units
throughout, was 80.67 µm by 118.89 µm, 9590 µm².

The tiers are given in the following table, from the same print.

.. list-table::
   :header-rows: 1

   * - tier
     - height
     - width
     - area beside it
     - channel above it
     - tallest block
   * - 0
     - 9.410 µm
     - 42.880 µm
     - 193.7 µm²
     - 2.080 µm, 4 tracks
     - output PMOS row
   * - 1
     - 18.985 µm
     - 54.960 µm
     - 161.4 µm²
     - 4.680 µm, 9 tracks
     - sense resistor pair
   * - 2
     - 9.670 µm
     - 41.870 µm
     - 208.8 µm²
     - 5.200 µm, 10 tracks
     - error pair, class-AB sink and NMOS replicas
   * - 3
     - 9.100 µm
     - 62.980 µm
     - 4.4 µm²
     - 2.080 µm, 4 tracks
     - sink row
   * - 4
     - 7.320 µm
     - 62.920 µm
     - 4.0 µm²
     - 3.640 µm, 7 tracks
     - reference, class-AB source and PMOS cascode bias diode
   * - 5
     - 8.690 µm
     - 50.640 µm
     - 111.4 µm²
     - 2.600 µm, 5 tracks
     - input pair
   * - 6
     - 8.470 µm
     - 43.250 µm
     - 171.2 µm²
     - none
     - PMOS replica

The unfilled area and the channels between the tiers are the largest shares. The sense resistor pair makes tier 1
about 11 µm higher than its floating devices, which leaves 434 µm² inside that tier unfilled, and its 16.175 µm
segments come from the sized record. The channels count a track for every net that leaves a tier upwards and for
every net that reaches a tier from one not next to it, which the router of the full layout is to hold to.

The ways of the ports are given in the following table, as `python -m drylo floorplan` printed them at commit
0b7d7e0, where a port on a channel track took a track of its own above the jogs. The box and shares did not change
from commit 24a221b. A pin's height is measured from the bottom of the box.

.. list-table::
   :header-rows: 1

   * - port
     - edge
     - pin height
     - way
   * - INP
     - right
     - 73.020 µm
     - through tier 5, past no other block of the tier
   * - INN
     - right
     - 80.000 µm
     - through tier 5
   * - OUTP
     - left
     - 7.825 µm
     - through tier 0
   * - OUTN
     - right
     - 1.585 µm
     - through tier 0
   * - VCM
     - left
     - 37.570 µm
     - through tier 2
   * - CMS
     - left
     - 34.895 µm
     - a track in the channel above tier 1, since the floating devices stand beside the sense pair on both sides
   * - CMI
     - left
     - 38.090 µm
     - through tier 2
   * - IBIAS
     - right
     - 62.790 µm
     - through tier 4

`python -m drylo floorplan --search-order` planned the sized record with these ways in all 35280 orders and band
places at commit 24a221b, in 55 s on one core, and the least box was the order of section 9.1 with the band on
tier 0, 5834 µm². The order did not change from the one that the earlier, unkept search had chosen.

9.3 Cells held to the plan
--------------------------

The cells miller_pair, sense_pair, input_pair_rows, load_steered_rows and tier_n of designs/cells.json are the sized
record's Miller pair, sense pair, input pair, steered load and NMOS tail group, as `record_cells` of drylo/topologies/tia_ota/plan.py derives
them from the record, and a test holds them equal. Each is signed off by signoff/cells.toml (README, section 3.1).
The floorplan plans each block with the generator's own geometry, so its planned box equals the drawn one exactly.
A block that shares a ring with its neighbours is the cell less its own ring. `make check-prediction` compares each
of them, and the six matched cells, with the drawn GDS (section 15).

10. Predictor
=============

`predict(record, tables, corner, vdd)` in drylo/topologies/tia_ota/predictor.py gives the figures of the benches' names,
the headroom of every stack and the two start-up currents of a record at one corner, from the gm/ID tables alone.
A skewed corner reads the NMOS table of one process and the PMOS table of the other. Every device is read through
the finger-width correction of its own finger (README, section 4), so a 1 µm finger carries its own current
density and VGS rather than the 5 µm finger's. `python -m drylo predict` prints them at the seven sizing corners.

The operating point follows the circuit's own current paths. Each gate voltage comes from its diode or stack at
the diode's current density, each mirror output's current from the table at its own drain voltage, and three
passes settle the drain voltages. The output current is the one at which the floating pair, between the two
output gates, carries the summing branch's current. A device squeezed below the grid's least \|VDS\| is read at
50 mV and keeps its own \|VDS\| for its margin, so that a stack that does not fit scores how far it misses.

The loop gain is solved at each frequency on three nodes: the PMOS output gate, the junction of Cc and Rz, and the
output. The model holds the following parts:

- The pair's current, shared at the folding node between the PMOS cascode and the node's own conductance and
  capacitance.
- The first-stage resistance of the two cascoded branches in parallel, and the PMOS output gate's capacitance.
- The NMOS output gate, which follows the PMOS gate by gm of the floating PMOS over gm of the floating NMOS, with
  the pole of the floating NMOS's gm over that gate's capacitance and its output device's Miller capacitance.
- The output PMOS's gate-drain capacitance across the stage.
- The test load of 1 pF and 2.5 kΩ a side, the sense resistor, its lead capacitor and the other input's gate, and
  the floorplan's wire lengths at 0.066 fF/µm.

The common-mode loop takes half the error pair's gm, the ratio of the steered load's gm to the error load's, the
mirror-node pole, and the lead zero and pole of the sense network, through the same stage with the common-mode load.
cm_return is the largest ratio of the input pair's own common-mode loop to one plus the CMFB loop gain. The input
noise at 1 MHz is the noise current of the pair, both loads and the sink of one side, doubled and divided by gm1
squared. The tail's noise is common mode and drops out. idd_ma counts the reference twice, as the dc bench does.

Every device that is not a diode has a headroom of \|VDS\| − \|VDSsat\|, and the CMFB window asks for at least 10 % of
the error tail on each side of the error pair. The start-up rule takes the summing branch in two states. With the
outputs at VSS the pair and the CMFB are off, and the sink must pull the branch down above the operating point.
With the outputs at VDD both are fully on, and the loads must pull it up below the operating point. Each stack's
current is monotone in the node voltage, so the net current at the operating voltage bounds it over the node's
whole range. test_start_up_bound_holds_over_the_whole_range holds that bound to a sweep of the node at 13 points.

The prediction of the hand record is compared with the schematic in the following table, predicted / simulated.
The predictions were printed by `python -m drylo predict --record designs/tia_ota_hand.json` at a49a7f1, and the
simulations by `signoff sim signoff/tia_ota.toml dc loopgain cmfb devices --schematic` on the hand record's
netlist of 3caf9ba.

.. list-table::
   :header-rows: 1

   * - corner
     - a0 (dB)
     - gbw (MHz)
     - pm (°)
     - cmfb pm (°)
     - cm_return
     - idd (mA)
   * - tt
     - 66.1 / 68.4
     - 179 / 176
     - 72.8 / 69.1
     - 65.1 / 52.8
     - 0.12 / 0.27
     - 0.944 / 0.941
   * - ss_1v08_m20c
     - 67.0 / 70.0
     - 154 / 150
     - 76.4 / 72.3
     - 67.2 / 57.9
     - 0.12 / 0.25
     - 0.690 / 0.696
   * - ss_1v08_85c
     - 60.6 / 63.9
     - 118 / 114
     - 78.1 / 74.5
     - 67.9 / 57.1
     - 0.13 / 0.23
     - 0.812 / 0.813
   * - ff_1v32_m20c
     - 70.9 / 72.0
     - 259 / 271
     - 64.7 / 57.6
     - 60.6 / 47.0
     - 0.12 / 0.32
     - 1.106 / 1.110
   * - ff_1v32_85c
     - 58.3 / 60.2
     - 182 / 189
     - 68.3 / 64.9
     - 60.6 / 47.5
     - 0.12 / 0.29
     - 1.206 / 1.198
   * - sf_1v08_m20c
     - 68.0 / 69.8
     - 178 / 176
     - 72.4 / 68.2
     - 64.1 / 52.8
     - 0.13 / 0.28
     - 0.784 / 0.791
   * - fs_1v08_m20c
     - 67.1 / 70.0
     - 192 / 182
     - 69.5 / 66.2
     - 63.1 / 52.4
     - 0.11 / 0.28
     - 0.803 / 0.803

The supply current agrees within 1 % and the gain-bandwidth within 6 %. The open-loop gain is 1 dB to 3.3 dB low,
on the safe side. The phase margin is 3° to 7° high, the common-mode margin 9° to 14° high, and cm_return 2.2 to
2.8 times low. The sizer's verification rounds carry these errors as corrections measured at tt, ss_1v08_85c and
ss_1v08_m20c. tests/test_tia_ota_predict.py holds gm1, the gain-bandwidth of a large Miller capacitor, the noise
and the supply current to hand figures within 2 %, the nodal solution of the Miller stage to its closed form, and
the start-up rule, the off-grid errors and the one-line errors of missing and wrong tables.

11. Sized record
================

designs/tia_ota.json is the sizer's record, made by
`python -m drylo size tia_ota --trials 3000 --seed 1 --rounds 4 --record designs/tia_ota_hand.json` at 8d13f29,
with the study of round 1 read back from the journal of an earlier run of the same command and inputs
(`--resume`). Its sizing table holds each round's corrections, raw predictions and simulations. The rounds are
given in the following table.

.. list-table::
   :header-rows: 1

   * - round
     - best planned box
     - first feasible trial
     - simulated misses at the four verification corners
     - corrections for the next round
   * - 1
     - 8966 µm²
     - 1119
     - pm 44.1° and cmfb pm 46.6° at ff_1v32_m20c
     - excess poles at 865 MHz (pm) and 324 MHz (cmfb pm), cm_return × 4.05
   * - 2
     - 9134 µm²
     - 1457
     - gbw 107.7 MHz at ss_1v08_85c, against 110 MHz with its margin
     - excess poles at 1200 MHz and 492 MHz, gbw × 1.095, cm_return × 2.05
   * - 3
     - 9590 µm²
     - 1789
     - none
     - the row's side

The record keeps the hand design's topology and currents within a factor of 1.5 of its own. The input pair is
12 units of 4.54 µm at L = 0.4 µm, the output PMOS 30 units of 4.84 µm at 0.27 µm, the output NMOS 10 of
4.77 µm at 0.35 µm, and the Miller capacitor 29.25 µm square with a nulling resistor of 3.065 µm. The tail carries
135 µA and each summing branch 40 µA.

The worst figure of each row at the 17 corners on the schematic is given in the following table, from
`signoff run signoff/tia_ota.toml` at 8d13f29 with the sized record, beside the hand record's of section 7.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - sized record
     - at
     - hand record
   * - a0
     - 55 dB
     - 61.1 dB
     - ff_1v08_85c
     - 58.7 dB
   * - gbw
     - 100 MHz
     - 110.3 MHz
     - ss_1v08_85c
     - 114.2 MHz
   * - pm
     - 55°
     - 64.1°
     - ff_1v32_m20c
     - 57.6°
   * - idd
     - 1.5 mA
     - 1.020 mA
     - ff_1v32_85c
     - 1.198 mA
   * - cmfb_stable, and the stretch row cmfb_pm (50°)
     - 0°
     - 61.5°
     - ff_1v08_85c
     - 46.1°
   * - cm_return
     - 0.5
     - 0.178
     - ss_1v32_m20c
     - 0.325
   * - planned box
     - 10000 µm²
     - 9590 µm²
     - floorplan
     - 10713 µm²

Every binding row with a bench holds, and the stretch row cmfb_pm now holds at every corner. The noise bench of
section 12 gives 14.01 nV/√Hz at ss_1v08_85c, against the raw prediction of 13.68 nV/√Hz there, 2.5 % low. The fixed
load of the record runs 2.6 mV into triode at ss_1v08_m20c (design review Z5), and the record's intended output
current is the study's variable rather than the 221 µA that its loop settles at (Z6).

The record was sized before the finger-width correction, the 30 mV headroom margin and the dense floorplan. Under
them it predicts gbw 95.1 MHz raw at ss_1v08_85c and least headroom of −4.7 mV, at the fixed load at ss_1v08_m20c
(tests/cases/prints/predict_tia_ota.txt), and the floorplan plans it at 5834 µm² (section 9). A re-sizing under
them reached no record that meets every row: the first feasible candidate planned 7592 µm² and simulated a phase
margin of 40.5° at ff_1v32_m20c, and the next round found no feasible trial, held by the PMOS cascode's margin at
ff_1v32_85c (README, section 6.3; design review S2). The record is kept, since it holds every binding row at the
17 corners on the schematic.

12. Noise, supply rejection, offset and swing
=============================================

Four more benches in benches/tia_ota/ measure the input noise, the supply rejection, the offset and the output
swing. Each is a plain ngspice deck that prints `name = value` lines and reads no device parameter.
signoff/tia_ota.toml runs them at the 17 corners, and the offset and supply benches also on 30 fixed-seed
mismatch samples at tt. The benches are given in the following table.

.. list-table::
   :header-rows: 1

   * - bench
     - fixture
     - figures
     - rows
   * - noise
     - unity-gain loop with the test load, one differential source in the feedback wires
     - vn_1mhz_nv, vn_10khz_nv
     - noise
   * - psrr
     - unity-gain loop with the test load, 1 V of AC on VDD, then on VSS
     - psrr_vdd_db, psrr_vss_db
     - psrr_vdd, psrr_vss, psrr_vdd_mismatch, psrr_vss_mismatch
   * - offset
     - unity-gain loop with the test load, operating point
     - vos_mv
     - offset
   * - swing
     - TIA fixture of the specification at DC, input current swept both ways from zero
     - low_v, high_margin_v
     - swing_low, swing_high

12.1 Noise
----------

One AC source drives both feedback wires in antiphase through two ideal halves, so that the noise analysis refers
V(OUTP, OUTN) to a differential input. The source reaches the output through the same loop as the amplifier's own
noise, so the input-referred density is the amplifier's whatever the loop gain. Each figure comes from a one-point
`.noise` run at its frequency. The tail's noise is common mode and does not reach the differential output.

The worst figure is 14.01 nV/√Hz at ss_1v08_85c, against the limit of 15 nV/√Hz (section 7). The density at
10 kHz is about 7.5 times that at 1 MHz at every corner, where flicker noise takes over.

The deck also prints gain_1mhz, the gain from its source to V(OUTP, OUTN) at 1 MHz, through which it refers the
output noise to the input. A DUT with no gain and no output noise would read 0 nV/√Hz and meet the noise row, so
the project's binding row noise_gain holds the gain within 0.95 to 1.05. The sized record reads 0.99909 to
0.99971 at the 17 corners (`signoff sim signoff/tia_ota.toml noise --schematic`, 2026-12-20, at commit 1ea0812
with the deck uncommitted).

12.2 Supply rejection
---------------------

The block's VSS is a node of its own with a zero-volt source, so that VSS carries AC while VCM, the reference
current and VDD stay on the fixture's ground. The load capacitors return to VSS. Each figure is
−20·log10 \|V(OUTP, OUTN)\| per volt of supply at 1 MHz.

The circuit is balanced, so a supply reaches the differential output through mismatch alone. The rows therefore
hold different things:

- psrr_vdd and psrr_vss run the nominal circuit at the 17 corners. Both halves are equal there, and the
  differential output carries a rounding residue of 220 dB to 269 dB. The deck floors the residue at 1e-15 V/V,
  300 dB, so that a zero does not stop the run. On the schematic these rows cannot fail. On the extracted
  netlist they will hold the asymmetry of the drawn wiring.
- psrr_vdd_mismatch runs the deck on the 30 mismatch samples at tt, and every sample must give 50 dB. It is the
  row that holds the rejection of a real die.
- psrr_vss_mismatch, the project's own stretch row, holds the rejection of VSS on the same 30 samples to 50 dB.

12.3 Offset
-----------

In unity gain the differential output is the input offset times A0/(1 + A0), which is the offset within 0.1 %
above 60 dB. The offset row is the sigma of vos_mv over the 30 samples at tt. With no mismatch the output
offset is below 1e-8 mV at every corner (`signoff sim signoff/tia_ota.toml offset --samples 0 --schematic`,
2026-12-20, at commit ae0e96c).

12.4 Swing
----------

The swing bench runs the TIA fixture of the specification at DC, with an ideal current source between the two
input nodes. Each sweep runs from zero to 200 µA in 0.25 µA steps, once in each direction. The DC transimpedance
is the slope of V(OUTP, OUTN) over the input current. Where it has fallen 10 % below its value at zero, the deck
reads the lower output's distance from VSS and the higher output's distance from VDD. Each figure is the larger
of the two directions, and a sweep that never falls 10 % fails its measure and so the run.

Both distances are read at one point of one sweep, where one output device has left saturation. The figures
therefore say how far each output is from its rail at the first compression, not which rail compresses first.
At tt the lower output stands 0.106 V above VSS and the higher 0.063 V below VDD, so the output common mode has
risen by about 21 mV at that point. The worst figures are 0.126 V from VSS at ss_1v08_85c and 0.088 V from VDD at
ff_1v32_85c (section 7).

12.5 Mismatch samples
---------------------

`make mc` (`python -m drylo mc --samples 300 --schematic`) runs every row that has samples on 300 fixed-seed
mismatch samples at tt through `signoff sim`, and prints each row's mean, sigma, worst sample and judged figure.
A row judged on every sample is worst at its sample nearest to or past the limit, and a row judged on a statistic
at the sample farthest from the mean. CI keeps the 30 samples of the rows. The results of `make mc` on
2026-12-20 at commit ae0e96c are given in the following table. The run took 1 min 23 s with 8 workers.

.. list-table::
   :header-rows: 1

   * - row
     - judged on
     - 30 samples (signoff run)
     - 300 samples (make mc)
     - mean of 300
     - worst of 300
     - limit
   * - offset
     - sigma of vos_mv
     - 1.626 mV
     - 1.732 mV
     - −0.010 mV
     - 4.82 mV, sample 72
     - 2 mV
   * - psrr_vdd_mismatch
     - every sample of psrr_vdd_db
     - 65.2 dB, sample 13
     - 60.6 dB, sample 150
     - 77.2 dB
     - 60.6 dB, sample 150
     - 50 dB
   * - psrr_vss_mismatch
     - every sample of psrr_vss_db
     - 60.5 dB, sample 13
     - 56.4 dB, sample 150
     - 72.0 dB
     - 56.4 dB, sample 150
     - 50 dB

The 300 samples put the offset sigma 6.5 % above the 30 of CI, inside the 13 % standard error of a sigma over 30
samples. The psrr_vss_mismatch row's figures come from `python -m drylo mc` with 30 and 300 samples on 2026-12-20
at commit 1ea0812 with the row uncommitted; the other rows gave the same figures there.

12.6 Faults
-----------

Six entries of signoff/tia_ota.toml plant faults in a copy of the project. Four rebuild its netlist with
`make netlist`, and swapped_tables and swapped_tables_relabelled run `make check-prediction`. They are given in the
following table, with what caught each in `signoff run signoff/tia_ota.toml` in the clean-clone `.ci/run` of commit
b914854 on 2026-12-20 for the first three, of commit cf8777c for swapped_tables, of commit 3933352 for
weak_pull_down, and for swapped_tables_relabelled in `python -m drylo check-prediction` on a patched copy of
commit 1ea0812.

.. list-table::
   :header-rows: 1

   * - fault
     - patch
     - must fail
     - caught by
   * - quartered_input_pair
     - the record's input pair keeps 3 of its 12 units a side, with the 4.54 µm finger
     - spec:noise
     - 22.95 nV/√Hz at ss_1v08_85c, and every corner from 15.59 nV/√Hz up
   * - no_miller_cap
     - the template writes both Miller capacitor cards as comments
     - spec:pm
     - −15.1° at ff_1v32_m20c, and every corner at −5.9° or below
   * - no_miller_cap_unplaced
     - the template drops both Miller capacitor cards
     - `make netlist`
     - the netlister refuses the record's miller capacitor, which no card places
   * - weak_pull_down
     - the summing-branch sink keeps 1 of its 8 units a side
     - spec:powerup
     - 600.0 mV at tt and 540 mV at the four 1.08 V corners, half the supply
   * - swapped_tables
     - the table loader reads the PMOS tables for NMOS and back
     - `make check-prediction`
     - the predictor refuses the NMOS table under the PMOS name (section 15)
   * - swapped_tables_relabelled
     - the same, with each table labelled with the device it stands for
     - `make check-prediction`
     - the agreement lines: input pair gm 0.697, GBW 0.242 and noise 1.486 of the measured figures (section 15)

A template that drops the cards outright never reaches a bench, because `drylo netlist` refuses a record role
that the template does not place. The no_miller_cap patch keeps the cards as comments, so that every role renders
and the loop runs uncompensated. tests/test_tia_ota_faults.py holds that the quartered record passes the field
check and reaches the noise bench, where it prints more than 1.2 times the nominal figure at tt, and that a pair
whose finger is divided instead is refused by the field check (design review L3).

12.7 Hand checks
----------------

tests/benches/test_tia_ota_row_benches.py runs each of the four benches on linear or clipping macro-models in
tests/cases/tia_ota_macro/ and holds the printed figures to their closed forms. The cases are given in the
following table, with the figures of the run of `pytest tests/benches` on 2026-12-20 at dc57d98 with the tests
uncommitted.

.. list-table::
   :header-rows: 1

   * - bench
     - macro-model
     - closed form
     - printed
     - tolerance
   * - noise
     - ideal amplifier, 10 kΩ with 53 pF at each input
     - 5.23663 nV/√Hz at 1 MHz, 18.1976 nV/√Hz at 10 kHz
     - 5.23663, 18.1976
     - 2 %
   * - psrr
     - amplifier with unequal couplings from VDD and VSS into the two outputs
     - 62.362 dB (VDD), 54.4032 dB (VSS)
     - 62.362, 54.4032
     - 2 % of the coupling
   * - psrr
     - balanced couplings
     - 300 dB floor
     - 300, 299.76
     - 1 dB
   * - offset
     - ideal amplifier of gain 1000 with +1.5 mV and −0.7 mV at INP
     - 1.4985 mV, −0.699301 mV
     - 1.4985, −0.699301
     - 1e-4
   * - swing
     - OUTN clipped 0.10 V above VSS and 0.13 V below VDD, OUTP at 0.06 V and 0.09 V, so OUTN sets both
     - 0.10 V, 0.13 V
     - 0.100, 0.130
     - 8 mV, two sweep steps
   * - swing
     - OUTP clipped 0.06 V above VSS and 0.13 V below VDD, OUTN at 0.02 V and 0.09 V, so OUTP sets both
     - 0.06 V, 0.13 V
     - 0.0643, 0.130
     - 8 mV
   * - swing
     - a shared gain knee before the clips
     - 0.10 V, 0.13 V
     - 0.0995, 0.1294
     - 8 mV

For each of the rows noise, offset, psrr_vdd, psrr_vss, swing_low and swing_high, a case just past the limit
lands on the failing side and one just inside on the passing side. The swing deck on a linear model that never
clips fails its measure, and a garbled DUT fails every new bench. An input offset that raises the gate of INP
gives a positive vos_mv, so a reversed sense is caught.

13. Distortion, common-mode step and power-up
=============================================

Three more benches in benches/tia_ota/ close the list of the specification. The tia bench measures the closed-loop
distortion of the TIA fixture, the cmfb_step bench the common-mode loop's response to a step on VCM, and the
powerup bench whether the block starts from a supply ramp with its outputs at a rail. Each is a plain ngspice deck
that reads no device parameter. signoff/tia_ota.toml runs tia and cmfb_step at the 17 corners, and powerup at tt
and the four 1.08 V, −20 °C corners. The benches and their rows are given in the following table.

.. list-table::
   :header-rows: 1

   * - bench
     - fixture
     - figures
     - rows
   * - tia
     - TIA fixture of the specification, 1 MHz sine input current scaled by an AC run to 1.4 Vppd
     - zt_1mhz_kohm, iin_ua, thd_db, hd2_db, hd3_db, vout_vppd
     - thd (stretch), tia_amplitude
   * - cmfb_step
     - fixture one of the cmfb bench, 10 mV step on VCM
     - ugf_mhz, step_ratio, final_change_mv, rise_ns
     - cmfb_step_ratio, cmfb_step_final
   * - powerup
     - unity-gain fixture and TIA fixture with its source open, VDD ramped from 0 V with the outputs clamped to a
       rail, three runs
     - twelve peaks, one for each run, fixture and kind, and cm_peak_mv, dm_peak_mv, peak_mv
     - powerup

The project's rows of these benches are binding, except thd, and are given in the following table.

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - limit
     - corners
   * - tia_amplitude
     - tia.vout_vppd
     - 1.37 V to 1.43 V
     - 17
   * - cmfb_step_ratio
     - cmfb_step.step_ratio
     - 0.1 at most
     - 17
   * - cmfb_step_final
     - cmfb_step.final_change_mv
     - 7 mV to 13 mV
     - 17
   * - powerup
     - powerup.peak_mv
     - 100 mV at most
     - tt and the four 1.08 V, −20 °C corners

The tia_amplitude row holds the THD run to the level that the thd row names. Without it, a deck whose amplitude
was never set would measure THD at about 28 mVppd and pass.

13.1 Distortion
---------------

An AC run at 1 MHz gives the transimpedance \|V(OUTP, OUTN)\| per ampere of the differential input current, and
`alterparam` with `reset` then sets the sine's amplitude to 0.7 V differential peak. The transient starts from the
operating point and runs ten periods with a 4 ns step. The first two periods settle, and the last eight are
written at 250 samples a period by `linearize` and `wrdata`. The post script `python3 -m drylo.thd` reads that
record. It refuses a record whose time step is not uniform or does not give a whole number of samples a period,
one shorter than eight periods, and one in which any period differs from the last by more than 1e-3 of the
fundamental, which is a record that is not coherent or not settled. It takes a rectangular window on the last
eight periods, so that harmonic k falls in bin 8k, and prints THD from H2 to H9, HD2, HD3 and the fundamental's
peak-to-peak level. Every failure is one line and a non-zero exit, which voids the run.

The figures at the 17 corners are given in the following table, from `signoff run signoff/tia_ota.toml` in the
clean-clone `.ci/run` of commit cf8777c on 2026-12-20.

.. list-table::
   :header-rows: 1

   * - corner
     - Zt at 1 MHz (kΩ)
     - iin peak (µA)
     - vout_vppd (V)
     - thd_db
     - hd3_db
   * - tt
     - 14.094
     - 49.67
     - 1.4015
     - −62.33
     - −62.68
   * - ss_1v08_m20c
     - 13.711
     - 51.05
     - 1.4037
     - −53.71
     - −54.06
   * - ss_1v08_85c
     - 12.849
     - 54.48
     - 1.4030
     - −59.57
     - −65.43
   * - ss_1v32_m20c
     - 14.262
     - 49.08
     - 1.4013
     - −59.49
     - −59.54
   * - ss_1v32_85c
     - 13.449
     - 52.05
     - 1.4018
     - −60.88
     - −60.99
   * - ff_1v08_m20c
     - 14.548
     - 48.12
     - 1.4010
     - −66.48
     - −71.81
   * - ff_1v08_85c
     - 13.696
     - 51.11
     - 1.4010
     - −59.80
     - −62.83
   * - ff_1v32_m20c
     - 14.858
     - 47.11
     - 1.4004
     - −69.85
     - −70.07
   * - ff_1v32_85c
     - 14.115
     - 49.59
     - 1.4010
     - −71.57
     - −72.24
   * - sf_1v08_m20c
     - 14.135
     - 49.52
     - 1.4019
     - −60.29
     - −61.38
   * - sf_1v08_85c
     - 13.300
     - 52.63
     - 1.4017
     - −61.67
     - −70.53
   * - sf_1v32_m20c
     - 14.555
     - 48.09
     - 1.4007
     - −64.80
     - −64.90
   * - sf_1v32_85c
     - 13.791
     - 50.76
     - 1.4013
     - −66.55
     - −66.81
   * - fs_1v08_m20c
     - 14.208
     - 49.27
     - 1.4021
     - −59.06
     - −59.98
   * - fs_1v08_85c
     - 13.398
     - 52.25
     - 1.4019
     - −61.40
     - −74.35
   * - fs_1v32_m20c
     - 14.615
     - 47.90
     - 1.4009
     - −63.40
     - −63.48
   * - fs_1v32_85c
     - 13.883
     - 50.42
     - 1.4013
     - −64.93
     - −65.13

The thd row holds at every corner. The worst figure is −53.71 dB at ss_1v08_m20c, 3.7 dB inside the limit, and
the best −71.57 dB at ff_1v32_85c. HD2 lies near −150 dB at every corner, which is the numerical floor of the
record, because the circuit and the fixture are balanced. The spectrum at four corners is given in the following
table, each harmonic in dB below the fundamental, from `python3 -m drylo.thd --fundamental 1e6 --periods 8
--spectrum` on the waveforms of the same run.

.. list-table::
   :header-rows: 1

   * - corner
     - H1 (V peak)
     - H3
     - H5
     - H7
     - H9
     - even harmonics
   * - tt
     - 0.7007
     - −62.68
     - −73.47
     - −93.27
     - −105.73
     - −151 or below
   * - ss_1v08_m20c
     - 0.7019
     - −54.06
     - −64.87
     - −83.46
     - −92.79
     - −150 or below
   * - ss_1v08_85c
     - 0.7015
     - −65.43
     - −61.04
     - −75.13
     - −87.59
     - −149 or below
   * - ff_1v32_85c
     - 0.7005
     - −72.24
     - −80.03
     - −99.70
     - −115.57
     - −152 or below

The third harmonic is the largest at 15 corners. At 1.08 V and 85 °C the fifth comes close to it or passes it.
The fixture's loop gain is about 1.8 at 1 MHz (design review DR8), so the loop suppresses the block's own
distortion only by a few dB, and the figure is close to the open-loop distortion of the output stage. The input
pair sees about 5.8 mV of differential peak, so it adds little. Two probes on modified copies of the netlist at
ss_1v08_m20c, run by hand and not kept in the project, point at the class-AB output stage driving the load:
without the 5 kΩ load HD3 fell by 8 dB, and at half the amplitude by 6.6 dB, as for a smooth cubic rather than a
clipping rail. A larger output current would buy margin there at the cost of supply current.

13.2 Common-mode step
---------------------

The step bench keeps fixture one of the cmfb bench, where the differential output is fed back about VCM through
ideal sources, so that the input common mode follows VCM. The probe's sources carry no transient, so the
common-mode loop is closed. An AC run of the probe first gives the loop's unity-gain frequency f_u. The transient
then runs with the trapezoidal rule and a largest step of 1/(50·f_u), with the 10 mV step after 20 steps and a
window of 50/f_u after it. Gear integration damps a ring numerically, and at 1/(20·f_u) the ratio of a lightly
damped macro-model read 4 % high, so the deck takes the smaller step.

The figures are read from V(OCM) = (V(OUTP) + V(OUTN))/2. final_change_mv is V(OCM) at the end less its mean
before the step. step_ratio is the largest less the smallest V(OCM) over the last quarter of the window, over the
10 mV step. Read peak to peak, it does not depend on where in a ring the window ends. A limit cycle fails the ratio
row, and a runaway to a rail, whose last quarter is flat, fails the final-change row.

The figures at the 17 corners are given in the following table, from the same run. The unity-gain frequency that
the step bench measures equals the cmfb bench's at every corner.

.. list-table::
   :header-rows: 1

   * - corner
     - ugf_mhz
     - final_change_mv
     - step_ratio
     - rise_ns
   * - tt
     - 63.38
     - 9.784
     - 6.5e-08
     - 2.80
   * - ss_1v08_m20c
     - 51.62
     - 9.729
     - 7.1e-08
     - 3.74
   * - ss_1v08_85c
     - 46.81
     - 9.682
     - 6.8e-08
     - 3.98
   * - ss_1v32_m20c
     - 62.91
     - 9.810
     - 6.6e-08
     - 3.04
   * - ss_1v32_85c
     - 54.13
     - 9.769
     - 6.8e-08
     - 3.45
   * - ff_1v08_m20c
     - 72.75
     - 9.801
     - 5.8e-08
     - 2.38
   * - ff_1v08_85c
     - 63.93
     - 9.760
     - 6.8e-08
     - 2.71
   * - ff_1v32_m20c
     - 84.68
     - 9.831
     - 4.1e-08
     - 2.06
   * - ff_1v32_85c
     - 71.59
     - 9.797
     - 6.2e-08
     - 2.44
   * - sf_1v08_m20c
     - 60.84
     - 9.766
     - 6.8e-08
     - 2.95
   * - sf_1v08_85c
     - 54.28
     - 9.714
     - 6.8e-08
     - 3.28
   * - sf_1v32_m20c
     - 72.21
     - 9.813
     - 5.7e-08
     - 2.49
   * - sf_1v32_85c
     - 61.60
     - 9.774
     - 6.6e-08
     - 2.91
   * - fs_1v08_m20c
     - 61.79
     - 9.793
     - 7.1e-08
     - 2.87
   * - fs_1v08_85c
     - 55.18
     - 9.751
     - 7.3e-08
     - 3.19
   * - fs_1v32_m20c
     - 73.83
     - 9.826
     - 5.7e-08
     - 2.39
   * - fs_1v32_85c
     - 62.88
     - 9.792
     - 6.9e-08
     - 2.80

The output common mode settles to 9.68 mV to 9.83 mV of the 10 mV step. The common-mode loop gain alone would
give about 9.998 mV. The remaining 2 % is not traced. The input pair's common-mode path, through which the inputs
follow VCM in this fixture, is the likely cause, and no macro-model case has that path. At tt the output common
mode overshoots to about 10.06 mV some 9 ns after the step and settles within about 50 ns.

13.3 Power-up
-------------

The power-up bench holds two fixtures, each with its own block and reference: the unity-gain fixture, and the
TIA fixture with its 150 Ω source left open, so that the inputs follow the outputs through 8 kΩ (design review
V3). VDD ramps from 0 V over 10 µs, and VCM follows VDD/2. During the ramp each output is clamped to VSS, or to
VDD, through 1 S, and the clamp then falls off by six decades over 1 µs to exactly zero. The reference sink's
current is scaled by tanh(V(IBIAS)/50 mV), so that, like a transistor sink, it cannot pull IBIAS below VSS while
VDD is still too low for the reference diode (V5). Three transients run: outputs clamped low, outputs clamped
high, and outputs clamped low with IBIAS and VCM arriving 20 µs after the end of the ramp. Each runs 10 µs past
the ramp or past the late bias, with Gear integration and a largest step of 100 ns. Each peak of \|V(OCM) − V(VCM)\|
and of \|V(OUTP, OUTN)\| is taken over the last 5 µs from the samples, so that a difference of exactly zero is a
valid reading, and a run that stops early prints no figures and so fails (V4).

The figures at the row's five corners are given in the following table, from the same run. The common-mode peak
is equal in all six runs and fixtures of a corner.

.. list-table::
   :header-rows: 1

   * - corner
     - common-mode peak, every run (mV)
     - dm_peak_mv
     - dc bench, V(OCM) − V(VCM) (mV)
   * - tt
     - 23.17
     - 5.6e-08
     - 23.17
   * - ss_1v08_m20c
     - 31.29
     - 3.4e-08
     - 31.29
   * - ff_1v08_m20c
     - 23.31
     - 4.3e-08
     - 23.31
   * - sf_1v08_m20c
     - 26.23
     - 4.3e-08
     - 26.23
   * - fs_1v08_m20c
     - 28.11
     - 3.4e-08
     - 28.11

No run latches. The common-mode peak equals the settled common-mode error that the dc bench reads at the same
corner, so every run ends at the block's own operating point. The worst is 31.29 mV at ss_1v08_m20c, against the
limit of 100 mV and a latch's 540 mV or more.

13.4 Hand checks
----------------

Each of the three benches runs on macro-models in tests/cases/tia_ota_macro/ whose figures have a closed form. The
cases are given in the following table, from `pytest tests/benches tests/test_thd.py` on 2026-12-20 at commit
cf8777c.

.. list-table::
   :header-rows: 1

   * - bench
     - macro-model
     - closed form or expected result
     - tolerance
   * - tia
     - ideal differential amplifier y = a1·x with a1 = 100
     - transimpedance 2·Zp·a1/(1 + a1·k), with Zp the source parallel to the feedback impedance and k = Zp/Zf
       per side; THD below −100 dB
     - 0.1 %
   * - tia
     - y = a1·x + a3·x³ with a1 = 100, a3 = −1.3e4
     - HD3 = \|a3\|·Y1²/(4·a1³·\|1 + a1·k(3ω)\|), to first order in a3
     - 0.5 dB
   * - tia
     - a1 = 10 with a3 = −26 and −36
     - THD −51.26 dB and −48.39 dB, on each side of the thd row
     - 0.5 dB
   * - tia
     - a1 = 10 with a3 = −60 and −80
     - the fundamental compressed to 1.3737 V and 1.3648 V by describing function, on each side of the
       tia_amplitude row
     - 0.05 %
   * - tia
     - the linear model with the deck's alterparam line removed
     - vout_vppd about 0.028 V, which fails the tia_amplitude row
     - the row's side
   * - drylo.thd
     - synthetic records with H2, H3 and H5 at −55, −48 and −63 dB
     - THD, HD2, HD3 and each line of the spectrum
     - 0.1 dB
   * - cmfb_step
     - first-order common-mode loop, DC gain A = 10, pole 5 MHz
     - f_u = fp·√(A² − 1), final change 10 mV·A/(1 + A), rise time ln 9/(2π·fp·(1 + A))
     - 2 %, 0.1 %, 2 %
   * - cmfb_step
     - A = 2.4 and 2.2, and a loaded sense divider of ratio 0.773 and 0.762
     - final change 7.059 mV and 6.875 mV, 12.924 mV and 13.108 mV, on each side of the cmfb_step_final row
     - 0.1 %
   * - cmfb_step
     - two-pole loop with a second pole at 265 kHz and 230 kHz
     - step_ratio 0.0902 and 0.1108 from the analytic step response, on each side of the cmfb_step_ratio row
     - 2 %
   * - cmfb_step
     - the negative-margin loop of design review S1 (−6.1°), a rail-limited loop of −23° margin, a positive loop
       limited at the rails
     - both rows fail; the limit cycle fails the ratio row; the runaway reads −600 mV and fails the final-change row
     - the row's side
   * - powerup
     - behavioural block with rail-limited outputs, CMFB of 1 mS against the input pair's own common-mode path of
       0.5 mS
     - common-mode error gm_e·Vos/(gm_e − gm_p + 1/R), every peak under 25 mV
     - 0.05 mV
   * - powerup
     - the input pair's path at 2 mS, above the CMFB
     - both outputs at a rail, 600 mV in every run, which fails the row
     - the row's side
   * - powerup
     - latches at VSS only, at VDD only, a start that needs the bias with VDD, a start-up before the reference
       conducts
     - each fails in its own runs only; the last fails only with the sink's compliance
     - the row's side
   * - powerup
     - common-mode and differential offsets of 99 mV and 101 mV
     - each on its side of the row, with the greater peak picked in both orders and in each run and fixture
     - 0.05 mV

Each deck was also broken on purpose while the tests were written, for example with Gear integration in the step
deck, a ratio read as a maximum only, or a sink without compliance in the power-up deck, and a test failed each
time. Those edits were not kept.

14. Second estimates of noise and offset
========================================

The noise and offset rows of the schematic are each checked at tt against a second estimate on the same netlist,
netlists/tia_ota.spice. The input noise is simulated again in an open loop, and the offset sigma is derived by
hand from the kit's mismatch parameters. `python -m drylo crosscheck` runs the benches at tt through `signoff sim`,
makes both estimates and prints them beside the bench figures. tests/test_tia_ota_crosscheck.py runs both
comparisons and holds each within its tolerance.

14.1 Input noise of the open loop
---------------------------------

The deck benches/tia_ota/noise_open_loop.sp keeps the fixture of benches/tia_ota/noise.sp. signoff/tia_ota.toml
names it as the bench noise_open_loop, which no row reads, so that `signoff sim` runs it and `signoff run` leaves
it out. VDD is
1.2 V, VCM is 0.6 V, the 10 µA reference is sunk at IBIAS, CMS is joined to CMI, and each output carries 1 pF to
VSS with 5 kΩ between the outputs. The feedback wires OUTP to INN and OUTN to INP each hold an inductor of 1 kH,
so the loop is closed at DC only. Each input is held at the AC voltage of a differential source, ±vin/2 about VCM,
through a capacitor of 1 F. The inductors and capacitors resonate near 5 mHz. The noise analysis then refers
v(OUTP, OUTN) to the input through the open-loop gain, which is 41.9 dB at 1 MHz, so the loop is open there.

The open-loop figure and the bench figure are given in the following table. The open-loop figure must lie within
10 % of the bench figure.

.. list-table::
   :header-rows: 1

   * - figure
     - value at tt
   * - input noise at 1 MHz, open loop
     - 11.33283 nV/√Hz
   * - input noise at 1 MHz, noise.sp (vn_1mhz_nv)
     - 11.33285 nV/√Hz
   * - ratio, open loop over noise.sp
     - 1.000
   * - open-loop gain at 1 MHz
     - 41.9 dB

The two figures agree to within 2 parts in 10⁶. Both come from the same noise models of the kit, so the
comparison checks how noise.sp refers the output noise to its input, and not the models themselves.

14.2 Offset derived from the mismatch parameters
------------------------------------------------

The kit's mismatch library, libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib, sets four parameters of each
device kind. sg13g2_moslv_mod_mismatch.lib divides delvto and factuo by sqrt(m·l·w·1e12), the root of the gate
area in µm². delvto is a shift of VT in volts and factuo a factor on the mobility, so delvto is A_VT in V·µm and
factuo is A_β as a fraction times µm. These are the units that drylo/cellbench.py reads. The parameters are given
in the following table.

.. list-table::
   :header-rows: 1

   * - parameter
     - sg13_lv_nmos
     - sg13_lv_pmos
   * - A_VT (delvto)
     - 3.9 mV·µm
     - 2.2 mV·µm
   * - A_β (factuo)
     - 0.5 %·µm
     - 0.33 %·µm
   * - dW, one sigma of an instance
     - 4 nm
     - 4 nm
   * - dL, one sigma of an instance
     - 2 nm
     - 2 nm

Each device x adds (gm,x/gm,1)² · [σ(VT,x)² + (σ(β,x) · ID,x/gm,x)²] to the variance of the input offset, with
σ(VT) = A_VT/√(W·L·m) and σ(β) = A_β/√(W·L·m). gm,1 is the gm of one input device. The sum runs over both sides
of each matched group, which gives the factor 2 for a group with equal sides. ID and gm come from the devices
deck at tt.

The input pair and three first-stage groups are included. The fixed PMOS loads at FA and FB, the PMOS loads that
the CMFB steers, and the NMOS sinks at SA and SB of the summing branches each set a current into a folding node,
and their mismatch passes to the output as a signal current would. The devices and their shares are given in the
following table, one line for each side.

.. list-table::
   :header-rows: 1

   * - group
     - devices
     - W / L, m
     - ID
     - gm
     - σ(VT)
     - σ(β)
     - share a side
   * - input pair
     - XM1A, XM1B
     - 4.54 µm / 0.4 µm, 12
     - 68.4 µA
     - 1456 µS
     - 0.835 mV
     - 0.107 %
     - 0.700 mV²
   * - fixed load
     - XMPFA, XMPFB
     - 3.97 µm / 0.74 µm, 2
     - 9.3 µA
     - 107 µS
     - 0.908 mV
     - 0.136 %
     - 0.005 mV²
   * - steered load
     - XMPSA, XMPSB
     - 4.42 µm / 0.32 µm, 10
     - 94.4 µA
     - 1127 µS
     - 0.585 mV
     - 0.088 %
     - 0.208 mV²
   * - branch sink
     - XMNA, XMNB
     - 3.18 µm / 0.55 µm, 8
     - 35.3 µA
     - 664 µS
     - 1.043 mV
     - 0.134 %
     - 0.227 mV²

The input pair gives 61 % of the variance, the branch sinks 20 % and the steered loads 18 %. The fixed loads
carry 9 µA and add less than 1 %.

The derived sigma and the sigma of the mismatch samples are given in the following table. The derived sigma must
lie within 30 % of the sigma of the 30 samples that the offset row reads.

.. list-table::
   :header-rows: 1

   * - figure
     - value at tt
     - derived over figure
   * - derived sigma
     - 1.510 mV
     - the estimate
   * - sigma of 30 samples, seeds 1 to 30
     - 1.626 mV
     - 0.929
   * - sigma of 300 samples, seeds 1 to 300
     - 1.732 mV
     - 0.872

The derived sigma lies within the tolerance of both. The sigma of 30 samples has a spread of about 13 %, one
sigma, and the sigma of 300 samples about 4 %.

14.3 What the derivation leaves out
-----------------------------------

The derivation leaves out the following:

- The PMOS cascodes XMPCA and XMPCB and the NMOS cascodes XMNCA and XMNCB. Their own gain divides their mismatch.
- The floating class-AB devices XMFPA, XMFPB, XMFNA and XMFNB and the output devices. Their mismatch is divided
  by the gain of the first stage.
- The tail XMT, the bias devices and the CMFB devices. They set currents that are alike on both sides, and VCMFB
  drives both steered loads.
- The rppd and cap_cmim mismatch, which the samples draw from res_typ_mismatch and cap_typ_mismatch.
- The kit's dW and dL. The model draws W and L once for an instance, so these terms do not shrink with m. Their
  part in σ(β) raises the derived sigma to 1.657 mV, 0.957 of the 300-sample sigma. That figure is printed for
  reference and is not the compared figure. The shift of VT that dL causes at short L is not derived.

14.4 Runs
---------

The runs that made each figure are given in the following table. Each ran at commit ae0e96c on 2026-12-20, with
PDK set to ihp-sg13g2 and PDK_ROOT to /opt/pdk. Both runs go through `signoff sim`, and give the bench figures of
the 17-corner run of section 7 and of `make mc` (section 12.5) again.

.. list-table::
   :header-rows: 1

   * - figures
     - command
     - time (UTC)
   * - open-loop noise and gain, noise.sp at tt, derived sigma, parameters, device table, sigma of 30 samples
     - `python -m drylo crosscheck`
     - 08:17:31
   * - sigma of 300 samples
     - `python -m drylo crosscheck --samples 300 --out build/crosscheck300`
     - 08:17:38

15. Predictions against simulation
==================================

`make check-prediction` (`python -m drylo check-prediction`), which `make test` runs, holds the predictor's raw
figures of the sized record at tt, without the sizer's corrections, to simulation and to drawing. It runs the
devices, loopgain and noise benches at tt through `signoff sim --schematic`, and draws the record's input pair row
with the generator that the floorplan plans it with: fingers.py, on one diffusion, 6 units a side of 2 fingers of
4.54 µm by 0.4 µm. A line agrees where the ratio of the predicted to the measured figure lies within 25 % of 1, and
the command fails where any line does not. A missing, truncated or garbled values file or run log ends it with one
line. The lines are given in the following table, as `make check-prediction` printed them at commit e94fcb1 on
2026-12-20.

.. list-table::
   :header-rows: 1

   * - line
     - predicted
     - measured
     - ratio
   * - input pair gm, side A (µS)
     - 1445
     - 1456
     - 0.992
   * - input pair gm, side B (µS)
     - 1445
     - 1456
     - 0.992
   * - GBW (MHz)
     - 156.6
     - 177.5
     - 0.882
   * - input noise at 1 MHz (nV/√Hz)
     - 11.12
     - 11.33
     - 0.981
   * - area, input_pair row (µm²)
     - 195.0
     - 195.0
     - 1.000
   * - area, cell pair_s (µm²)
     - 67.21
     - 67.21
     - 1.000
   * - area, cell pair_m (µm²)
     - 164.0
     - 164.0
     - 1.000
   * - area, cell pair_l (µm²)
     - 1214
     - 1214
     - 1.000
   * - area, cell mirror_s (µm²)
     - 45.00
     - 45.00
     - 1.000
   * - area, cell mirror_m (µm²)
     - 79.80
     - 79.80
     - 1.000
   * - area, cell mirror_l (µm²)
     - 342.4
     - 342.4
     - 1.000
   * - area, cell miller_pair (µm²)
     - 3271
     - 3271
     - 1.000
   * - area, cell sense_pair (µm²)
     - 318.2
     - 318.2
     - 1.000
   * - area, cell input_pair_rows (µm²)
     - 195.0
     - 195.0
     - 1.000
   * - area, cell load_steered_rows (µm²)
     - 152.3
     - 152.3
     - 1.000
   * - area, cell tier_n (µm²)
     - 271.6
     - 271.6
     - 1.000
   * - area, tia_ota box (µm²)
     - 5757
     - not drawn
     - open

The tia_ota box is planned at 5757 µm² and not drawn, so its line stays open. Until the full layout exists, the
area lines hold the planned box of each drawn cell to its drawn box: the record's input pair row and the eleven
cells of designs/cells.json. The floorplan plans these blocks with the generators' own geometry, so they agree
exactly, and they say nothing yet of the routing that the whole box will carry. drylo:proof:agreement stays in
signoff/pending until then. The GBW line is the loosest, with the prediction 12 % under the simulation at tt.
The sizer's rounds correct it by ratio (section 8).

The fault swapped_tables of signoff/tia_ota.toml plants tests/faults/swapped_tables.patch, with which the table
loader reads the PMOS tables for NMOS and back. The predictor refuses a table under the other device's name, so
`make check-prediction` ends with `tables.nmos: a table of 'sg13_lv_pmos'; expected sg13_lv_nmos` before any line
is compared. tests/test_agreement.py applies the patch to a copy of the project and runs the command there. A
second test gives the swapped tables the labels that the predictor expects. The lines then read gm at 0.70, GBW at
0.24 and noise at 1.48 of the measured figures, each outside the band, so the lines would catch the swap without
the label check. The fault swapped_tables_relabelled plants that swap in the loader itself
(tests/faults/swapped_tables_relabelled.patch), and `make check-prediction` then fails on its lines with gm at
0.697, GBW at 0.242 and noise at 1.486.

16. Known weaknesses
====================

- ngspice reaches the operating point of the dc, loopgain and cmfb decks only through its transient fallback at
  the cold corners, and signoff notes it. Node sets at VDD/2 on the inputs and outputs, and a larger iteration
  limit, were tried on the dc deck and did not remove the fallback at ss_1v08_m20c.
- At ff_1v32_85c and ff_1v08_85c the PMOS cascode runs 47 mV and 36 mV into triode, because its gate bias comes
  from a strongly inverted diode while the window under the output PMOS gate shrinks to 0.38 V. a0 still holds
  with 58.7 dB.
- The output current spread of 2.04 (section 4).
- The fingers of the cascode bias diodes are 1 µm wide. Read through the finger-width correction their gate
  voltages lie 22 mV and 24 mV from the simulated ones at fs_1v08_m20c, where the plain table read them 30 mV to
  45 mV off (design review T1).
- With every stack held 30 mV inside saturation, the PMOS cascode at ff_1v32_85c holds at most 20 mV to 27 mV in
  the closest trials of the sizing runs, so no record sized under the margin is committed yet (design review S2).
- The thd row holds with 3.7 dB to spare at ss_1v08_m20c, and the output stage sets it (section 13.1).
- The power-up clamps hold each output with 1 S, so the loops wind up against them and start from about 13 mV
  above VSS or 23 mV below VDD, which is a harder start than a free ramp. Before a late bias arrives the outputs
  float with no bias and VCM at 0 V, so that run's start state rests on leakage (design review P4).
- The common-mode step settles 2 % short of the loop gain's figure, and the cause is not traced (section 13.2).
- The floorplan puts shared rows off the centre line, so the A and B wires between the tiers differ unless the
  router of the full layout matches them, by about 2.5 % of the output NMOS gate's capacitance on GNA by the
  review's estimate (design review F4).
- The CMFB error pair and its load are drawn as unmatched multi-finger devices (design review F6).
- The output rows on one diffusion take one-finger units, so their dummies sit on one side's drain (design review
  G8).
- The sense resistor's 16.175 µm segments set the height of tier 1 (section 9.2).
