telquad 2.4 GHz up-conversion mixer
===================================

telquad moves a 20 MHz differential IF up to 2.420 GHz for the transmitter of a
low-power SKY130 radio. It is a double-balanced Gilbert cell with on-chip
loads. A source-degenerated nfet_01v8 pair turns the IF into a differential
current, a quad of nfet_01v8 switches commutates it at the 2.400 GHz LO, and a
parallel LC tank on each output turns it back into a voltage at the upper
sideband. A CMOS inverter chain on each LO line drives the quad gates through
MIM coupling capacitors, and a replica bias sets the gate level from the IF
common mode and the tail from a 100 uA reference. Nothing is trimmed. Two
CMOS-level pins set the mode: en low powers the mixer down to leakage, and lp
high cuts the tail current to a third.

The mixer keeps its LO leakage 30 dB or more below the upper sideband with no
trim. The quad crosses its drains, and the crossing would couple each LO line
more into one output than the other. Each switch pair carries a drain-side
landing on the other output, so each LO line couples equally into both outputs
and its feedthrough cancels. The transconductor sits between the LO routing
and the IF pins and shields them.

Block diagram
-------------

::

        lo_p  lo_n                                     vdd
          |    |                                        |
      +---v----v---+  lo_gp  +----------------+  out_p +---+  out_p
   en>| LO buffer  |-------->|  switch quad   |--------|   |------->
      | (2 chains) |-------->|  (crossed      |--------| L |------->
      +------------+  lo_gn  |   drains)      |  out_n | C |  out_n
            |   ^ gate_cm    +-------^--------+        +---+
            |   |                    | src_p, src_n
      +-----+---+--+  tail_g +-------+--------+
   en>|    bias    |-------->| transconductor |
   lp>+-----^--^---+         +-------^--------+
            |  |                     |
          iref +---- IF common mode -+---------- if_p, if_n

The transconductor and the quad form the drawn core (layout/mixer_core.tcl),
and the LO buffer and the bias are drawn too (layout/lo_buffer.tcl,
layout/bias.tcl). The tanks are schematics (netlist/tank.sp), since their
inductors are lumped parts. The bias
sends the quad gate level to the LO buffer as a DC net, gate_cm, and two
10 kohm resistors beside the coupling capacitors set each gate's DC from it.
The LO nets therefore stay between the capacitors and the quad.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Pin
     - Direction
     - Function
   * - if_p, if_n
     - input
     - IF, 20 MHz differential at 1.20 V common mode, from 50 ohm a leg
   * - lo_p, lo_n
     - input
     - LO, 2.400 GHz, each leg a 0 V to vdd square wave from 50 ohm
   * - out_p, out_n
     - output
     - Upper sideband at 2.420 GHz, each output on its tank to vdd
   * - iref
     - input
     - 100 uA reference current into the pin, off while en is low
   * - en
     - input
     - enable, 0 V or vdd. Low powers the mixer down.
   * - lp
     - input
     - low-current mode, 0 V or vdd. High cuts the tail current to a third.
   * - vdd, vss
     - supply
     - 1.62 V to 1.98 V, ground

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Range
     - Used by the benches
   * - Supply
     - 1.62 V to 1.98 V
     - 1.8 V (tt), 1.62 V (ss), 1.98 V (ff)
   * - Temperature
     - -40 C to 125 C
     - 27 C (tt), 125 C and -40 C (ss), -40 C (ff)
   * - IF amplitude
     - up to 100 mV peak differential. A larger IF, up to the 1 dB point,
       takes the quad past 1.98 V at ff_cold and at tt.
     - 100 mV peak differential
   * - IF common mode
     - 1.0 V to 1.4 V (1.2 V to 1.4 V at ff_cold)
     - 1.20 V
   * - LO duty (lo_p high, at half swing)
     - 45 % to 55 % with edges up to 100 ps 10 to 90 % (48 % to 51 % at
       ff_cold)
     - 50 %
   * - LO edges
     - up to 150 ps 10 to 90 % at 50 % duty, up to 100 ps over the duty
       range
     - 50 ps 10 to 90 % (62.5 ps 0 to 100 %)
   * - Load
     - 200 fF a side
     - 200 fF a side
   * - LO and en sequence
     - the LO runs before en rises and never starts while en is high; en
       falls before the LO stops
     - mixer_wake: en rises with the LO running

The ranges of IF common mode, LO duty and LO edges come from ``make -j4
conditions``. It runs ``signoff sim signoff/mixer.toml mixer_tran --corner
CORNER --samples 0 --at NAME=VALUE`` on the drawn blocks at tt, ss_hot,
ss_cold and ff_cold, moves one condition at a time with the others at the
values that the benches use, adds the duty's two ends with 100 ps 10 to
90 % edges (125 ps 0 to 100 %) as joint points, and writes every run into
build/records/conditions.csv with each gate's swing. The LO legs stay exact
complements, so lo_n is high for 100 % less the duty of lo_p. Over these
ranges the conversion gain stays within 1 dB of its 50 % figure, and the
gain, the LO leakage and the LO-to-IF isolation meet their rows at all four
corners. None of the 76 runs failed. The record stops at the ends of each
range, so the mixer may work beyond them.

