Design review
=============

The plan was reviewed before any design work by reviewers who saw only the
requirements and the plan. They worked concrete cases through it and reported
the faults they could show. The table keeps each fault, its fix, and the run
that covers it with that run's result. Each figure names the command that made
it and says whether it comes from the schematic or from the extracted core
(transconductor and quad drawn in layout/mixer_core.tcl, the other blocks
schematic). From the section "The drawn LO buffer and bias" on, the LO
buffer and the bias are drawn and extracted too, and only the tank is a
schematic. Figures from mixer_tran and mixer_lp before the review of the
macro plan were taken with their window at 2 ps after 60 ns of settling.
That review's section shows how far each figure moves at today's 5 ps after
40 ns.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and its result
   * - R1
     - A 4 nH tank with 0.70 pF of MIM peaks at 2.57 GHz, so the sidebands
       differ by 1.1 dB and the gain loses 1.9 dB.
     - blocks a row
     - 6 nH inductor, MIM set from the simulated node capacitance
       (15.48 x 15.48 um, 721 fF on the node).
     - ``make block-tank CORE=extracted`` peaks at 2.4205 GHz at tt (loaded
       Q 5.6, 509 ohm) on the extracted core. On the first-cut schematic it
       peaked at 2.420 GHz at tt, 2.322 GHz at tt+res=high+cap=high and
       2.525 GHz at tt+res=low+cap=low. mixer_tran on the extracted core gives
       11.03 dB to the upper and 10.95 dB to the lower sideband at tt
       (``signoff sim signoff/mixer.toml mixer_tran --corner tt``).
   * - R2
     - The 1 dB sideband window of ``mixes`` is narrower than the tank tilt
       across the MIM corners.
     - blocks a row
     - Window widened to 3 dB.
     - mixer_tran at ff_cold mixes on the extracted core, with 11.50 dB upper
       and 10.89 dB lower sideband gain (``signoff sim signoff/mixer.toml
       mixer_tran --corner ff_cold --samples 0``).
   * - R3
     - Compensating a crossing on the switch of the other LO line doubles the
       net feedthrough.
     - blocks a row
     - Compensation per LO line, on the switch of the same line.
     - The core row (``signoff run signoff/core.toml``, bench core_coupling)
       drives each LO line alone with the tail off and reads its net coupling
       into out_p against out_n. Extracted, the drawn crossing leaves 0.209 fF
       on lo_gp and 0.451 fF on lo_gn. With the landings at the switch of the
       same line (1.02 um at M4 for lo_gp, 3.555 um at M2 for lo_gn) it reads
       -0.0025 fF and 0.00003 fF at tt, and at most 0.0029 fF at any corner.
   * - R4
     - A diode-connected switch on a diode-connected leg needs 2.06 V at
       ss_cold for the quad gate level.
     - blocks every row at ss_cold
     - Replica half-circuit on the sensed IF common mode, one current-defining
       element a branch (see D2 for the target it holds).
     - ``make block-bias CORNER=ss_cold``: gate_cm 1.342 V, the PMOS source
       that feeds it keeps 0.227 V of Vsd above Vdsat, the replica tail 0.176 V,
       the NMOS mirror leg 0.449 V, the real tail sits at 0.260 V. mixer_tran
       mixes at ss_cold with 8.82 dB of gain.
   * - R5
     - The layout fault (landing compensation left out) stays between 30 and
       40 dB of leakage, which no gating row sees.
     - blocks the fault check
     - The drawn core gets its own row in signoff/core.toml, on the net
       coupling per LO line.
     - tests/faults/layout_no_landing.patch leaves the lo_gn landing out of
       layout/mixer_core.tcl. signoff/core.toml rebuilds the layout with it and
       the core row reads 0.451 fF at every corner against 0.14 fF, so the
       fault is caught (``signoff run signoff/core.toml``).
   * - R6
     - The offset budget of 0.25 mV leaves the 30-sample statistic below 20 dB
       for about one seed set in three.
     - blocks a row one time in three
     - sigma(Vos) budgeted at 0.16 mV.
     - ``make block-offset``: the transconductor's own offset sigma is
       0.147 mV over 200 fixed seeds on the schematic. The whole core reads
       0.149 mV on the schematic and 0.146 mV on the extraction, which has a
       device and a mismatch draw a finger (``make block-offset_core
       CORNER=tt`` and ``make block-offset_core CORNER=tt CORE=extracted``).
       lo_leakage_mismatch reads 36.2 dB on the extracted core (mean minus
       3 sigma of 30 samples at tt, 20 dB needed, ``signoff sim
       signoff/mixer.toml mixer_tran --corner tt``), 28.9 dB on the
       schematic.
   * - R7
     - Extracting every finger makes a CI run about 35 minutes.
     - costs the CI target
     - Sign-off on an extraction with merged fingers, three compression
       amplitudes, one extracted run timed first.
     - We sign off on signoff's own extraction, a device a finger (236 devices
       in the core), with no merged fingers. One extracted mixer_tran run takes
       2 min 4 s on one thread at tt (``signoff sim signoff/mixer.toml
       mixer_tran --corner tt --samples 0``), against about 21 s on the
       schematic. The whole ``signoff run signoff/mixer.toml`` (34 extracted
       mixer_tran runs, mixer_p1db, model_cg at four corners and three
       faults) takes 12 min 12 s for its rows and 7 min 47 s for its faults on
       8 cores. One model_cg run takes about 5 minutes on one thread, 2 of
       them in its own transistor run. ``signoff run signoff/core.toml``
       takes 22 s with its fault, and the whole ``make test`` took
       21 min 15 s, against the 30 minute aim.

Cases from a second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - #
     - Case
     - Fix
     - Test or run
   * - C1
     - Equal coupling errors on both LO lines cancel when the lines are driven
       in antiphase, so a core row driven as the buffer drives it cannot see
       them, nor the planted layout fault.
     - The core bench turns the tail off and drives one LO line at a time,
       holding the larger magnitude of the two lines' net coupling to
       0.14 fF (L4).
     - Row lo_coupling of signoff/core.toml holds the larger magnitude of the
       two lines to 0.14 fF on the extracted core. It reads 0.0025 fF at tt
       and 0.0017 to 0.0029 fF over the corners (``signoff run
       signoff/core.toml``). The same bench reads 0.000004 fF on the
       symmetric schematic (``signoff sim signoff/core.toml core_coupling
       --corner tt --schematic``).
   * - C2
     - The model has no source-node loss, so its gain would read about 4.7 dB
       high against the transistors.
     - The case does not hold in this design. The LO-rate current is about
       1.2 times what a static tanh law gives on the same gate waveform, so a
       static model would read low, not high. The model now holds the quad's
       source nodes with their capacitance, which gives that current from its
       cause (E2), and keeps a switching efficiency for what the law still
       lacks, taken from core block runs at the LO rate, never from the
       transistor run it is compared with.
     - model_agreement and lp_model_agreement on model_cg at the four
       corners (E2).

