Shared duty error of the compact LO buffer
==========================================

The compact drawing of the LO buffer is retrimmed so that the duty error
that both gates share, (duty of lo_gp high + duty of lo_gn high) / 2 - 50 %,
stays within 0.5 % at the four corners and the four crossings, while
buffer_skew holds 5 ps, every chain node swings within 10 % of its rails at
ss_cold with a 45 % LO and 125 ps edges, and the LO bin of lo_gp less lo_gn
at 45 % keeps at least 0.93 of its value at 50 % at ss_cold and ss_hot. This
record keeps the attempts at the duty target.

Each figure comes from buffer_skew's circuit (benches/buffer_skew.sp, the
quad's gate load and the buffer's own gate resistors) on signoff's extraction
of the buffer, with the kit's sections for each condition from
scripts/corner.tcl, reading each gate's duty at half swing over 20 periods
after 20 ns. The crossings are numbered as in ``make crossings``: 1
ss_cold+vdd=1.98, 2 ff_cold+vdd=1.62+temp=125, 3 ss_hot+res=low+cap=low and
4 ff_cold+res=high+cap=high. Duty errors are in % of the period, and 1 % is
about 4.2 ps of rising and falling skew of opposite signs.

Attempt 1: the schematic's first sizes
--------------------------------------

The compact drawing was first built with the schematic's first sizes (xn1
1.58, xp1 2.98, xn2 1.54, xp2 3.76, xn3 7.15, xp3 21.15 um as three fingers,
pairs 0.42 / 0.76 and 1.96 / 3.39 um). Its wiring is 4.6 to 4.8 fF on gp1,
gn1, gp2 and gn2, close to the estimates on which those sizes were trimmed.

.. list-table::
   :header-rows: 1

   * - Condition
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - 1
     - 2
     - 3
     - 4
   * - Shared duty error (%)
     - -0.19
     - -1.30
     - -0.48
     - -1.16
     - -0.27
     - +0.22
     - -1.42
     - -1.20

The skew reached 6.4 ps at crossing 3. At ss_cold with the 45 % LO, gp2 did
not fall below 0.19 V, gn2 stayed under 1.37 V and gp3 under 1.04 V, and the
LO bin kept 0.82 of its 50 % value (0.90 at ss_hot). The schematic itself,
without any wiring, only just swings gn2 to 1.44 V there against the 1.45 V
needed, so stage 2 at a fan-out of 5 is too slow for the short half period,
whatever the drawing.

Attempt 2: a retrim from sensitivities
--------------------------------------

Each of the ten sizes was moved by 20 % in turn, and the sizes that keep the
duty error smallest at all eight conditions were sought in the linear model,
with the 45 % swing and the LO bin as constraints. The model's best point
left 0.95 % at crossing 2 against -0.92 % at ff_cold. The duty error at the
two fast conditions, ff at 1.98 V and -40 C and ff at 1.62 V and 125 C, moves
the same way for every size, by amounts within a factor of 2 of each other,
so their difference of about 1.4 % cannot be trimmed out.

The stage delays at the first sizes show where that difference comes from
(rising path delay less falling path delay of each stage, in ps):

.. list-table::
   :header-rows: 1

   * - Condition
     - Stage 1
     - Stage 2
     - Stage 3
     - Sum, with the coupling
   * - ff_cold
     - 14.1
     - -9.8
     - 1.3
     - 4.9
   * - crossing 2
     - 9.4
     - 9.7
     - -19.6
     - -1.0

Stages 2 and 3 swing by about 20 ps between the two conditions and cancel to
1.3 ps, and stage 1, whose threshold against the LO's half swing moves with
the supply and temperature, adds 4.6 ps. The model's point, simulated with
stage 3's pfet as two fingers of 7 um (xn1 2.53, xp1 3.52, xn2 1.62, xp2
3.19, xn3 5.51, xp3 14.0, pairs 0.42 / 1.06 and 2.46 / 2.03 um), read -0.74 %
at ff_cold and +1.48 % at crossing 2, and gp3 still reached only 1.27 V at
ss_cold with the 45 % LO.

Attempt 3: a second linearisation
---------------------------------

The sensitivities were taken again about attempt 2's point with 12 % steps,
which keeps most sizes inside their model bins. The model's best point now
left ±0.7 %. Two points were simulated, and the second was drawn, with
stage 3's pfet as two fingers of 10.29 um (xn1 2.56, xp1 4.64, xn2 2.01, xp2
4.68, xn3 7.48, xp3 20.58 um, pairs 0.47 / 1.61 and 1.84 / 1.82 um). On its
own extraction:

.. list-table::
   :header-rows: 1

   * - Condition
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - 1
     - 2
     - 3
     - 4
   * - Shared duty error (%)
     - +0.10
     - -0.36
     - -0.52
     - -0.98
     - 0.00
     - +0.57
     - -0.44
     - -1.02
   * - buffer_skew (ps)
     - 0.60
     - 1.70
     - 2.44
     - 4.25
     - 0.13
     - 2.62
     - 2.15
     - 4.35

Every chain node now swings within 10 % of its rails at ss_cold with the
45 % LO (the closest, gn2, peaks at 1.485 V against the 1.445 V needed), and
the LO bin keeps 0.971 of its 50 % value at ss_cold and 0.970 at ss_hot.