.. list-table:: Least figure over each range, tt, ss_hot, ss_cold and ff_cold (``make -j4 conditions``)
   :header-rows: 1

   * - Condition moved
     - Values run
     - Conversion gain (at least 0 dB)
     - LO leakage (at least 30 dB)
     - LO-to-IF isolation (at least 40 dB)
     - Largest quad voltage (at most 1.98 V)
   * - None
     - nominal
     - 11.13, 7.24, 9.09, 11.57 dB
     - 61.1, 61.2, 59.9, 61.7 dB
     - 82.7, 83.0, 81.5, 79.8 dB
     - 1.61, 1.33, 1.32, 1.93 V
   * - IF common mode
     - 1.0, 1.1, 1.3, 1.4 V
     - 11.06, 7.16, 8.97, 11.48 dB
     - 60.8, 61.2, 59.4, 61.7 dB
     - 82.7, 82.9, 81.5, 79.8 dB
     - 1.78, 1.37, 1.38, 2.10 V
   * - LO edges, 10 to 90 %, at 50 % duty
     - 100, 150 ps
     - 11.17, 7.24, 9.11, 11.63 dB
     - 60.9, 61.1, 59.6, 61.4 dB
     - 82.6, 82.9, 80.8, 79.7 dB
     - 1.61, 1.33, 1.33, 1.93 V
   * - LO duty, 50 ps edges
     - 45 % to 55 % in 1 % steps
     - 11.01, 7.09, 8.93, 11.49 dB
     - 43.5, 45.2, 47.0, 43.4 dB
     - 54.8, 57.6, 58.6, 51.8 dB
     - 1.70, 1.40, 1.37, 2.07 V
   * - LO duty with 100 ps edges
     - 45 % and 55 %
     - 11.04, 7.08, 8.97, 11.54 dB
     - 43.6, 45.4, 47.9, 43.6 dB
     - 54.9, 57.7, 59.9, 51.9 dB
     - 1.70, 1.40, 1.37, 2.06 V

Over its range the IF common mode moves the gain by at most 0.12 dB and the
leakage by at most 0.7 dB, because the bias takes the quad gate level from
the sensed IF common mode. The LO edges move nothing by more than 0.7 dB.
The gate swing holds over the whole duty range: lo_gp swings at least
1.62, 1.41, 1.39 and 1.76 V peak to peak at tt, ss_hot, ss_cold and
ff_cold, against 1.63, 1.46, 1.46 and 1.76 V at 50 %, so the duty costs at
most 0.16 dB of gain. A 45 % duty with a triangle-like 150 ps edge leaves no
flat top and is not part of the range.

The LO duty is what costs margin. After the coupling capacitors a duty error
leaves the two quad gates at different high levels, and the source node of
each switch pair follows whichever gate is higher. The source nodes then
carry LO in common mode, which reaches the outputs and, through the input
pair, the IF pins. The exactly symmetric schematic keeps it common, but the
drawn blocks' small asymmetry turns part of it into differential output.
At 45 % the leakage falls to 43.4 to 47.0 dB over the corners, against
about 61 dB at 50 %, and the isolation to 51.8 to 58.6 dB. The duty term
adds to the drawn blocks' own residual leakage with a phase, so the best
leakage lies near 51 % rather than at 50 %.

.. image:: leakage_duty.png

The quad voltage is the one row that the duty range does not hold. At
ff_cold the quad runs at 1.93 V at 50 %, and a duty error takes the lower
gate's low point further below the output's top: 2.05 V at 45 % and
2.07 V at 55 % of duty, 1.99 V at 47 % and at 52 %. So at ff_cold the
range is 48 % to 51 % (1.964 V and 1.962 V), and it is the circuit's
balance, not the buffer's drawing, that sets it. A low IF common mode lifts
it the same way, to 2.10 V at 1.0 V and 2.02 V at 1.1 V, so the IF common
mode range at ff_cold is 1.2 V to 1.4 V. At the other corners the quad
stays within 1.78 V over every range.

The IF amplitude is held to 100 mV peak differential, the level at which
every row, the quad voltage included, has been run. The output swing grows
with the IF, and the quad voltage with it: at 200 mV it reads 1.93 V at tt
and 2.28 V at ff_cold, and at 300 mV 2.18 V at tt (``signoff sim
signoff/mixer.toml mixer_tran --corner CORNER --samples 0 --at
if_amp=AMPLITUDE``), while the gain, leakage and isolation still meet their
rows.

Results
-------

