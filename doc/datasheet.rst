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
     - up to the 1 dB point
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

Results
-------

The figures below with a limit come from ``signoff sim signoff/mixer.toml
BENCH --corner CORNER --samples 0`` for mixer_tran at the four corners,
mixer_p1db at ss_hot and model_cg, model_cg_lp and model_offset at the four corners, and
from ``signoff sim signoff/mixer.toml mixer_tran --corner tt`` for the 30
fixed-seed mismatch samples at tt, all in the normal mode. The model's
compression comes from ``make records`` and the noise estimate from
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
     - 11.29 dB
     - 7.15 dB
     - 8.79 dB
     - 11.83 dB
     - extracted
   * - LO leakage below the upper sideband
     - at least 30 dB
     - 61.3 dB
     - 65.9 dB
     - 61.0 dB
     - 60.4 dB
     - extracted
   * - LO leakage, worst of 30 mismatch samples
     -
     - 44.4 dB
     -
     -
     -
     - extracted
   * - LO leakage, mean minus 3 sigma of 30 samples
     - at least 20 dB
     - 35.7 dB
     -
     -
     -
     - extracted
   * - LO-to-IF isolation
     - at least 40 dB
     - 79.4 dB
     - 74.2 dB
     - 65.0 dB
     - 77.9 dB
     - extracted
   * - IF-referred 1 dB compression, peak differential
     - at least 200 mV
     -
     - 280 mV
     -
     -
     - extracted
   * - Supply current, iref included
     - at most 8 mA
     - 4.70 mA
     -
     -
     -
     - extracted
   * - Largest Vgs, Vgd or Vds of a quad switch
     - at most 1.98 V
     - 1.62 V
     - 1.34 V
     - 1.29 V
     - 1.97 V
     - extracted
   * - Model gain against the transistors
     - at most 0.5 dB
     - 0.09 dB
     - 0.14 dB
     - 0.10 dB
     - 0.25 dB
     - model
   * - Model gain against the transistors, low-current mode
     - at most 0.5 dB
     - 0.26 dB
     - 0.13 dB
     - 0.16 dB
     - 0.33 dB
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
     - 351 mV
     - 348 mV
     - 398 mV
     - 388 mV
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
     - 4.70 mA
     - 11.29 dB, 7.15 dB (ss_hot)
     - 60.4 dB (ff_cold)
     - 280 mV
   * - Low current
     - high
     - high
     - 2.81 mA
     - 9.27 dB, 5.40 dB (ss_hot)
     - 60.7 dB (ss_cold)
     - 241 mV
   * - Power-down
     - low
     - either
     - 0.033 uA at most (ss_hot)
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
source nodes keep their headroom. A third rather than a half keeps the mode
inside its 3.0 mA with the drawn LO buffer, whose wiring costs about 0.4 mA.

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
     - 2.81 mA
     - 2.53 mA
     - 2.30 mA
     - 3.03 mA
   * - Conversion gain to the upper sideband
     - at least 0 dB
     - 9.27 dB
     - 5.40 dB
     - 7.19 dB
     - 9.40 dB
   * - LO leakage below the upper sideband
     - at least 30 dB
     - 71.8 dB
     - 74.7 dB
     - 60.7 dB
     - 67.2 dB
   * - LO-to-IF isolation
     -
     - 83.2 dB
     - 78.1 dB
     - 67.5 dB
     - 81.1 dB
   * - Largest Vgs, Vgd or Vds of a quad switch
     -
     - 1.57 V
     - 1.16 V
     - 1.16 V
     - 1.86 V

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
a few nA at the cold corners and 0.033 uA at ss_hot.

.. list-table:: Power-down current, LO and IF running, reference off (mixer_pd)
   :header-rows: 1

   * - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - at most 1 uA
     - -0.001 uA
     - 0.033 uA
     - -0.002 uA
     - -0.001 uA

The running LO and IF leave an integration error of a few nA in the mean
supply current, so the cold corners print a little below zero. The bench
fails if ngspice falls back from its operating point to a transient one.