Cases from the review of the drawn core
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - #
     - Case
     - Fix
     - Test or run
   * - L1
     - An extraction with merged fingers and m would give each input side one
       mismatch draw at 8 times the schematic's sigma.
     - Sign-off on signoff's own extraction, a device and a draw a finger.
     - Offset sigma 0.146 mV on the extraction against 0.149 mV on the
       schematic core over 200 seeds, and lo_leakage_mismatch 36.2 dB on the
       extraction (R6). No merged extraction is used (R7).
   * - L2
     - A circuit fault that patches only the schematic no longer reaches the
       rows once they simulate the extraction.
     - tests/faults/quad_parallel_pairs.patch patches netlist/quad.sp and
       layout/mixer_core.tcl together, and its entry rebuilds the layout
       (``make -B layout``).
     - Caught by function_typical on the extracted core (``signoff run
       signoff/mixer.toml``). The degeneration fault
       (tests/faults/degeneration_short_leg.patch) also patches both, drawing
       one deg_n segment as a dummy, and is caught by lo_leakage (15.0 to
       19.0 dB) and by the model's fitted offset (model_offset, 5.79 to 8.54 mV over the
       corners against 1.6 mV).
   * - L3
     - ext2spice drops capacitors below its threshold unless cthresh is 0.
     - We use signoff's extraction, which sets it. The project writes no
       extraction of its own.
     - The layout fault is caught by the core row (R5), which needs couplings
       well under 1 fF.
   * - L4
     - A signed figure fails a balanced core and passes lines at +0.28 and
       -0.28 fF.
     - The figure is the larger magnitude of the two lines, at most 0.14 fF.
     - Row lo_coupling at every corner. tests/core_coupling.tcl runs the
       bench on stand-in cores with known capacitors, the larger line first
       and last and of either sign, and on a missing and a garbled stand-in.
   * - L5
     - A strap resistance difference of 1.1 ohm between the degeneration legs
       costs the 30 dB row, and a capacitance-only extraction cannot see it.
     - Both resistor rows interleave the legs so that the mirror about the
       core's axis swaps them, and the input pair uses the same mirror (D5).
       The deg_n straps are the deg_p straps mirrored about that axis, each
       pair of straps at two heights. The heights leave 2.95 um more metal3
       riser on deg_n between the source bus and the first resistor row and
       1.8 um more on each deg_p source riser, together about 0.04 ohm
       against the 1.1 ohm that costs the 30 dB row.
     - No extracted run can show this, because resistance is not extracted.
       It rests on the construction in layout/mixer_core.tcl.
   * - V1
     - The quad gates swing above the supply, to 2.16 V at tt and 2.21 V at
       ff_cold, so a switch can see more than the 1.98 V that a 1.8 V device
       is allowed across two terminals.
     - Row quad_voltage in signoff/mixer.toml holds quad_vmax_v of mixer_tran,
       the largest magnitude of Vgs, Vgd or Vds of the four switches over the
       50 ns window, to at most 1.98 V at every corner.
     - Extracted: 1.606 V at tt, 1.323 V at ss_hot, 1.304 V at ss_cold and
       1.931 V at ff_cold (``signoff sim signoff/mixer.toml mixer_tran
       --corner CORNER --samples 0``). On the
       schematic it read 1.594, 1.312, 1.299 and 1.914 V. Vgd sets it at tt and
       ff_cold (M3, lo_gn against out_p), Vgs at the slow corners (M1, lo_gp
       against src_p). The gate against the body reaches 2.21 V at ff_cold,
       but only while the switch is on, when the channel screens the oxide.
   * - V2
     - The symmetric schematic's corner leakage and isolation show only
       symmetry.
     - The README gives the worst of the 30 mismatch samples beside each row.
     - Extracted at tt, the corner leakage is 61.6 dB and the worst of 30
       samples 44.5 dB. The isolation is 82.3 dB and the worst sample
       70.3 dB (``signoff sim signoff/mixer.toml mixer_tran --corner tt``).
   * - V3
     - The datasheet's IF range reached the 1 dB point, but quad_voltage
       runs at 100 mV.
     - The IF range is up to 100 mV peak differential.
     - 2.28 V at 200 mV, ff_cold (``signoff sim signoff/mixer.toml mixer_tran
       --corner ff_cold --samples 0 --at if_amp=0.2``).

Cases from the review of the modes
----------------------------------