The figures below with a limit come from one whole ``signoff run
signoff/mixer.toml`` in a clean clone (``bash .ci/run``), which runs
mixer_tran at the four corners and with its 30 fixed-seed mismatch samples
at tt, mixer_p1db at ss_hot and model_cg, model_cg_lp and model_offset at
the four corners as ``signoff sim signoff/mixer.toml BENCH --corner CORNER``
does, all in the normal mode. The model's compression comes from
``tclsh scripts/records.tcl`` on that run's fits (as ``make records``) and the noise estimate from
``make block-noise CORE=extracted`` at tt and ss_hot. The Source column says
whether a figure comes from the transistors with the three drawn blocks
extracted (the tanks as schematics), or from the model.

.. list-table::
   :header-rows: 1
   :widths: 30 12 10 10 10 10 18

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Source
   * - Conversion gain to the upper sideband
     - at least 0 dB
     - 11.13 dB
     - 7.24 dB
     - 9.09 dB
     - 11.57 dB
     - extracted
   * - LO leakage below the upper sideband
     - at least 30 dB
     - 61.1 dB
     - 61.2 dB
     - 59.9 dB
     - 61.7 dB
     - extracted
   * - LO leakage, worst of 30 mismatch samples
     -
     - 45.2 dB
     -
     -
     -
     - extracted
   * - LO leakage, mean minus 3 sigma of 30 samples
     - at least 20 dB
     - 38.0 dB
     -
     -
     -
     - extracted
   * - LO-to-IF isolation
     - at least 40 dB
     - 82.7 dB
     - 83.0 dB
     - 81.5 dB
     - 79.8 dB
     - extracted
   * - IF-referred 1 dB compression, peak differential
     - at least 200 mV
     -
     - 332 mV
     -
     -
     - extracted
   * - Supply current, iref included
     - at most 8 mA
     - 4.53 mA
     -
     -
     -
     - extracted
   * - Largest Vgs, Vgd or Vds of a quad switch, 100 mV IF
     - at most 1.98 V
     - 1.61 V
     - 1.33 V
     - 1.32 V
     - 1.93 V
     - extracted
   * - Model gain against the transistors
     - at most 0.5 dB
     - 0.10 dB
     - 0.11 dB
     - 0.06 dB
     - 0.22 dB
     - model
   * - Model gain against the transistors, low-current mode
     - at most 0.5 dB
     - 0.26 dB
     - 0.14 dB
     - 0.20 dB
     - 0.32 dB
     - model
   * - Transconductor offset fitted into the model
     - at most 1.6 mV
     - 0.000 mV
     - 0.000 mV
     - 0.000 mV
     - 0.000 mV
     - model
   * - IF-referred 1 dB compression, peak differential
     -
     - 363 mV
     - 353 mV
     - 392 mV
     - 391 mV
     - model
   * - Output noise at the upper sideband, differential (estimate)
     -
     - 13.6 nV/rtHz
     - 11.8 nV/rtHz
     -
     -
     - extracted, .noise

The fitted offset is zero to rounding because the extraction holds
capacitance only, so the drawn core is exactly symmetric at DC. Mismatch and
wire resistance are outside that figure, and the mismatch rows above cover
the first.

The output spectrum at tt shows both sidebands 9 dBV below 1 V peak and the
LO 61 dB under them. The other lines are the LO's third harmonic products
near 7.2 GHz and the even-order terms near 4.8 GHz, which the tanks
attenuate.

.. image:: output_spectrum.png

Modes
-----

en and lp are CMOS levels, 0 V or vdd, from the radio's control logic. en
goes to the LO buffer and the bias, lp to the bias alone. The bench turns its
reference off with en, since the radio's reference generator shares the
enable.

.. list-table:: Modes, drawn blocks (``signoff sim signoff/mixer.toml BENCH --corner CORNER --samples 0``)
   :header-rows: 1

   * - Mode
     - en
     - lp
     - Supply current at tt
     - Gain, tt and worst corner
     - LO leakage, worst corner
     - Compression at ss_hot
   * - Normal
     - high
     - low
     - 4.53 mA
     - 11.13 dB, 7.24 dB (ss_hot)
     - 59.9 dB (ss_cold)
     - 332 mV
   * - Low current
     - high
     - high
     - 2.63 mA
     - 8.99 dB, 5.30 dB (ss_hot)
     - 68.4 dB (ff_cold)
     - 233 mV
   * - Power-down
     - low
     - either
     - 0.034 uA at most (ss_hot)
     -
     -
     -

The normal mode's figures are mixer_tran's and mixer_p1db's, the low-current
mode's are mixer_lp's and ``make p1db CORNER=ss_hot MODE=lp``, and the
power-down current is mixer_pd's.

**Low current.** lp switches two more reference-diode units beside the
first, so the tail and the replicas run at a third of their current. The
degeneration sets most of the transconductance, so the gain falls by about
2 dB rather than 9.5 dB, and the compression point falls with the tail
current. The replica follows the lower gate-source voltages, so the quad
source nodes keep their headroom. A third rather than a half kept the mode
inside its 3.0 mA with the first drawing of the LO buffer, whose wiring cost
about 0.4 mA, and the compact drawing gives 0.18 mA of that back.

