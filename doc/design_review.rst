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
at all four crossings, sixteen runs in 26 s on three cores, each in its own
folder build/blocks/BENCH/CROSSING/. The core is shown by core.sp, because
coupling.sp turns the tail off and shows only the coupling balance. The whole
mixer was run by signoff at the two crossings that move only supply and
temperature. ``signoff sim --at`` cannot move the passive corner, which belongs
to each corner of the locked limits file, so the two passive crossings have
block runs only.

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
     - 2.56 ps
     - 3.08 ps
     - 2.74 ps
     - 3.06 ps
     - ``make -j3 crossings``
   * - LO buffer
     - lo_buffer
     - Gate swing on lo_gp
     - 1.86 V
     - 1.45 V
     - 1.45 V
     - 1.85 V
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
     - 1, 8.65 dB
     - 1, 9.69 dB
     - 1, 9.99 dB
     - 1, 8.52 dB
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
     - 1, 8.56 and 9.30 dB
     - 1, 9.50 and 8.94 dB
     - 1, 9.87 and 9.07 dB
     - 1, 8.39 and 8.97 dB
     - ``make -j3 crossings``
   * - Core
     - core
     - LO leakage below the upper sideband (at least 30 dB)
     - 157.3 dB
     - 157.9 dB
     - 158.0 dB
     - 157.3 dB
     - ``make -j3 crossings``
   * - Mixer
     - mixer_tran
     - Mixes, and the conversion gain (at least 0 dB)
     - 1, 8.71 dB
     - 1, 9.73 dB
     - not expressible
     - not expressible
     - ``signoff sim signoff/mixer.toml mixer_tran --corner ss_cold --at vdd=1.98``
       and ``--corner ff_cold --at vdd=1.62 --at temp=125``
   * - Mixer
     - mixer_tran
     - LO leakage (at least 30 dB), and its mean minus 3 sigma over 30
       mismatch samples
     - 104.5 dB, 28.0 dB
     - 83.9 dB, 32.2 dB
     - not expressible
     - not expressible
     - as above
   * - Mixer
     - mixer_tran
     - LO-to-IF isolation (at least 40 dB), and the supply current
     - 148.9 dB, 4.39 mA
     - 167.7 dB, 4.33 mA
     - not expressible
     - not expressible
     - as above

Every block works at every crossing. The tank's band is set by the passive
corner alone, so the crossings land on the two MIM corners that R1 already
covers, and both sidebands stay inside the band. The bias is tightest at
ss_hot+res=low+cap=low, where the gate-level PMOS keeps 0.178 V above its
Vdsat at the low supply. As in the README, the leakage of the plain runs shows
only the schematic's symmetry.

The LO buffer did not hold at first. Its gate skew reached 4.99 ps at
ff_cold+vdd=1.62+temp=125 and 3.08 ps at ff_cold+res=high+cap=high. The buffer
was retrimmed with a second cross-coupled pair (see "LO buffer gate skew at
fast, hot and low supply" in doc/failures.rst), and the table shows the mended
buffer. Every mixer figure in the README was made again after that change.