The power-down and low-current modes were reviewed before they were built.
Of that review's cases, these four concern the modes in the circuit and the
main command; the others wait for the model in both modes and for the drawn
LO buffer and bias.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - #
     - Case
     - Fix
     - Test or run
   * - M1
     - Waking up overstresses the quad. With the gate level still charging
       from 0 V while the LO swings, the magnitude of Vgd reaches
       vdd + 0.88 V, 2.86 V at ff_cold, and a coupling capacitor stopped
       with its buffer side at one rail throws the first edge about
       0.89 vdd past the normal swing.
     - The bias pulls the gate level to vdd in power-down, not to vss, so
       at rest every quad terminal pair sits near 0.4 V and the gate level
       settles downward at wake-up. The LO buffer's PMOS all sit on a
       supply header whose gate falls through 100 kohm. Its vddl starts
       after the gate level has settled and grows over about 20 ns, four
       times the coupling capacitors' 5 ns DC restore. The buffer side of
       each coupling capacitor rests at vss, so the first edges push the
       gates up, away from the drains, never below their normal swing.
     - Row wake_quad_voltage on mixer_wake, the largest magnitude of Vgs,
       Vgd or Vds of the four switches from power-down through the whole
       wake-up: 1.60 V at tt, 1.35 V at ss_hot, 1.33 V at ss_cold and
       1.93 V at ff_cold against 1.98 V, no more than mixer_tran's
       quad_voltage at each corner (1.61, 1.32, 1.30 and 1.93 V), so the
       wake-up adds no stress (``signoff sim signoff/mixer.toml mixer_wake
       --corner CORNER --samples 0`` at each corner, a 350 ns run). The
       wake-up itself (row wake_up) takes 166 ns at tt, 233 ns at ss_hot,
       277 ns at ss_cold and 117 ns at ff_cold against 320 ns (P3).
   * - M2
     - Identical chains gated identically force the same level on both
       sides of each weak cross-coupled pair, which then fights the
       stronger stage and draws about 1 mA against the 1 uA row.
     - One supply header for both chains. In power-down vddl and every
       chain node are pulled to vss by their own small nfets, so every
       node is held by a device that no PMOS can oppose, and both pairs
       rest with all four inputs low and their PMOS unpowered.
     - Row pd_current on mixer_pd, en low with the LO and IF running and
       the bench's reference off with en, from a transient that fails when
       ngspice falls back to a transient operating point
       (scripts/measure.tcl op): 0.031 uA at ss_hot and within 0.01 uA of zero
       at the other corners, against 1 uA (``signoff sim
       signoff/mixer.toml mixer_pd --corner CORNER --samples 0``). The
       planted fault
       tests/faults/buffer_ungated_chain.patch puts the lo_gp chain's PMOS
       on vdd. On a patched copy it reads 868 uA at tt (``signoff sim
       signoff/mixer.toml mixer_pd --corner tt --schematic``), and its
       [[fault]] entry plants it against pd_current at every corner.
   * - M3
     - Gating both chains the same way still moves the gate skew.
     - The three stages and both pairs were retrimmed together with the
       header in place. The header slowed every rising edge, most at
       ss_hot, and took the skew to 4.6 ps there before the retrim.
     - ``make block-lo_buffer`` at the four corners and ``make -j3
       crossings`` (the crossings table below): the larger of the rising
       and falling skews is 1.74 ps at tt, 2.76 ps at ss_hot, 2.99 ps at
       ss_cold and 2.65 ps at ff_cold, and at most 2.99 ps at the
       crossings, against at most 3.08 ps before the gating.
   * - E1
     - On a fresh clone ``make tran CORNER=tt`` stops because nothing has
       built the drawn core's GDS.
     - Every make target that simulates the mixer (tran, tran-samples,
       p1db, pd, wake, lp, model-cg, model-offset, records) depends on the
       layout target, and the block benches on the extracted core depend on
       the extraction.
     - A fresh clone with an empty HOME ran ``make tran CORNER=tt`` first,
       which built the layout and printed every figure in 3 min 38 s.
       ``bash .ci/run`` runs ``make test`` on a fresh clone.
   * - E2
     - Two fitted parameters of the model are not physical. The switching
       efficiency read 1.19 to 1.28, although a commutator without memory
       passes at most the square wave's share of its current, and the
       transconductor's tanh limit (3.47 to 4.29 mA) exceeded the 2.72 to
       2.80 mA tail that it steers. The two cancel at one drive only.
     - Both causes are in the law now. The LO-rate run of the core at tt,
       with its source nodes probed, shows each switch cut off for about
       35 ps around every crossing, because the source node (about 0.69 pF)
       falls at only its side's current over its capacitance, about 2 V/ns
       against the gate's 20 to 30 V/ns. The IF current charges the node while
       both switches are off and the rising switch delivers it after the
       edge, which moves charge toward the middle of each half period and
       lifts the LO-rate current by about 23 %. The model holds both source
       nodes with that capacitance (measured from their slew with both
       switches off) behind four EKV switches fitted in place, and the
       transconductor is the degenerated pair's own law,
       v = R i + Vk atanh(i / I), whose limit is the tail current I. Its
       knee (62 to 116 mV over the corners in the normal mode) is 2 n kT/q, and its R is
       n times the 80 ohm leg. Every block run is taken in each mode. The
       efficiency is what the transistors lack against the model on the same
       gate drive, and the edge factor is what the buffer's own edge passes
       beyond the model's tanh edge of the same 10 to 90 % time, taken from
       the transistors on both drives.
     - model_cg at the four corners in both modes (``signoff sim
       signoff/mixer.toml model_cg --corner CORNER --samples 0``): the
       current limit equals the tail current (2.72 to 2.80 mA normal, 1.40
       to 1.45 mA low current), the switching efficiency reads 0.968 to
       0.998 in the normal mode and 0.993 to 1.002 in the low-current mode,
       the edge factor 1.007 to 1.025, and the model lands within 0.05 to
       0.21 dB of the transistors in the normal mode and 0.08 to 0.23 dB in
       the low-current mode. The efficiency stays above 1 at two points, by
       0.06 % at tt and 0.16 % at ff_cold in the low-current mode. The decks
       of those two comparisons, run again with a 1 ps step in place of
       2 ps, read the same to 0.01 %, so that is the law's own residual (its
       fitted switch law and source capacitance), not the step.
   * - E3
     - A 45 % LO duty costs about 20 dB of LO leakage on the extracted core
       and the rows are stated at 50 % only.
     - ``make -j3 conditions`` records the whole mixer on the extracted core
       at tt and ss_hot with the IF common mode (1.0 to 1.4 V), the LO edges
       (to 150 ps 10 to 90 %) and the LO duty (45 to 55 %) moved one at a
       time, and the datasheet states the ranges from it. Leakage, gain and
       isolation meet their rows over the whole of each range, so the design
       keeps its gate drive. The quad voltage row narrows the ranges at
       ff_cold (below).
     - The mechanism, from ``signoff sim signoff/mixer.toml mixer_tran
       --corner tt --samples 0 --at lo_duty=D`` with and without
       ``--schematic``, read by ``tclsh scripts/measure.tcl balance``. The
       coupling capacitors hold each gate's mean, so 45 % duty moves the two
       gates' high levels 0.18 V apart (2.244 and 2.068 V). Each source node
       follows the higher gate of its pair, so both source nodes carry LO in
       common mode (31.8 mV, against 1.3 mV at 50 %) while their difference
       stays below 0.06 mV. That swing is charged from the tanks through the
       switches, so both outputs carry LO in common mode too (427 mV in
       out_p + out_n), and it reaches the IF pins through the input pair,
       which lowers the isolation to 54.5 dB on the extraction and 56.1 dB
       on the symmetric schematic alike. The schematic turns almost none of
       the output common mode into difference (98.2 dB of leakage at 45 %),
       the extraction about 0.6 % (42.8 dB). The extraction puts 12.79 fF of
       wiring on out_n against 11.64 fF on out_p, and the schematic at 45 %
       with 1.15 fF added from out_n to vss reads 43.8 dB, close to the
       extraction. The duty term adds as a phasor to the core's own residual
       at 50 %, so 51 % reads best (65.5 dB at tt) and 45 % about 2 dB worse
       than 55 %. At ff_cold, which ``make -j3 conditions
       CONDITION_CORNERS=ff_cold`` records outside the two required corners,
       the quad voltage row (1.98 V) is missed at 1.0 and 1.1 V of IF common
       mode (2.10 and 2.02 V) and below 48 % and above 51 % duty (up to
       2.07 V), while leakage, gain and isolation still hold. These runs
       had the window at 2 ps after 60 ns of settling. With the window at
       5 ps after 40 ns (the comparison below), 45 % duty at tt reads
       42.8 dB of leakage and 54.6 dB of isolation on the extraction, and
       99.0 dB of leakage and 56.2 dB of isolation on the schematic.

Cases from the review of the macro plan
---------------------------------------

The macro plan moved the quad gates' 10 kohm resistors from the bias into the
LO buffer, beside the coupling capacitors' top plates, so that the LO nets run
only from the capacitors to the quad and never reach the bias. gate_cm, the
bias's gate level, is now a port of both blocks and a DC net between them,
with a 30 fF wire-load estimate in netlist/mixer.sp for 150 um of metal2 from
the bias up to the buffer. The circuit is unchanged, and the whole mixer's
figures move by at most 0.006 dB, 0.1 uA and 0.1 mV. The runs after the move
also hold the drawable device sizes of M5 below, and 6 fF more on gate_cm:

.. list-table:: mixer_tran before and after the move, before / after (``signoff sim signoff/mixer.toml mixer_tran --corner CORNER --samples 0``)
   :header-rows: 1

   * - Corner
     - Gain (dB)
     - LO leakage (dB)
     - Isolation (dB)
     - Supply current (mA)
     - Quad voltage (V)
   * - tt
     - 11.034 / 11.034
     - 61.617 / 61.614
     - 82.328 / 82.333
     - 4.3331 / 4.3332
     - 1.6057 / 1.6058
   * - ss_hot
     - 7.2562 / 7.2565
     - 62.752 / 62.752
     - 81.418 / 81.424
     - 4.1737 / 4.1738
     - 1.3234 / 1.3234
   * - ss_cold
     - 8.9381 / 8.9384
     - 61.025 / 61.023
     - 81.172 / 81.177
     - 4.0023 / 4.0023
     - 1.3038 / 1.3038
   * - ff_cold
     - 11.502 / 11.503
     - 62.229 / 62.228
     - 79.408 / 79.410
     - 4.4642 / 4.4643
     - 1.9313 / 1.9314

ngspice draws the mismatch samples in the netlist's device order, so the
moved resistors and the split capacitor give every sample new draws. Over
the 30 samples at tt the leakage's mean minus 3 sigma reads 36.3 dB against
36.2 dB before, and the worst sample 44.4 dB against 44.5 dB, with the
window of the comparison below (``signoff sim signoff/mixer.toml mixer_tran
--corner tt``).

The LO buffer's block bench now drives the quad's gate load through the
buffer's own resistors from a gate_cm source, and carries the resistors'
2 fF stubs that the bias used to carry. That moves its swing by 0.4 % and its
gate skew by at most 0.14 ps (larger of rising and falling skew 1.71, 2.73,
2.85 and 2.69 ps at tt, ss_hot, ss_cold and ff_cold, against 1.74, 2.76, 2.99
and 2.65 ps before; ``make block-lo_buffer CORNER=CORNER``). The bias's block
bench reads the same operating point to 0.1 mV (``make block-bias``).

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - #
     - Case
     - Fix
     - Test or run
   * - M5
     - bias.sp held two devices that the kit's generators do not draw as
       netlisted, a 31.5 um MIM and a 2 um res_high_po.
     - The gate level's 2 pF is two 22.2 um MIMs, the 1 pF unit of the
       tail and header capacitors (1.998 pF against 2.003 pF). The reference
       diode's 1 kohm filter is a res_high_po_2p85 of 7.63 um, which reads
       1.012 kohm at tt like the 2 um one it replaces. Every resistor of both
       blocks now names its generator's width variant (0p69 at 211 um and
       20 um, 5p73 at 27 um), which the kit's models simulate exactly as the
       generic device of that width. The coupling capacitors are drawn
       upright at 10 by 19.6 um (401 fF against 400 fF), so that the macro's
       pair spans about 11 um either side of the axis (P5). Every
       transistor's fingers are single fingers or equal fingers up to
       30 um, which the nfet and pfet generators draw at any width. The
       reference diode keeps the core tail's 30 um finger, and the replica
       tail (22.5 um) and the mirror leg (11.25 um) are single fingers of
       the same length beside it.
     - A Magic session placed each resistor and capacitor size of both
       netlists with the kit's generator and extracted it: each came back
       under its netlisted name and size, with no warning. mixer_tran at the
       four corners (table above), mixer_wake, mixer_pd, mixer_p1db at
       ss_hot and model_cg read as before the change. The signoff run of
       the bias's configuration, with DRC and LVS of the drawn bias, comes
       with the drawing.
   * - P3
     - mixer_wake's 350 ns window, which must end on 20 ns held settled,
       shows a wake-up of at most about 330 ns, so the row's 1000 ns said
       more than the bench can show.
     - The row holds 320 ns, inside the 328 ns that the window can show
       from en rising at 2 ns. A radio ramps its transmitter up over tens of
       microseconds, so 320 ns costs it nothing.
     - mixer_wake at the four corners: 166 ns at tt, 233 ns at ss_hot,
       277 ns at ss_cold and 117 ns at ff_cold (``signoff sim
       signoff/mixer.toml mixer_wake --corner CORNER --samples 0``). The
       time step and settling of the long benches are in the comparison
       below.
   * - H1
     - The README's results table printed template placeholders in the
       model's row.
     - Every README figure is filled from its named run, and no document
       holds a placeholder.
     - A search of README.md and doc/ for a capitalised name between two
       at signs, the template's form, finds none. The README's rows were
       read against the four-corner runs named in it and against the
       report.json of a clean-clone CI run.
   * - H2
     - An LO that starts while en is high passes its first edges whole
       through the coupling capacitors and overstresses the quad.
     - The datasheet's operating conditions require the LO to run before en
       rises and never to start while en is high, and en to fall before the
       LO stops. A circuit fix would have to sense the LO's arrival and
       restart the buffer's soft start, but the first edge reaches the gates
       within a gate delay, before any detector could act, so it would only
       move the hazard to a pause in the LO shorter than the detector's
       reaction. A radio locks its synthesizer before it enables the
       transmit chain, so the sequence costs it nothing.
     - ``make -j2 lo-start`` (benches/mixer_lo_start.sp and
       mixer_lo_stop.sp, read by scripts/measure.tcl lo_start and en_fall).
       Started with en high from either resting state, the quad reaches
       2.45 V at tt, 2.11 V at ss_hot, 2.24 V at ss_cold and 2.45 V at
       ff_cold, above 1.98 V for up to 9.1 ns, with lo_gp at 3.03 V. The two
       resting states read within 9 mV of each other. At tt the review's
       run read 2.32 V: the peak depends on where in the IF period the LO
       starts (2.19 V near the IF's zero crossing, 2.45 V at its peak), and
       the bench starts it at the peak. en falling with the LO running peaks
       at 1.93 V at ff_cold, the steady level of the moment, not the review's
       1.76 V for the same reason, and the LO stopping 15 ns before en falls
       peaks at 1.82 V. Outside the sequence the figures are records, not
       rows.

The drawn LO buffer and bias
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Both blocks are now drawn from the kit's generators (layout/lo_buffer.tcl,
layout/bias.tcl), each signed off alone in its own configuration, and every
row of the mixer runs on their extractions with the core's. Their cases:

.. list-table::
   :header-rows: 1
   :widths: 8 30 32 30

   * - #
     - Case
     - Fix
     - Test or run
   * - M3
     - The gate skew is one signed sum over the three stages and stage 1's
       threshold, so anything that loads one stage moves it.
     - The drawn wiring loads gp1, gp2 and gp3 with 15, 11 and 50 fF against
       the 2 to 3 fF of the estimates, and the sizes trimmed on the
       estimates read up to 56 ps on the extraction. Stages 1 and 2 were
       retrimmed on the extraction with the gating in place. The pairs
       moved the skew by under 0.2 ps and keep their sizes.
     - buffer_skew on the drawn buffer: 2.63, 1.93, 2.43 and 2.95 ps at tt,
       ss_hot, ss_cold and ff_cold (``signoff run signoff/lo_buffer.toml``).
       At the crossings on its extraction (``make -j3
       crossing-lo_buffer-N``) it reads 0.67, 7.42, 2.59 and 3.54 ps, so
       ff_cold+vdd=1.62+temp=125 misses 5 ps. Three attempts are in
       doc/attempts/lo_buffer_crossing.rst, and the miss is open in
       signoff/pending.
   * - M4
     - The bias's row must see its risky parts, and the replica switch
       drawn as one 1 um finger is a slip that leaves the tail current
       where it was.
     - bias_headroom, vdd less gate_cm with the IF pins at 1.20 V, read on
       the drawn bias alone where gate_cm is labelled. The planted fault
       tests/faults/bias_replica_one_finger.patch draws the slip in the
       schematic and the layout script together.
     - bias_headroom reads 0.467, 0.251, 0.276 and 0.686 V at tt, ss_hot,
       ss_cold and ff_cold against 0.20 V, and the fault reads 0.178 V at
       ss_hot, which fails the row (``signoff run signoff/bias.toml``).
   * - M5
     - Every device must be one that the generators draw as netlisted.
     - layout/draw.tcl stops the build on any warning that a generator
       prints, unless the call names it with its reason. The core's tail
       names one, the generator's advice on tap distance for an array over
       30 um both ways, which both DRC decks pass. The bias's diode array is
       now one unit finger, and the LO buffer's widths are on the
       generators' 10 nm step.
     - ``make layout`` builds the three blocks with no other warning. LVS
       of both blocks passes (``signoff run signoff/lo_buffer.toml``,
       ``signoff run signoff/bias.toml``). A 31.5 um MIM placed through
       draw.tcl stops with the generator's "Capacitor width must be <= 30.0".
   * - P5
     - Capacitors 14 um square put their bottom plates over the core's
       output exits at 15 um.
     - The coupling capacitors stand upright at 10 by 19.6 um, side by
       side at the buffer's bottom edge, with the gate resistors above them
       on the chain side. The generator puts each bottom plate's contact
       strip on its outer side, so the plates end 12.46 um from the axis,
       2.5 um short of the output exits.
     - The drawn buffer's picture in the README. The coupling of the macro
       comes with the macro's row.

Three more changes came from running the mixer on the drawn blocks:

* The bias's diode array was first drawn from a 4.15 um finger, which
  takes its corner shift from another model bin than the core's 30 um tail
  fingers and moved the tail current by up to 8.3 % at ss_cold. It is now
  a 7.62 um finger in the tail's own bin, within 1.4 % of a single 30 um
  diode at every corner (``make block-bias CORNER=CORNER``).
* The drawn buffer draws 0.38 mA more than the schematic, and the
  low-current mode drew 3.297 mA at tt against its 3.0 mA. Its tail is now
  a third of the normal one rather than a half: 2.811 mA, with the gain at
  ss_hot 5.4 dB against 0 dB.
* The same current slowed the header's soft start, and mixer_wake at
  ss_cold no longer settled inside its window. The soft start now runs
  through 50 kohm instead of 100 kohm.

Time step and settling of the long transient
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

mixer_tran and mixer_lp share one transient (benches/mixer_window.sp), whose
settling and largest time step set most of CI's time. ``make -j3
step-compare`` runs it at 2, 3 and 5 ps with 60, 40 and 30 ns of settling, at
the four corners, on the first five mismatch samples at tt and in the
low-current mode, and compares every figure that a row reads with the same
run at 2 ps and 60 ns. A change is taken only where no figure moves by more
than a tenth of its margin to its row's limit. The table gives the largest
move as a share of that tenth, and the CPU time against 2 ps and 60 ns. The
CPU was measured with the machine fully loaded by other runs, so the share of
the window's time points is the steadier guide.

.. list-table:: make -j3 step-compare (72 runs on the extracted core)
   :header-rows: 1

   * - Step and settling
     - Corners
     - Five samples
     - Low-current mode
     - CPU, measured
     - Time points
   * - 2 ps, 40 ns
     - 0.16 (leakage, ss_hot)
     - 0.02
     - 0.24 (leakage, ss_hot)
     - 0.88
     - 0.82
   * - 2 ps, 30 ns
     - 0.62 (leakage, ss_hot)
     - 0.07
     - 0.82 (leakage, ss_hot)
     - 0.77
     - 0.73
   * - 3 ps, 60 ns
     - 0.01
     - 0.00
     - 0.01
     - 0.78
     - 0.69
   * - 3 ps, 40 ns
     - 0.16
     - 0.02
     - 0.24
     - 0.65
     - 0.57
   * - 3 ps, 30 ns
     - 0.62
     - 0.07
     - 0.82
     - 0.54
     - 0.50
   * - 5 ps, 60 ns
     - 0.11 (stretch leakage, tt)
     - 0.02
     - 0.06 (supply current, tt)
     - 0.52
     - 0.43
   * - 5 ps, 40 ns
     - 0.16
     - 0.02
     - 0.24
     - 0.41
     - 0.35
   * - 5 ps, 30 ns
     - 0.62
     - 0.07
     - 0.82
     - 0.35
     - 0.31

The settling moves the leakage and the isolation, most at ss_hot: at 40 ns
the leakage reads 0.53 dB lower and the isolation 0.33 dB higher than at
60 ns, and at 30 ns 2.0 dB and 1.6 dB. The low-current mode settles more
slowly, 0.91 dB and 3.1 dB of leakage at ss_hot. The 5 ps step moves the gain
by 0.024 dB, the quad voltage by 0.5 mV at ff_cold (a tenth of its margin is
4.9 mV) and the supply current by 0.9 uA. The window now runs at 5 ps after
40 ns of settling, the largest move is a quarter of a tenth, and the run
needs about 0.35 to 0.41 of the CPU. 30 ns would save little more and uses
0.82 of a tenth in the low-current mode, which leaves nothing for the drawn
blocks to come, so the comparison is run again when they change the
settling. mixer_wake already ran at 5 ps (the same wake-up and switch
voltages as at 2 ps) and mixer_p1db at 5 ps after 20 ns.

The first clean-clone CI with that window took 36 min 20 s (224 CPU-minutes
on 8 cores), and the one after the changes below 25 min 26 s (171
CPU-minutes). model_cg ran both modes in one command of about 22 minutes a
corner, which started only once the 34 mixer_tran runs were under way. Each
mode is now its own bench (model_cg and model_cg_lp), and the model's mixer
runs take mixer_tran's window. Against 2 ps after 60 ns, that moves the model
rows by at most half a tenth of their margin, and each mode's run takes about
8.5 minutes at a corner with the machine loaded. The project's rows in
signoff/mixer.toml now lead with the longest benches, since a whole run
started its benches in the order of the rows.