.. list-table:: Low-current mode (mixer_lp)
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Supply current, iref included
     - at most 3.0 mA
     - 2.63 mA
     - 2.46 mA
     - 2.34 mA
     - 2.77 mA
   * - Conversion gain to the upper sideband
     - at least 0 dB
     - 8.99 dB
     - 5.30 dB
     - 7.24 dB
     - 9.03 dB
   * - LO leakage below the upper sideband
     - at least 30 dB
     - 70.9 dB
     - 70.3 dB
     - 70.5 dB
     - 68.4 dB
   * - LO-to-IF isolation
     -
     - 84.9 dB
     - 85.5 dB
     - 84.0 dB
     - 81.7 dB
   * - Largest Vgs, Vgd or Vds of a quad switch, 100 mV IF
     -
     - 1.56 V
     - 1.16 V
     - 1.21 V
     - 1.84 V

The supply current is held to 3.0 mA at tt only, like the normal mode's.

**Power-down.** The bias pulls the tail's gate to vss and the gate-level
mirror's gate to vdd, so the tail and the replicas carry nothing, and pulls
the quad gate level to vdd. The switches then rest on, with no current, and
every terminal pair near 0.4 V. Pulling the gate level to vss instead would
leave the magnitude of Vgd at vdd, 1.98 V at ff_cold, for as long as the
mixer sleeps. In the LO buffer every PMOS of both chains and both
cross-coupled pairs sits on vddl, which a 400 um high-Vt header switches. In
power-down the header is off and small nfets hold vddl and every chain node at
vss. Every node is then held by a device that no PMOS can oppose, nothing is
left to a latch, and both weak pairs rest unpowered. What remains is leakage,
a few nA at the cold corners and 0.034 uA at ss_hot.

.. list-table:: Power-down current, LO and IF running, reference off (mixer_pd)
   :header-rows: 1

   * - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - at most 1 uA
     - -0.000 uA
     - 0.034 uA
     - -0.001 uA
     - -0.000 uA

The running LO and IF leave an integration error of a few nA in the mean
supply current, so the cold corners print a little below zero. The bench
fails if ngspice falls back from its operating point to a transient one.

**Wake-up.** When en rises, the reference charges the tail line, which
settles within 1 % in 54 to 118 ns over the corners, and the gate level
falls from vdd to its value in 74 to 171 ns. The header's gate falls through
50 kohm into its own gate capacitance and 1 pF, so the gate swing grows
slowly against the coupling capacitors' 5 ns DC restore and settles within
1 % in 65 to 188 ns. The swing starts before the gate level has quite
settled. The buffer side of each coupling capacitor rests at vss, so the
first edges push the gates up, away from the drains, and the quad sees at
most 6 mV more than in normal operation (1.941 V against 1.935 V at
ff_cold). The header's threshold sets when vddl starts, so the slow, cold
corner wakes last. The times are mixer_wake's own figures.

The curves are the four runs of ``signoff sim signoff/mixer.toml mixer_wake
--corner CORNER --samples 0``, averaged over each LO period by
scripts/datasheet_plots.py. The bench's window is 350 ns from power-down and
must end on 20 ns with every figure settled, so it can show a wake-up of at
most 328 ns from en rising at 2 ns. The limit is therefore 320 ns, well inside
a radio's transmit ramp-up of tens of microseconds.

.. image:: wake_up.png

.. list-table:: Wake-up from en rising (mixer_wake, 350 ns from power-down)
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Tail current, gate level and gate swing within 1 %
     - at most 320 ns
     - 103 ns
     - 147 ns
     - 188 ns
     - 74 ns
   * - Largest Vgs, Vgd or Vds of a quad switch over the wake-up
     - at most 1.98 V
     - 1.61 V
     - 1.37 V
     - 1.36 V
     - 1.94 V

**LO sequence.** The coupling capacitors hold the gates' DC, so the LO must
already run when en rises, as it does in mixer_wake. An LO that stands still
while en is high leaves each capacitor with a rail on its buffer side and the
gate level on the quad side, and its first edges then reach the gates whole.
lo_gp and lo_gn overshoot to about 3.0 V and -0.4 V, the tanks ring, and the
quad sees up to 2.45 V for up to 9.1 ns, against 1.98 V in steady operation.
The datasheet therefore requires the LO to run before en rises and never to
start while en is high, and asks for en to fall before the LO stops. Stopping
the LO first is harmless in itself (at most 1.82 V), but it leaves an enabled
mixer whose LO must not start again until en has fallen.

A radio starts its synthesizer and waits for lock, tens of microseconds,
before it enables the transmit chain, so the sequence costs it nothing. A
circuit that tolerated an LO starting while enabled would have to sense the
LO's arrival and restart the buffer's soft start, but the first edge reaches
the gates within a gate delay, before any detector can act, so the hazard
would only move to a pause shorter than the detector's reaction.

.. image:: lo_start.png

