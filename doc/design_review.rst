Design review
=============

The plan was reviewed before any design work by reviewers who saw only the
requirements and the plan. They worked concrete cases through it and reported
the faults they could show. The table keeps each fault, its fix, and the run
that covers it with that run's result on the first-cut schematic. Figures come
from the schematic (no layout is drawn yet) and name the command that made them.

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
     - ``make block-tank`` peaks at 2.420 GHz at tt (loaded Q 5.6, 509 ohm),
       2.322 GHz at tt+res=high+cap=high and 2.525 GHz at tt+res=low+cap=low.
       mixer_tran at tt gives 10.88 dB to the upper and 10.81 dB to the lower
       sideband (``make tran CORNER=tt``).
   * - R2
     - The 1 dB sideband window of ``mixes`` is narrower than the tank tilt
       across the MIM corners.
     - blocks a row
     - Window widened to 3 dB.
     - mixer_tran at ff_cold mixes, with 11.43 dB upper and 10.80 dB lower
       sideband gain (``signoff sim signoff/mixer.toml mixer_tran --corner ff_cold``).
   * - R3
     - Compensating a crossing on the switch of the other LO line doubles the
       net feedthrough.
     - blocks a row
     - Compensation per LO line, on the switch of the same line.
     - ``make block-coupling`` drives each LO line alone with the tail off and
       reads the net coupling into the outputs: 0.000004 fF on each line from
       the schematic's 0.55 fF crossings and landings. The extracted figure waits
       for the drawn core.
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
     - Waits for the drawn core, listed in signoff/pending.
   * - R6
     - The offset budget of 0.25 mV leaves the 30-sample statistic below 20 dB
       for about one seed set in three.
     - blocks a row one time in three
     - sigma(Vos) budgeted at 0.16 mV.
     - ``make block-offset``: the transconductor's own offset sigma is
       0.147 mV over 200 fixed seeds. lo_leakage_mismatch reads 28.87 dB
       (mean minus 3 sigma of 30 samples) at tt, 20 dB needed.
   * - R7
     - Extracting every finger makes a CI run about 35 minutes.
     - costs the CI target
     - Sign-off on an extraction with merged fingers, three compression
       amplitudes, one extracted run timed first.
     - Schematic: one mixer_tran run takes about 21 s on one thread, mixer_p1db
       29 s, the whole ``signoff run signoff/mixer.toml`` 2 min 46 s on 8 cores (34 mixer_tran runs, mixer_p1db and the fault), and the whole ``bash .ci/run`` from a clean clone 2 min 39 s to 3 min 7 s over two runs. The extracted timing waits for
       the drawn core.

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
       holding each line's net coupling to 0.28 fF.
     - ``make block-coupling`` does this on the schematic now. The core's row
       in signoff/core.toml takes the same form once the core is drawn.
   * - C2
     - The model has no source-node loss, so its gain would read about 4.7 dB
       high against the transistors.
     - The model carries the source-node capacitance, or an efficiency, taken
       at each corner from a core block run at the LO rate, never from the
       transistor run it is compared with.
     - Not built yet, listed in signoff/pending.
   * - V1
     - Quad device voltages. The quad gates swing above the supply, to
       2.16 V at tt and 2.21 V at ff_cold, so a switch can see more than the
       1.98 V that a 1.8 V device is allowed across two terminals.
     - Row quad_voltage in signoff/mixer.toml holds quad_vmax_v of mixer_tran,
       the largest magnitude of Vgs, Vgd or Vds of the four switches over the
       50 ns window, to at most 1.98 V at every corner.
     - Met at every corner with 1.594 V at tt, 1.312 V at ss_hot, 1.299 V at
       ss_cold and 1.914 V at ff_cold (``signoff sim signoff/mixer.toml
       mixer_tran --corner CORNER --samples 0``). Vgd sets it at tt and
       ff_cold (M3, lo_gn against out_p), Vgs at ss_hot and ss_cold (M1,
       lo_gp against src_p). The four switches agree within 0.4 mV on the
       schematic.

Changes found while designing
-----------------------------

D1. Gain and compression. The planned 40 ohm a leg and 4 mA tail compressed by
1 dB at about 210 mV at ss_hot, with 12 dB of gain. The switching efficiency is
nearer 0.8 than the planned 0.55, so the gain ran 4 dB above the budget and the
output swing clipped. We use 80 ohm a leg and a 3 mA tail. mixer_p1db at ss_hot
now reads 346 mV (``signoff sim signoff/mixer.toml mixer_p1db --corner ss_hot``).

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
tt, so they peak near 2.2 V, and near 2.4 V at ff_cold. The channel sits at the
source node then, so the oxide sees at most about 1.3 V.