.. list-table:: Model against transistors, 2 ps after 60 ns / 5 ps after 40 ns (``signoff sim signoff/mixer.toml model_cg model_cg_lp --corner CORNER --samples 0``)
   :header-rows: 1

   * - Row
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - model_agreement (dB)
     - 0.089 / 0.098
     - 0.119 / 0.117
     - 0.050 / 0.049
     - 0.208 / 0.222
   * - lp_model_agreement (dB)
     - 0.203 / 0.210
     - 0.084 / 0.087
     - 0.149 / 0.152
     - 0.231 / 0.244

The block runs compliance and tank_operating were also tried at 5 ps. They
cut each mode's run to about 6 minutes, but moved the model rows by up to
0.97 of a tenth of their margin (model_agreement at ss_hot, 0.117 to
0.080 dB), because the fitted output compliance and tank loading moved, so
they stay at 2 ps.

Cases from the review of the compact LO buffer
----------------------------------------------

The first drawing of the LO buffer met buffer_skew and every mixer row at
50 % LO duty, but its wiring cost the mixer the gate swing as soon as the
duty moved. A review of the plan to redraw it, worked by hand and on the
landed design, gave the cases below. The buffer is now redrawn compact
(layout/lo_buffer.tcl), each stage an inverter across the well edge with
its node on a short metal2 bar, and retrimmed on the new extraction. B3's
quad voltage, B4 and G2 belong to the balance of the quad's terminal
voltages, which the drawing cannot change, and are left to that work.

Each node's wiring is the sum of the capacitors on it in signoff's
extraction (build/signoff/lo_buffer/netlists/lo_buffer.spice, after
``signoff run signoff/lo_buffer.toml``). gp3 and gn3 each carry 18.7 fF to
their own capacitor's top plate beside the MIM device, which a lone
capacitor of the same size extracts as well. It adds to the coupling rather
than loading the node, so the table gives it apart.

.. list-table::
   :header-rows: 1

   * - Node
     - First drawing
     - Compact drawing
     - Budget
   * - gp1, gn1
     - 15.0, 14.5 fF
     - 4.99, 5.08 fF
     - 4 fF
   * - gp2, gn2
     - 10.8, 10.8 fF
     - 4.35, 4.35 fF
     - 4 fF
   * - gp3, gn3, less the 18.7 fF to their capacitor's top plate
     - 31.3, 30.7 fF
     - 19.4, 19.6 fF
     - 20 fF

The stage 1 and 2 nodes miss their budget by 0.35 to 1.08 fF after three
attempts on their wiring (doc/attempts/lo_buffer_compact.rst). One attempt
reached 4.10 fF on gp1 by contacting each drain only at the node bar, but
the drain current would then run along the li strip, about 110 ohm in
effect on the stage PMOS, which a capacitance-only extraction cannot see,
so it was not kept. signoff/pending lists the miss.

.. list-table::
   :header-rows: 1
   :widths: 8 30 32 30

   * - #
     - Case
     - Fix
     - Test or run
   * - B1
     - A row on the gate swing at 45 % against 50 % cannot see a chain that
       narrows the pulse at full height.
     - buffer_duty on the buffer alone: the LO bin of lo_gp less lo_gn at
       45 % duty with 125 ps edges against the same at 50 %, after 20 ns of
       settling, at least 0.89. The bench prints each gate's duty at half
       swing, and its measurement is tested on square waves of known duty
       (tests/all.tcl).
     - The first drawing reads 0.959, 0.391, 0.426 and 0.984 at tt, ss_hot,
       ss_cold and ff_cold, and the compact one 0.985, 0.971, 0.972 and
       0.987 (``signoff run signoff/lo_buffer.toml``), 0.986 and 0.984 at
       ss_cold+vdd=1.98 and ff_cold+vdd=1.62+temp=125.
   * - B2
     - The duty range was stated without the edge time it holds at, and a
       45 % LO with 150 ps edges has no flat top.
     - The datasheet pairs the 45 to 55 % duty with edges up to 100 ps 10 to
       90 %, and up to 150 ps at 50 %. ``make conditions`` runs the duty's
       two ends with 100 ps edges as joint points, and buffer_duty runs at
       that edge.
     - ``make -j4 conditions`` at the four corners: 76 runs, none failed.
       The joint points read at least 7.08 dB of gain, 43.6 dB of leakage and
       51.9 dB of isolation.
   * - B3
     - The duty error that both chains share costs about 20 mV of quad
       voltage a percent at ff_cold.
     - Retrimmed on the compact extraction, with the block bench and
       buffer_duty printing each gate's duty.
     - +0.16, -0.29, -0.40 and -0.93 % at the corners and +0.06, +0.62,
       -0.50 and -1.04 % at the crossings (doc/attempts/lo_buffer_compact.rst).
       Every size moves the two fast conditions the same way, so the 0.5 %
       is missed at three of them, and signoff/pending lists it.
   * - G1
     - The first drawing lost the gate swing at ss_hot as soon as the duty
       moved (0.55 V at 45 %, -0.63 dB of gain).
     - The compact drawing and its retrim.
     - lo_gp swings at least 1.41 V at ss_hot over 45 to 55 %, against
       1.46 V at 50 %, and the gain stays within 0.16 dB of its 50 % figure
       (``make -j4 conditions``).
   * - G3
     - The first drawing's smaller swing cost compression, 280 mV at ss_hot
       against 360 mV with the schematic buffer, and left the model 70 mV
       optimistic.
     - The swing is restored. mixer_p1db and the model's records are
       compared again.
     - mixer_p1db at ss_hot reads 332 mV (233 mV in the low-current mode)
       against the model's 353 mV (245 mV). The remaining 21 mV is the
       transconductor's: its law is fitted with the quad held still, and in
       operation the heavy side's source node falls to 0.57 V at the IF peak,
       which takes that input device near triode. A copy of the extracted
       mixer with the pair's drains forced to 0.82 V compresses exactly as the
       held law does, and a law refitted to the operating compression moves
       the model to 340 mV (scratch runs described in the datasheet's
       compression section). The model does not yet carry it.
   * - G4
     - At ss_cold the first drawing missed leakage and isolation at 46 %, and
       the stage-3 pair held gp3 low and gn3 high.
     - The stages are sized so that no pair can hold a chain whose drive
       has weakened. At ss_cold with a 45 % LO and 125 ps edges every chain
       node must swing within 10 % of its rails in every period.
     - The lowest high level is gn2's 1.489 V against vddl's 1.599 V, and
       the highest low level gp2's 0.012 V (doc/attempts/lo_buffer_compact.rst).
       ``make -j4 conditions`` at ss_cold: at least 8.93 dB of gain, 47.0 dB
       of leakage and 58.6 dB of isolation over 45 to 55 %.

The quad voltage over the duty range is the circuit's. At ff_cold it reads
1.935 V at 50 %, 2.045 V at 45 % and 2.070 V at 55 % (``make -j4
conditions``), so the datasheet holds the range at ff_cold to 48 to 51 %
until the balance of the quad's terminal voltages is reworked.