.. list-table:: Largest Vgs, Vgd or Vds of a quad switch outside and inside the sequence (make -j2 lo-start)
   :header-rows: 1

   * - Case
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - LO started with en high, worst resting state
     - 2.44 V
     - 2.11 V
     - 2.25 V
     - 2.45 V
   * - Time above 1.98 V after the start
     - 4.6 ns
     - 1.4 ns
     - 2.2 ns
     - 9.1 ns
   * - en falling with the LO running, then the LO stopping
     - 1.61 V
     - 1.32 V
     - 1.32 V
     - 1.93 V
   * - LO stopping, then en falling 15 ns later
     - 1.53 V
     - 1.33 V
     - 1.32 V
     - 1.82 V

The runs are ``signoff sim signoff/mixer.toml mixer_lo_start --corner CORNER
--samples 0 --at lo_rest=R`` for both resting states of the LO (within 9 mV
of each other), and mixer_lo_stop in both orders, all on the drawn blocks. The LO starts at 12.5 ns,
at the IF's positive peak, where the output swing adds most to the first
ring. A start near the IF's zero crossing reads up to 0.26 V less. The mixer
benches themselves start the LO at t = 0 with en high, but their windows
open at 20 ns or later, after that ring has died out.

Compression
-----------

The gain falls as the IF grows for two reasons. The degenerated pair runs out
of tail current, and at large swings the outputs fall toward the quad source
nodes, which cuts the current that the switches pass. The model carries both
(the degenerated pair's law, limited by the tail current, and the output
compliance), and ``make records`` sweeps it from 10 mV to 800 mV of IF at
every corner in both modes. At ss_hot the transistors compress at 332 mV and
the model at 353 mV. The model reads 0.13 dB above the transistors at 50 mV,
0.29 dB at 350 mV and 0.39 dB at 450 mV (the transistor points are
mixer_p1db's, ``signoff sim signoff/mixer.toml mixer_p1db --corner ss_hot
--samples 0``). With the first drawing of the LO buffer, whose smaller gate
swing left the switches weaker, the transistors compressed at 280 mV
against the model's 348 mV. These 1 dB points measure the gain and are
not an operating range: the IF range ends at 100 mV, where the quad voltage
row has been run (see Operating conditions).

The remaining 21 mV comes from the transconductor. Its law is fitted with
the quad held still (gm_transfer), where the quad source nodes, which are
the input pair's drains, sit at 0.97 V at balance and 0.83 V on the heavy
side at 450 mV. In operation they are lower. With the outputs held at vdd
and the LO commutating, the heavy side's source node falls to 0.65 V at the
IF peak, and with the tanks, whose outputs swing down to 0.81 V, to 0.57 V,
so the input device on that side runs near triode. Runs on a copy of the
extracted mixer at ss_hot with the pair's current read through 0 V sources
at the quad's sources (scratch decks, not kept in the repository) split the
loss from 50 to 450 mV: the pair loses 1.76 dB in the transistors and
0.52 dB in the model's law, while the model's compliance law takes 1.26 dB
at the outputs where the transistors lose 0.28 dB. The two errors partly
cancel. With the pair's drains forced to 0.82 V and the LO running, the
pair compresses by 0.51 dB, exactly the held law, so the drain voltage's
swing is the whole cause. A law refitted to compress 0.94 dB at 450 mV
moves the model's 1 dB point to 340 mV, which accounts for about two thirds
of the gap. The model does not yet tie the pair's current to its drain
voltage, and its gain at 100 mV stays within 0.22 dB of the transistors at
every corner. In the low-current mode the tail is a third as large, so the
pair runs out of it sooner and its drains sit higher, and the transistors
compress at 233 mV at ss_hot (``make p1db CORNER=ss_hot MODE=lp``) against
the model's 245 mV.

.. image:: gain_compression.png

.. list-table:: 1 dB compression of the model (``make records``)
   :header-rows: 1

   * - Corner
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - IF-referred 1 dB point, peak differential
     - 363 mV
     - 353 mV
     - 392 mV
     - 391 mV
   * - Gain at 100 mV
     - 11.04 dB
     - 7.38 dB
     - 9.05 dB
     - 11.34 dB
   * - Gain at 450 mV
     - 9.10 dB
     - 5.62 dB
     - 7.50 dB
     - 9.75 dB
   * - 1 dB point in the low-current mode
     - 201 mV
     - 245 mV
     - 203 mV
     - 164 mV
   * - Gain at 100 mV, low-current mode
     - 8.74 dB
     - 5.19 dB
     - 7.06 dB
     - 8.70 dB

LO leakage and offset
---------------------

With the layout balanced, the LO that reaches the output comes from the
transconductor's input offset. An offset Vos at IF amplitude A puts the LO
2 Vos / A below the sideband, so 30 dB at 100 mV allows 1.6 mV. The model
sweeps the offset with everything else fitted at each corner.

.. image:: leakage_offset.png