**Wake-up.** When en rises, the reference charges the tail line, which
settles within 1 % in 54 to 125 ns over the corners, and the gate level
falls from vdd to its value in 74 to 192 ns. The header's gate falls through
50 kohm into its own gate capacitance and 1 pF, so the gate swing reaches
10 % at 44 to 114 ns and grows to 90 % in a further 6 to 31 ns, behind the
coupling capacitors' 5 ns DC restore. The swing starts before the gate
level has quite settled. The buffer side of each coupling capacitor rests at
vss, so the first edges push the gates up, away from the drains, and the
quad sees at most 5 mV more than in normal operation (1.971 V against
1.966 V at ff_cold). The header's threshold sets
when vddl starts, so the slow, cold corner wakes last. The times are those
of mixer_wake (tail and gate level from its own figures, the swing's 10 and
90 % points from its waveform per LO period).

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
     - 108 ns
     - 206 ns
     - 273 ns
     - 74 ns
   * - Largest Vgs, Vgd or Vds of a quad switch over the wake-up
     - at most 1.98 V
     - 1.62 V
     - 1.35 V
     - 1.36 V
     - 1.97 V

**LO sequence.** The coupling capacitors hold the gates' DC, so the LO must
already run when en rises, as it does in mixer_wake. An LO that stands still
while en is high leaves each capacitor with a rail on its buffer side and the
gate level on the quad side, and its first edges then reach the gates whole.
lo_gp and lo_gn overshoot to about 3.0 V and -0.4 V, the tanks ring, and the
quad sees up to 2.46 V for up to 9.6 ns, against 1.98 V in steady operation.
The datasheet therefore requires the LO to run before en rises and never to
start while en is high, and asks for en to fall before the LO stops. Stopping
the LO first is harmless in itself (at most 1.86 V), but it leaves an enabled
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
     - 2.05 V
     - 2.24 V
     - 2.46 V
   * - Time above 1.98 V after the start
     - 4.7 ns
     - 2.3 ns
     - 5.2 ns
     - 9.6 ns
   * - en falling with the LO running, then the LO stopping
     - 1.62 V
     - 1.34 V
     - 1.30 V
     - 1.96 V
   * - LO stopping, then en falling 15 ns later
     - 1.54 V
     - 1.34 V
     - 1.39 V
     - 1.86 V