``signoff sim`` refuses ``--at res=low --at cap=low`` on buffer_skew,
buffer_duty and bias_headroom ("the deck of bench buffer_skew never uses
{cap}, which this row or its corners set"), so the two passive crossings
of the buffer come from ``make crossing-lo_buffer-3 crossing-lo_buffer-4``
on plain ngspice with the same extraction, and those of the bias from
plain ngspice runs of signoff's own ss_hot and ff_cold decks with the
passive sections swapped.

CI time
~~~~~~~

CI's time is mostly whole-mixer transients on the drawn blocks' extractions,
and about two thirds of each run goes to evaluating the BSIM devices, about
0.1 s each a run. Three changes cut it, each checked against the rows at
the four corners as the time step was:

* The compact LO buffer extracts 56 devices instead of 90, its header eight
  fingers of 50 um instead of 40 of 10 um. Both finger widths lie in the
  hvt pfet's 7 to 100 um bin, and the header's on-resistance moves from
  12.44 to 12.42 ohm at ss_hot and its off leakage from 0.83 to 0.66 nA.
* The bias's PMOS mirror is 8 and 12 fingers of 30 um instead of 12 and 18
  of 20 um, in the same bin (7 to 1010 um at l = 0.5), and bias_headroom
  moves by under 0.1 mV at every corner and crossing. The low-current switch
  grew from one to eight fingers (doc/failures.rst), so the bias saves three
  devices net.
* The whole-mixer benches (mixer_window.sp, mixer_wake, mixer_p1db,
  mixer_pd) use KLU as the linear solver. It factors the same matrices, and
  every figure of mixer_tran at the four corners reads the same to six
  digits, for about 0.8 of the CPU. bypass=1 saved 16 % at tt but moved the
  quad voltage at ff_cold by 9.4 mV against a tenth of its margin of
  1.4 mV, and looser tolerances or Gear integration saved nothing, so none
  was taken.

.. list-table::
   :header-rows: 1

   * - Measure
     - Before (the first drawing, commit 2850b20)
     - After
   * - MOSFETs in one mixer run (subcircuit instances)
     - 326 (403)
     - 289 (366)
   * - One mixer_tran at tt, one thread, CPU
     - 66.8 s
     - 57.7 s
   * - ``bash .ci/run`` on a clean clone, 8 cores, CPU
     - 115.8 minutes
     - 103.4 minutes (95.7 alone on the machine)
   * - The same, wall
     - 20 min 0 s
     - 20 min 4 s (14 min 33 s alone)

The runs of 115.8 and 103.4 CPU-minutes shared the machine with other
simulations on two to three cores, so their wall times are an upper bound.
The run of 95.7 CPU-minutes had the machine to itself. The previous
landing's CI took 236 CPU-minutes on a slower machine of the same kind, on
which the same commit 2850b20 now takes 115.8, about half. On that scale
the new CI would take about 195 to 211 CPU-minutes.
The next cut is the core's 144 input-pair fingers of 14.06 um, 45 % of the
devices, which wider fingers in the same bin would halve.

``make -j3 step-compare`` was run again on the drawn blocks for the 5 ps,
40 ns window against 2 ps and 60 ns. The leakage at ss_hot reads 65.9 dB
against 82.6 dB, 3.2 tenths of its margin on the safe side, and at ss_cold
61.0 against 59.7 dB (0.46 of a tenth). The window stays, since the
larger move lies on the safe side and the other is under half a tenth, and
30 ns of settling would cost 10.9 dB of leakage at ss_hot for 7 % of the
CPU.


Changes found while designing
-----------------------------

D1. Gain and compression. The planned 40 ohm a leg and 4 mA tail compressed by
1 dB at about 210 mV at ss_hot, with 12 dB of gain. The switching efficiency is
nearer 0.8 than the planned 0.55, so the gain ran 4 dB above the budget and the
output swing clipped. We use 80 ohm a leg and a 3 mA tail. mixer_p1db at ss_hot
now reads 335 mV (``signoff sim signoff/mixer.toml mixer_p1db --corner ss_hot``).

D2. Quad gate level. With the quad's switches at 37.5 uA/um, a replica that holds
the quad source node 0.1 V above the input devices' saturation edge at the DC
crossing needs a gate level above 1.6 V at ss_cold, beyond a PMOS source at
1.62 V. With the LO running, the source nodes follow the higher gate and sit
0.35 to 0.45 V above their DC crossing level. So the replica holds the DC crossing
at the input devices' source level, and the LO lifts the source node's lowest
point to 0.35 V above the input sources at ss_cold (src_min 0.731 V against
0.381 V, ``make block-bias CORNER=ss_cold``). The gain moves by less than 0.15 dB
for a gate level from 1.2 to 1.5 V.

D3. Tail current. The tail mirrors a diode at 0.69 to 0.76 V with its own Vds at
0.26 to 0.32 V, so it gives 2.73 to 2.81 mA instead of 3.0 mA over the corners.
Every figure above includes that error, and no row depends on the exact current.

D4. Gate voltage. The quad gates swing about 1.65 V peak to peak around 1.33 V at
tt, so they peak at 2.16 V, and at 2.21 V at ff_cold. The channel sits at the
source node then, so the gate against the channel stays at the quad_voltage
row's figure (V1).

D5. Input pair placement. The plan put the input units in common centroid as
A B B A over B A A B. The mirror about the core's axis maps that pattern onto
itself, A to A, so the source straps of the two sides could not be drawn as
mirror images. We use A B A B over B A B A, which keeps the common centroid of
each side at the array centre and swaps the sides under the mirror, exactly as
the degeneration rows do. Then every strap of deg_p, src_p and if_p is the
mirror image of its n-side twin.

D6. Tank tuning on the extracted node. Without the quad's wire-load estimates
the schematic tank peaks at 2.443 GHz at tt. On the extracted core it peaks at
2.4205 GHz with 721 fF on the node, so the MIM stays at 15.48 um
(``make block-tank CORNER=tt CORE=extracted``).

D7. Model. The plan's model (tanh switching, transconductor law, coupling
imbalance, tanks) needed more than the plan gave it to follow the
transistors. The source-node case (C2) went the other way, and its cause is
now in the law (E2): the quad's source nodes hold their capacitance behind
four EKV switches, and the transconductor is the degenerated pair's own law
with the tail current as its limit. The tank has to be read on a commutating
core with both sidebands present, because a core at rest or a single test
tone reads up to 0.3 mS of loading that the mixer does not see
(doc/failures.rst). An output compliance law was added too. Held 0.9 V below
the supply at ss_hot, the quad passes 0.66 of its current at the LO rate,
and without that law the model compressed at 550 mV against the
transistors' 335 mV at ss_hot. The block runs at the LO rate drive the gates
with the buffer's own recorded waveform, and the model is fitted in both
modes. Its gain stays within 0.22 dB of the transistors in the normal mode
and 0.24 dB in the low-current mode at every corner (``signoff sim
signoff/mixer.toml model_cg model_cg_lp --corner CORNER --samples 0``).

