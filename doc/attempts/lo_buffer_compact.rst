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