.. list-table:: LO leakage of the model against input offset, 100 mV IF, normal mode (``make records``)
   :header-rows: 1

   * - Offset
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - 0.4 mV
     - 41.9 dB
     - 41.5 dB
     - 41.5 dB
     - 42.3 dB
   * - 0.8 mV
     - 35.9 dB
     - 35.5 dB
     - 35.5 dB
     - 36.3 dB
   * - 1.6 mV
     - 29.9 dB
     - 29.4 dB
     - 29.4 dB
     - 30.3 dB
   * - 3.0 mV
     - 24.4 dB
     - 24.0 dB
     - 24.0 dB
     - 24.8 dB

The low-current mode reads within 0.4 dB of these at every offset and
corner, since the leakage goes with the offset over the IF amplitude.

Mismatch alone gives an offset sigma of 0.146 mV on the extracted core
(``make block-offset_core CORNER=tt CORE=extracted``, 200 seeds). The 30
mismatch samples of the whole mixer spread as below (``signoff sim
signoff/mixer.toml mixer_tran --corner tt``).

.. image:: leakage_mismatch.png

Noise
-----

ngspice has no periodic noise analysis and its devices are silent in
transient, so the output noise is an estimate (``make block-noise
CORNER=tt CORE=extracted``). We hold the quad in one state and run .noise on
the core with its tanks, loads and 50 ohm IF legs. The switch, tank and load
noise reaches the output directly. The transconductor's noise current is taken
on its own, at the offsets from the odd LO harmonics that commutation folds
onto 2.42 GHz, each weighted by the square of the square wave's Fourier
coefficient (4/pi^2 for the fundamental), and turned into voltage by the
output impedance.

.. list-table:: Output noise estimate at 2.42 GHz, differential
   :header-rows: 1

   * - Part
     - tt, extracted
   * - Transconductor, folded from 20 MHz
     - 7.3 nV/rtHz
   * - Transconductor, folded from the LO harmonics
     - 7.6 nV/rtHz
   * - Switches
     - 7.7 nV/rtHz
   * - Tanks
     - 3.7 nV/rtHz
   * - Total
     - 13.6 nV/rtHz

All 40 degeneration segments make noise in that run, and they give 40 % of the
transconductor's noise (1.95 nV/rtHz at the input). The estimate takes the
commutation as an ideal square wave, which passes 2/pi of the current to the
fundamental. At the LO rate the quad passes about 1.2 times what a
memoryless commutator of its static law passes, because its source nodes hold
the IF charge through each crossing (see the model), so the folded
transconductor noise, which follows the signal, is likely low by up to 2 dB. Referred to the input with
the real 11.03 dB of gain, the 13.6 nV/rtHz is 3.8 nV/rtHz.

The model
---------