Where it stands
---------------

The drawn sizes meet buffer_skew at the four corners and the four crossings
(4.35 ps at worst, crossing 4) and the 45 % swing and LO bin targets, and
miss the 0.5 % duty target at ss_cold (-0.52 %), ff_cold (-0.98 %), crossing
2 (+0.57 %) and crossing 4 (-1.02 %). The remaining error is the spread
between the two fast conditions, which sizing moves as a whole and does not
shrink. The duty-cycle correction that the plan allows as a lever for the
quad's voltage would also remove it, since it holds both gates at 50 %
whatever the chain does.

Wiring of the stage 1 and stage 2 nodes
---------------------------------------

With the sizes of attempt 3, the wiring of gp1, gn1, gp2 and gn2 must come
to at most 4 fF each, read as the sum of every capacitor on the net in
signoff's extraction. The sizes were kept, and three changes were made to the
drawing of rows 1 and 2. The figures are in fF.

.. list-table::
   :header-rows: 1

   * - Drawing
     - gp1
     - gn1
     - gp2
     - gn2
   * - Attempt 3's drawing
     - 5.43
     - 5.63
     - 4.50
     - 4.50
   * - Wiring 1: drain metal at the bar only
     - 4.50
     - 4.70
     - 3.86
     - 3.86
   * - Wiring 2: sources clear of the bar, one pair crossing
     - 4.14
     - 4.22
     - 3.73
     - 3.73
   * - Wiring 3: one en_b stack for rows 1 and 2
     - 4.10
     - 4.18
     - 3.72
     - 3.72

In wiring 1, the generator drew metal1 over the whole length of every drain
and source strip, so each node's drain metal ran beside a vss or vddl strip
0.21 um away. With the drain strips of rows 1 and 2 contacted only at the
bar, most of the 0.9 fF came off vddl and vss, but the drain current would
then run along the li strip, about 340 ohm end to end on the stage PMOS
(some 110 ohm in effect, since the current enters all along it). The
capacitance-only extraction cannot see that resistance, and it would slow
every rising edge of the chain, which is the shared duty error itself. So
wiring 1 is not kept, and the drains keep metal1 over their whole strip.

In wiring 2, each source's metal1 stops 0.5 um short of the bar, and the
short devices (the pulls and the stage 1 pair's NMOS) take their source out
on li past the far end of the diffusion, so the bar crosses no supply metal.
That took 0.18 fF off gp1. The stage 1 pair's crossing, where gn1 on metal3
lay over gp1 on metal2 for about 1.3 um, was redrawn as one crossing at right
angles. gp1 runs across the axis on metal1 along the lo_gn pair's gate strap,
and gn1 passes under it on metal2 below the row. That only moved gp1 to gn1
from 0.60 to 0.55 fF, so most of that coupling is in the pair devices
themselves.

In wiring 3, the en_b via stacks of rows 1 and 2 sat 0.12 um from the node
bars. They are replaced by one stack halfway between the two pulls' gates,
which took 0.05 fF off en_b.

The drawing kept is wiring 2 and 3 with the drains' full metal1, and it
reads 4.99, 5.08, 4.35 and 4.35 fF on gp1, gn1, gp2 and gn2, so the budget
is missed by 0.35 to 1.08 fF. What is left is spread thinly over the
fringe of about 12 um of node wiring, the drain metal beside the supply
strips and the gate heads of the devices that each node drives. A further
cut needs shorter bars, so the rows would have to be drawn closer together.

The drawing kept still meets buffer_skew and buffer_duty (``signoff run
signoff/lo_buffer.toml`` and ``signoff sim signoff/lo_buffer.toml
buffer_duty buffer_skew --corner CORNER --samples 0`` with the crossing's
``--at`` settings, crossings 3 and 4 from ``make crossing-lo_buffer-3
crossing-lo_buffer-4``, the larger of the rising and falling skews;
buffer_duty with its own 125 ps edges, which the block bench behind
crossings 3 and 4 does not run). The shared duty error is at 50 % LO with
the nominal 62.5 ps edges (buffer_duty's reference with ``--at edge=62.5p``,
and the block bench at crossings 3 and 4):

.. list-table::
   :header-rows: 1

   * - Condition
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - 1
     - 2
     - 3
     - 4
   * - buffer_skew (ps)
     - 0.74
     - 1.26
     - 1.71
     - 3.98
     - 0.26
     - 2.69
     - 2.21
     - 4.35
   * - buffer_duty
     - 0.985
     - 0.971
     - 0.972
     - 0.987
     - 0.986
     - 0.984
     -
     -
   * - Shared duty error (%)
     - +0.16
     - -0.29
     - -0.40
     - -0.93
     - +0.06
     - +0.62
     - -0.50
     - -1.04

At ss_cold with the 45 % LO and 125 ps edges, every chain node still swings
within 10 % of its rails in each of the 24 periods from 20 to 30 ns (vddl
1.599 V at least, so 1.439 V is needed). The lowest high level is gn2's, at
1.489 V, and the highest low level gp2's, at 0.012 V. At ss_hot they are
1.497 V and 0.098 V.