Crossings of the ranges
-----------------------

The corners of signoff/mixer.limits.toml pair slow transistors with the low
supply, fast ones with the high supply, and the passives with the transistors.
Each block was also run once, outside CI, at the four crossings that the
specification's ranges (1.62 to 1.98 V, -40 to 125 C) allow. A crossing is
written as a corner of the limits file followed by the settings it moves, as
scripts/corner.tcl reads it.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Supply
     - Temperature
     - Passives
   * - ss_cold+vdd=1.98
     - ss
     - 1.98 V
     - -40 C
     - high
   * - ff_cold+vdd=1.62+temp=125
     - ff
     - 1.62 V
     - 125 C
     - low
   * - ss_hot+res=low+cap=low
     - ss
     - 1.62 V
     - 125 C
     - low
   * - ff_cold+res=high+cap=high
     - ff
     - 1.98 V
     - -40 C
     - high

``make -j3 crossings`` runs the shortest bench that shows each block working
at all four crossings, sixteen runs in 28 s on three cores, each in its own
folder build/blocks/BENCH/CROSSING/. The tank runs on the extracted core,
whose drains set its node capacitance. The bias and core benches probe nodes
inside the schematic's transconductor, so they run on the schematic core,
which has no wire-load estimates since the core was drawn. The core is shown
by core.sp, because core_coupling.sp turns the tail off and shows only the
coupling balance. The whole mixer, with the extracted core, was run by signoff
at the two crossings that move only supply and temperature. ``signoff sim
--at`` cannot move the passive corner, which belongs to each corner of the
locked limits file, so the two passive crossings have block runs only.

.. list-table::
   :header-rows: 1
   :widths: 8 8 20 11 11 11 11 20

   * - Block
     - Bench
     - Figure, and what it must show
     - ss_cold+vdd=1.98
     - ff_cold+vdd=1.62+temp=125
     - ss_hot+res=low+cap=low
     - ff_cold+res=high+cap=high
     - Command
   * - LO buffer
     - lo_buffer
     - Gate skew, the larger of the rising and falling crossings (about 3 ps,
       as at the corners)
     - 1.95 ps
     - 2.99 ps
     - 2.92 ps
     - 2.98 ps
     - ``make -j3 crossings``
   * - LO buffer
     - lo_buffer
     - Gate swing on lo_gp
     - 1.84 V
     - 1.44 V
     - 1.43 V
     - 1.83 V
     - ``make -j3 crossings``
   * - Bias
     - bias
     - Smallest Vds above Vdsat of the supplying devices (at least 0.15 V)
     - 0.182 V, replica tail
     - 0.226 V, replica tail
     - 0.178 V, gate-level PMOS
     - 0.209 V, replica tail
     - ``make -j3 crossings``
   * - Bias
     - bias
     - Quad gate level gate_cm, and its start-up error after the 1 us ramp
     - 1.359 V, 0.34 mV
     - 1.314 V, 0.22 mV
     - 1.365 V, 0.20 mV
     - 1.295 V, 0.27 mV
     - ``make -j3 crossings``
   * - Bias
     - bias
     - Mixes with the bias in place, and the conversion gain
     - 1, 9.24 dB
     - 1, 9.26 dB
     - 1, 9.51 dB
     - 1, 9.06 dB
     - ``make -j3 crossings``
   * - Tank
     - tank
     - Centre frequency and 3 dB band, which must hold both sidebands
       (2.38 and 2.42 GHz)
     - 2.319 GHz, 2.130 to 2.526
     - 2.530 GHz, 2.289 to 2.797
     - 2.519 GHz, 2.334 to 2.718
     - 2.327 GHz, 2.104 to 2.573
     - ``make -j3 crossings``
   * - Tank
     - tank
     - Loaded Q
     - 5.85
     - 4.98
     - 6.56
     - 4.97
     - ``make -j3 crossings``
   * - Core
     - core
     - Mixes, and the upper and lower sideband gains
     - 1, 9.14 and 9.77 dB
     - 1, 9.09 and 8.44 dB
     - 1, 9.41 and 8.52 dB
     - 1, 8.92 and 9.42 dB
     - ``make -j3 crossings``
   * - Core
     - core
     - LO leakage below the upper sideband (at least 30 dB)
     - 157.3 dB
     - 158.0 dB
     - 158.1 dB
     - 157.3 dB
     - ``make -j3 crossings``
   * - Mixer
     - mixer_tran
     - Mixes, and the conversion gain (at least 0 dB)
     - 1, 8.90 dB
     - 1, 9.68 dB
     - not expressible
     - not expressible
     - ``signoff sim signoff/mixer.toml mixer_tran --corner ss_cold --at
       vdd=1.98 --samples 0`` and ``--corner ff_cold --at vdd=1.62 --at
       temp=125 --samples 0``
   * - Mixer
     - mixer_tran
     - LO leakage (at least 30 dB) and LO-to-IF isolation (at least 40 dB)
     - 60.7 dB, 83.6 dB
     - 63.1 dB, 80.3 dB
     - not expressible
     - not expressible
     - as above
   * - Mixer
     - mixer_tran
     - Largest quad switch voltage (at most 1.98 V), and the supply current
     - 1.742 V, 4.38 mA
     - 1.325 V, 4.33 mA
     - not expressible
     - not expressible
     - as above

Every block works at every crossing. The tank's band is set by the passive
corner alone, so the crossings land on the two MIM corners that R1 already
covers, and both sidebands stay inside the band. The bias is tightest at
ss_hot+res=low+cap=low, where the gate-level PMOS keeps 0.178 V above its
Vdsat at the low supply. The leakage of the block runs shows only the
schematic's symmetry, and the whole mixer's leakage shows the drawn core's.
The largest quad switch voltage at the crossings, 1.742 V at ss_cold+vdd=1.98,
stays under ff_cold's 1.931 V, because the gate swing follows the supply and
the fast corner already holds the high supply.

The LO buffer did not hold at first. Its gate skew reached 4.99 ps at
ff_cold+vdd=1.62+temp=125 and 3.08 ps at ff_cold+res=high+cap=high. The buffer
was retrimmed with a second cross-coupled pair (see "LO buffer gate skew at
fast, hot and low supply" in doc/failures.rst). The power-down gating moved
the skew again, to 4.84 ps at ss_hot+res=low+cap=low, and the stages and both
pairs were retrimmed once more with the supply header in place (M3). The table
shows the buffer as it is now, with the bias in its gated form, and every
mixer figure in the README was made again after that change.

The LO buffer has since been redrawn compact and retrimmed. Its skew at the
four crossings now reads 0.26, 2.69, 2.21 and 4.35 ps, and the bias's
headroom 0.619, 0.306, 0.253 and 0.685 V ("Cases from the review of the
compact LO buffer").