model/mixer.va is a Verilog-A model that OpenVAF compiles (``make model``).
It is continuous-time only. The transconductor pulls each side's share of
the tail out of a quad source node, four switches return it from the
outputs, and each output takes its switches' current, scaled by its
compliance, into its tank:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Part
     - Law
   * - Transconductor
     - v_if + offset = R i + Vk atanh(i / I), with i the difference of the
       two sides' currents and I the tail current, so the pair can steer
       at most its tail
   * - LO at the gates
     - the differential gate voltage follows a tanh in time on every LO
       edge, with the buffer's swing, level and 10 to 90 % edge time
   * - Switches
     - i = Is ln(1 + exp(((v_g - Vt) / n - v_s) / (2 kT/q)))^2 for each
       of the four, from its gate line and its source node
   * - Source nodes
     - C_s dv_s/dt = (I +/- i) / 2 - (the two switches' currents), so a
       node that cannot follow its falling gate cuts both switches off
   * - Commutation
     - each output takes its two switches' currents, the difference of the
       outputs scaled by the switching efficiency and the edge factor
   * - Coupling imbalance
     - each LO line injects its net capacitance to out_p less out_n times the
       line's slope
   * - Compliance
     - each output's current times (1 + droop (v_out - vdd)) L(v_out) / L(vdd),
       with L the logistic knee of level and width
   * - Tanks
     - L with its series R to vdd, across the node capacitance and conductance

The source nodes are what sets the quad's gain at 2.4 GHz. Each node holds
about 0.7 pF, mostly of the large input devices, and it can fall only at its
side's current over that capacitance, about 2 V/ns, while the gates move at
20 to 30 V/ns. So at every crossing both switches of a side are off for
some 35 ps, the IF current charges the node, and the switch that turns on
delivers the charge after the edge. The quad then passes about 1.2 times
the current that a memoryless commutator of the same static law passes at
the LO fundamental, because the charge moves from the edges toward the
middle of each half period. A static law needs an efficiency above 1 to
match that, and the law above gets it from the capacitance.

model_cg fits every parameter at each corner from block runs through the
sign-off netlist (benches/model/) with lp low, and model_cg_lp does the same
with lp high. Each then runs the model and its own transistor run of the whole mixer at
the mixer_tran drive in that mode and compares the gain. The block runs at
the LO rate drive the core's gates with the LO buffer's own gate period,
recorded by gate_drive and repeated as 24 harmonics. The switching
efficiency is the transistors' LO-rate current against the model's, with
the transistors driven by the model's own tanh edges, so it is what the law
lacks. It reads 0.966 to 0.997 in the normal mode, the lowest at ss_hot,
where the falling source node takes the input pair near its saturation
edge, and 1.002 to 1.004 in the low-current mode. The edge factor is what
the buffer's edge passes beyond that tanh edge, 1.007 to 1.027, the most at
ff_cold, where the edge is fastest.

The fitted values read as device figures. The knee is 2 n kT/q and the
degeneration n times the 80 ohm leg with n = 1.45 at tt, the tail current
is the limit, and the switches' threshold and slope factor barely move
between the modes, while the tail current falls to a third. model_cg runs the model
and the transistors through mixer_tran's window, 5 ps after 40 ns of
settling, so its transistor gains are mixer_tran's and mixer_lp's.

.. list-table:: Fitted parameters, normal mode (``signoff sim signoff/mixer.toml model_cg --corner CORNER --samples 0``)
   :header-rows: 1

   * - Parameter
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Block run
   * - Tail current, the law's limit
     - 2.78 mA
     - 2.82 mA
     - 2.76 mA
     - 2.73 mA
     - gm_transfer
   * - Degeneration, effective
     - 122 ohm
     - 139 ohm
     - 130 ohm
     - 102 ohm
     - gm_transfer
   * - Knee voltage
     - 74.9 mV
     - 114.9 mV
     - 62.8 mV
     - 63.0 mV
     - gm_transfer
   * - Transconductance at zero input
     - 6.72 mS
     - 5.57 mS
     - 6.57 mS
     - 7.97 mS
     - gm_transfer
   * - Gate level
     - 1.333 V
     - 1.369 V
     - 1.344 V
     - 1.294 V
     - bias_point
   * - Gate swing, differential peak to peak
     - 3.28 V
     - 2.95 V
     - 2.97 V
     - 3.55 V
     - gate_drive
   * - Gate edge, 10 to 90 %
     - 65.4 ps
     - 92.4 ps
     - 85.9 ps
     - 47.5 ps
     - gate_drive
   * - Switch specific current
     - 40.3 uA
     - 58.7 uA
     - 26.8 uA
     - 38.0 uA
     - switch_iv
   * - Switch threshold
     - 0.590 V
     - 0.607 V
     - 0.685 V
     - 0.551 V
     - switch_iv
   * - Switch slope factor
     - 1.150
     - 1.159
     - 1.151
     - 1.148
     - switch_iv
   * - Source node capacitance
     - 687 fF
     - 879 fF
     - 766 fF
     - 620 fF
     - source_slew
   * - Switching efficiency
     - 0.988
     - 0.966
     - 0.982
     - 0.997
     - core_model_edge against lo_rate_model
   * - Edge factor
     - 1.010
     - 1.007
     - 1.021
     - 1.027
     - core_lo_rate against core_model_edge
   * - Compliance level
     - 0.592 V
     - 0.688 V
     - 0.539 V
     - 0.530 V
     - compliance
   * - Compliance width
     - 84.3 mV
     - 114.3 mV
     - 73.8 mV
     - 73.8 mV
     - compliance
   * - Compliance droop
     - 0.008 /V
     - -0.018 /V
     - 0.007 /V
     - 0.022 /V
     - compliance
   * - Coupling, lo_gp
     - -0.0099 fF
     - -0.0076 fF
     - -0.0093 fF
     - -0.0189 fF
     - coupling
   * - Coupling, lo_gn
     - -0.0074 fF
     - -0.0051 fF
     - -0.0068 fF
     - -0.0164 fF
     - coupling
   * - Inductance
     - 6.008 nH
     - 6.004 nH
     - 6.007 nH
     - 6.036 nH
     - tank_impedance
   * - Series resistance
     - 11.32 ohm
     - 11.32 ohm
     - 11.32 ohm
     - 11.33 ohm
     - tank_impedance
   * - Node capacitance, load excluded
     - 532 fF
     - 592 fF
     - 589 fF
     - 484 fF
     - tank_operating
   * - Node conductance
     - 76 uS
     - 48 uS
     - 61 uS
     - 279 uS
     - tank_operating
   * - Model gain
     - 11.03 dB
     - 7.35 dB
     - 9.03 dB
     - 11.35 dB
     - model run
   * - Transistor gain
     - 11.13 dB
     - 7.24 dB
     - 9.09 dB
     - 11.57 dB
     - mixer run
   * - Difference
     - 0.10 dB
     - 0.11 dB
     - 0.06 dB
     - 0.22 dB
     - 

.. list-table:: Fitted parameters, low-current mode (``signoff sim signoff/mixer.toml model_cg_lp --corner CORNER --samples 0``)
   :header-rows: 1

   * - Parameter
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Block run
   * - Tail current, the law's limit
     - 0.96 mA
     - 0.99 mA
     - 0.96 mA
     - 0.93 mA
     - gm_transfer
   * - Degeneration, effective
     - 132 ohm
     - 155 ohm
     - 139 ohm
     - 113 ohm
     - gm_transfer
   * - Knee voltage
     - 73.2 mV
     - 93.8 mV
     - 60.9 mV
     - 61.0 mV
     - gm_transfer
   * - Transconductance at zero input
     - 4.81 mS
     - 4.00 mS
     - 4.92 mS
     - 5.62 mS
     - gm_transfer
   * - Gate level
     - 1.309 V
     - 1.341 V
     - 1.324 V
     - 1.275 V
     - bias_point
   * - Gate swing, differential peak to peak
     - 3.28 V
     - 2.97 V
     - 2.97 V
     - 3.55 V
     - gate_drive
   * - Gate edge, 10 to 90 %
     - 63.8 ps
     - 90.0 ps
     - 82.7 ps
     - 46.7 ps
     - gate_drive
   * - Switch specific current
     - 40.4 uA
     - 55.3 uA
     - 26.8 uA
     - 38.5 uA
     - switch_iv
   * - Switch threshold
     - 0.595 V
     - 0.602 V
     - 0.689 V
     - 0.567 V
     - switch_iv
   * - Switch slope factor
     - 1.145
     - 1.156
     - 1.147
     - 1.136
     - switch_iv
   * - Source node capacitance
     - 651 fF
     - 703 fF
     - 690 fF
     - 607 fF
     - source_slew
   * - Switching efficiency
     - 1.004
     - 1.002
     - 1.003
     - 1.003
     - core_model_edge against lo_rate_model
   * - Edge factor
     - 1.012
     - 1.009
     - 1.019
     - 1.026
     - core_lo_rate against core_model_edge
   * - Compliance level
     - 0.588 V
     - 0.649 V
     - 0.529 V
     - 0.546 V
     - compliance
   * - Compliance width
     - 77.3 mV
     - 91.0 mV
     - 74.7 mV
     - 74.5 mV
     - compliance
   * - Compliance droop
     - 0.028 /V
     - 0.015 /V
     - 0.022 /V
     - 0.032 /V
     - compliance
   * - Coupling, lo_gp
     - -0.0048 fF
     - -0.0035 fF
     - -0.0054 fF
     - -0.0084 fF
     - coupling
   * - Coupling, lo_gn
     - -0.0023 fF
     - -0.0010 fF
     - -0.0029 fF
     - -0.0059 fF
     - coupling
   * - Inductance
     - 6.004 nH
     - 5.992 nH
     - 5.997 nH
     - 6.027 nH
     - tank_impedance
   * - Series resistance
     - 11.32 ohm
     - 11.31 ohm
     - 11.32 ohm
     - 11.32 ohm
     - tank_impedance
   * - Node capacitance, load excluded
     - 532 fF
     - 597 fF
     - 595 fF
     - 475 fF
     - tank_operating
   * - Node conductance
     - 43 uS
     - -43 uS
     - -11 uS
     - 214 uS
     - tank_operating
   * - Model gain
     - 8.73 dB
     - 5.16 dB
     - 7.04 dB
     - 8.72 dB
     - model run
   * - Transistor gain
     - 8.99 dB
     - 5.30 dB
     - 7.24 dB
     - 9.03 dB
     - mixer run
   * - Difference
     - 0.26 dB
     - 0.14 dB
     - 0.20 dB
     - 0.32 dB
     - 


Layout
------

.. image:: mixer_core_layout.png

The drawn core measures 150 um by 168.5 um. From the bottom it holds the
tail, two rows of degeneration resistors, two rows of the input pair in
common centroid, and the switch quad with its crossing and landings at the top.

.. image:: lo_buffer_layout.png

The drawn LO buffer measures 103.7 um by 118.2 um. Its two chains are
mirror images about the axis just above the coupling capacitors, stage 3 at
the bottom. Each stage is an inverter across the well edge with its node on
a metal2 bar a few microns long, and each row shares one tap strip. The
coupling capacitors stand upright at the bottom edge, gate plates toward
the core, and their bottom plates stay 12.46 um either side of the axis,
clear of the core's output exits at 15 um. The gate resistors stand outside
the chains, joined above them by gate_cm, and the header runs up the axis
to the enable logic. On its own it holds the gate skew to 3.98 ps at worst
over the corners, and the LO fundamental at 45 % duty with 100 ps edges to
0.971 of its 50 % figure at worst (``signoff run signoff/lo_buffer.toml``).

.. image:: bias_layout.png

The drawn bias measures 73.56 um by 97 um and sits beside the core. The
sensing resistors run up the core's side, interleaved in four segments a
side. The diodes, the replica tail and the mirror leg share one row of
7.62 um fingers with both diodes centred, the PMOS mirror is 8 and 12
fingers of 30 um in common centroid, and the MIMs line the outer edge. On its own it
keeps vdd less gate_cm at 0.251 V at worst against 0.20 V (``signoff run
signoff/bias.toml``).
