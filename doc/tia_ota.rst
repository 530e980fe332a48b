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
drylo/templates/tia_ota.spice.j2 into netlists/tia_ota.spice, and writes the schematic-only deck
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

The budget of every stack at the two cold low-supply corners is given in the following tables. Each |VGS| is
taken from the gm/ID tables at the device's simulated current density, |VDS| and |VSB|, and printed beside the
simulated value. The margin is |VDS| − |VDSsat| of the simulation. The figures come from a run of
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
checks both signs from the currents of the devices deck at every corner. The rule over the node's whole range, which
the predictor computes, and the power-up bench come with the sizer and the remaining benches.

7. Figures at the 17 corners
============================

The figures of the schematic at every corner are given in the following table. They come from
`signoff run signoff/tia_ota.toml` on 2026-12-19 at commit e28b241, in a clean clone pinned to two cores.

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

Every binding row holds at every corner. The sizer's margins (a0 + 0.5 dB, gbw + 10 %, pm + 3°, idd − 2 %) hold
everywhere except pm at ff_1v32_m20c, 57.6° against 58°, where the folding node and the output pole limit the
phase at the highest crossing. The stretch row cmfb_pm misses at the four ff corners, at best 46.1° at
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

The devices, the MIM capacitors and the resistor bodies of the record sum to 3885 µm², as
`python -m drylo netlist` prints it. That sum leaves out spacing, wells, rings and routing, and puts no MIM over a
device group. The two Miller capacitors take 1741 µm² of it. The area row stays open until the layout is drawn.

The floorplan (drylo/layout/floorplan.py) plans the bounding box without drawing. Each device role is a row of
one-finger units in its guard ring, with the row generators' pitch, tracks and ring clearance. The rows stand in
tiers mirrored about the centre line, with Metal4 channels between the tiers. The rppd strings stand beside the
floating pair. The MIM capacitors stand over the rows and grow the box only where they are larger. The planned box
of the hand record is given in the following table. It was printed by `floorplan(record)` at 3caf9ba with the
floorplan module as first written. The box is 2.8 times the sum of the parts. The rings, the dummies at the row
ends, the contacted diffusions between the units, the well spacing and the routing channels take the rest.

.. list-table::
   :header-rows: 1

   * -
     - width
     - height
     - area
     - devices, MIM and resistor bodies, summed
   * - hand record
     - 73.84 µm
     - 145.09 µm
     - 10713 µm²
     - 3885 µm²
   * - sized record (section 11)
     - 80.67 µm
     - 118.89 µm
     - 9590 µm²
     - 3583 µm²

The sized record's box comes from `python -m drylo predict` at 8d13f29 and its sum from `python -m drylo netlist`.

10. Predictor
=============

`predict(record, tables, corner, vdd)` in drylo/topologies/tia_ota.py gives the figures of the benches' names,
the headroom of every stack and the two start-up currents of a record at one corner, from the gm/ID tables alone.
A skewed corner reads the NMOS table of one process and the PMOS table of the other. `python -m drylo predict`
prints them at the seven sizing corners.

The operating point follows the circuit's own current paths. Each gate voltage comes from its diode or stack at
the diode's current density, each mirror output's current from the table at its own drain voltage, and three
passes settle the drain voltages. The output current is the one at which the floating pair, between the two
output gates, carries the summing branch's current. A device squeezed below the grid's least |VDS| is read at
50 mV and keeps its own |VDS| for its margin, so that a stack that does not fit scores how far it misses.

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

Every device that is not a diode has a headroom of |VDS| − |VDSsat|, and the CMFB window asks for at least 10 % of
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
     -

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

Every binding row with a bench holds, and the stretch row cmfb_pm now holds at every corner. The noise row has no
bench yet, and its prediction is at most 13.7 nV/√Hz. The fixed load of the record runs 2.6 mV into triode at
ss_1v08_m20c (design review Z5), and the record's intended output current is the study's variable rather than the
221 µA that its loop settles at (Z6).

12. Known weaknesses
====================

- ngspice reaches the operating point of the dc, loopgain and cmfb decks only through its transient fallback at
  the cold corners, and signoff notes it. Node sets at VDD/2 on the inputs and outputs, and a larger iteration
  limit, were tried on the dc deck and did not remove the fallback at ss_1v08_m20c.
- At ff_1v32_85c and ff_1v08_85c the PMOS cascode runs 47 mV and 36 mV into triode, because its gate bias comes
  from a strongly inverted diode while the window under the output PMOS gate shrinks to 0.38 V. a0 still holds
  with 58.7 dB.
- The output current spread of 2.04 (section 4).
- The fingers of the cascode bias diodes are 1 µm wide, so the tables read their gate voltage 30 mV to 45 mV off
  (design review T1).