The runs are ``signoff sim signoff/mixer.toml mixer_lo_start --corner CORNER
--samples 0 --at lo_rest=R`` for both resting states of the LO (within 13 mV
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
every corner in both modes. At ss_hot the transistors compress at 280 mV and
the model at 348 mV. The model reads 0.14 dB below the transistors at 50 mV,
but 0.44 dB above them at 350 mV and 0.55 dB at 450 mV (the transistor
points are mixer_p1db's, ``signoff sim signoff/mixer.toml mixer_p1db
--corner ss_hot --samples 0``). With the schematic LO buffer the
transistors compressed at 335 mV and the model stayed within 0.4 dB to
450 mV. With the drawn buffer the model's compression is optimistic at
ss_hot by about 70 mV. Which part of the law misses the drawn buffer's
effect at large IF has not been found, and the model's gain at 100 mV
stays within 0.25 dB of the transistors at every corner. In the
low-current mode the tail is a third as large, so the pair runs out of it
sooner, and the transistors compress at 241 mV at ss_hot (``make p1db
CORNER=ss_hot MODE=lp``) against the model's 246 mV.

.. image:: gain_compression.png

.. list-table:: 1 dB compression of the model (``make records``)
   :header-rows: 1

   * - Corner
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - IF-referred 1 dB point, peak differential
     - 351 mV
     - 348 mV
     - 398 mV
     - 388 mV
   * - Gain at 100 mV
     - 11.21 dB
     - 7.04 dB
     - 8.71 dB
     - 11.56 dB
   * - Gain at 450 mV
     - 9.10 dB
     - 5.28 dB
     - 7.23 dB
     - 9.93 dB
   * - 1 dB point in the low-current mode
     - 201 mV
     - 246 mV
     - 205 mV
     - 165 mV
   * - Gain at 100 mV, low-current mode
     - 9.02 dB
     - 5.30 dB
     - 7.06 dB
     - 9.06 dB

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
     - 29.5 dB
     - 29.4 dB
     - 30.3 dB
   * - 3.0 mV
     - 24.4 dB
     - 24.0 dB
     - 24.0 dB
     - 24.8 dB

The low-current mode reads within 0.2 dB of these at every offset and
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
lacks. It reads 0.962 to 0.993 in the normal mode, the lowest at ss_hot,
where the falling source node takes the input pair near its saturation
edge, and 1.002 to 1.004 in the low-current mode. The edge factor is what
the buffer's edge passes beyond that tanh edge, 1.009 to 1.027, the most at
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
     - 130 ohm
     - 128 ohm
     - 102 ohm
     - gm_transfer
   * - Knee voltage
     - 75.0 mV
     - 139.7 mV
     - 68.9 mV
     - 63.0 mV
     - gm_transfer
   * - Transconductance at zero input
     - 6.71 mS
     - 5.56 mS
     - 6.55 mS
     - 7.97 mS
     - gm_transfer
   * - Gate level
     - 1.333 V
     - 1.369 V
     - 1.344 V
     - 1.294 V
     - bias_point
   * - Gate swing, differential peak to peak
     - 3.23 V
     - 2.69 V
     - 2.34 V
     - 3.52 V
     - gate_drive
   * - Gate edge, 10 to 90 %
     - 81.4 ps
     - 109.7 ps
     - 100.0 ps
     - 60.0 ps
     - gate_drive
   * - Switch specific current
     - 40.4 uA
     - 58.8 uA
     - 27.3 uA
     - 38.1 uA
     - switch_iv
   * - Switch threshold
     - 0.590 V
     - 0.606 V
     - 0.682 V
     - 0.552 V
     - switch_iv
   * - Switch slope factor
     - 1.150
     - 1.160
     - 1.156
     - 1.148
     - switch_iv
   * - Source node capacitance
     - 705 fF
     - 1140 fF
     - 1076 fF
     - 623 fF
     - source_slew
   * - Switching efficiency
     - 0.983
     - 0.962
     - 0.979
     - 0.993
     - core_model_edge against lo_rate_model
   * - Edge factor
     - 1.009
     - 1.011
     - 1.010
     - 1.027
     - core_lo_rate against core_model_edge
   * - Compliance level
     - 0.599 V
     - 0.699 V
     - 0.549 V
     - 0.534 V
     - compliance
   * - Compliance width
     - 85.4 mV
     - 121.7 mV
     - 77.6 mV
     - 73.4 mV
     - compliance
   * - Compliance droop
     - 0.007 /V
     - 0.009 /V
     - 0.015 /V
     - 0.025 /V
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
     - 6.006 nH
     - 6.035 nH
     - tank_impedance
   * - Series resistance
     - 11.32 ohm
     - 11.32 ohm
     - 11.32 ohm
     - 11.33 ohm
     - tank_impedance
   * - Node capacitance, load excluded
     - 532 fF
     - 593 fF
     - 590 fF
     - 482 fF
     - tank_operating
   * - Node conductance
     - 74 uS
     - 45 uS
     - 54 uS
     - 273 uS
     - tank_operating
   * - Model gain
     - 11.20 dB
     - 7.01 dB
     - 8.69 dB
     - 11.57 dB
     - model run
   * - Transistor gain
     - 11.29 dB
     - 7.15 dB
     - 8.79 dB
     - 11.83 dB
     - mixer run
   * - Difference
     - 0.09 dB
     - 0.14 dB
     - 0.10 dB
     - 0.25 dB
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
     - 0.97 mA
     - 0.94 mA
     - gm_transfer
   * - Degeneration, effective
     - 132 ohm
     - 155 ohm
     - 139 ohm
     - 113 ohm
     - gm_transfer
   * - Knee voltage
     - 73.2 mV
     - 93.9 mV
     - 60.9 mV
     - 61.0 mV
     - gm_transfer
   * - Transconductance at zero input
     - 4.82 mS
     - 4.01 mS
     - 4.94 mS
     - 5.62 mS
     - gm_transfer
   * - Gate level
     - 1.309 V
     - 1.341 V
     - 1.324 V
     - 1.275 V
     - bias_point
   * - Gate swing, differential peak to peak
     - 3.24 V
     - 2.72 V
     - 2.38 V
     - 3.52 V
     - gate_drive
   * - Gate edge, 10 to 90 %
     - 79.7 ps
     - 107.6 ps
     - 97.4 ps
     - 59.2 ps
     - gate_drive
   * - Switch specific current
     - 40.4 uA
     - 54.7 uA
     - 27.2 uA
     - 38.7 uA
     - switch_iv
   * - Switch threshold
     - 0.596 V
     - 0.601 V
     - 0.687 V
     - 0.568 V
     - switch_iv
   * - Switch slope factor
     - 1.145
     - 1.156
     - 1.150
     - 1.135
     - switch_iv
   * - Source node capacitance
     - 653 fF
     - 721 fF
     - 721 fF
     - 607 fF
     - source_slew
   * - Switching efficiency
     - 1.004
     - 1.002
     - 1.004
     - 1.003
     - core_model_edge against lo_rate_model
   * - Edge factor
     - 1.010
     - 1.012
     - 1.011
     - 1.023
     - core_lo_rate against core_model_edge
   * - Compliance level
     - 0.594 V
     - 0.650 V
     - 0.529 V
     - 0.548 V
     - compliance
   * - Compliance width
     - 79.0 mV
     - 93.2 mV
     - 72.4 mV
     - 75.8 mV
     - compliance
   * - Compliance droop
     - 0.025 /V
     - 0.011 /V
     - 0.010 /V
     - 0.035 /V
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
     - 6.003 nH
     - 5.990 nH
     - 5.996 nH
     - 6.025 nH
     - tank_impedance
   * - Series resistance
     - 11.32 ohm
     - 11.31 ohm
     - 11.31 ohm
     - 11.32 ohm
     - tank_impedance
   * - Node capacitance, load excluded
     - 533 fF
     - 598 fF
     - 596 fF
     - 473 fF
     - tank_operating
   * - Node conductance
     - 40 uS
     - -60 uS
     - -21 uS
     - 197 uS
     - tank_operating
   * - Model gain
     - 9.01 dB
     - 5.28 dB
     - 7.03 dB
     - 9.07 dB
     - model run
   * - Transistor gain
     - 9.27 dB
     - 5.40 dB
     - 7.19 dB
     - 9.40 dB
     - mixer run
   * - Difference
     - 0.26 dB
     - 0.13 dB
     - 0.16 dB
     - 0.33 dB
     - 


Layout
------

.. image:: mixer_core_layout.png

The drawn core measures 150 um by 168.5 um. From the bottom it holds the
tail, two rows of degeneration resistors, two rows of the input pair in
common centroid, and the switch quad with its crossing and landings at the top.

.. image:: lo_buffer_layout.png

The drawn LO buffer measures 103.7 um by 112.0 um. Its two chains are
mirror images about the axis, stage 1 at the top by the LO pins, with the
cross-coupled pairs and the power-down pulls on the axis. The coupling
capacitors stand upright at the bottom edge, gate plates toward the core,
and their bottom plates stay 12.46 um either side of the axis, clear of the
core's output exits at 15 um. The gate resistors stand above them, joined
by gate_cm. On its own it holds the gate skew to 2.95 ps at worst over the
corners (``signoff run signoff/lo_buffer.toml``).

.. image:: bias_layout.png

The drawn bias measures 73.56 um by 97 um and sits beside the core. The
sensing resistors run up the core's side, interleaved in four segments a
side. The diodes, the replica tail and the mirror leg share one row of
7.62 um fingers with both diodes centred, the PMOS mirror is 12 and 18
fingers in common centroid, and the MIMs line the outer edge. On its own it
keeps vdd less gate_cm at 0.251 V at worst against 0.20 V (``signoff run
signoff/bias.toml``).
