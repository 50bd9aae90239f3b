Gate skew of the drawn LO buffer at the crossings
=================================================

The locked row buffer_skew holds the gate skew to 5 ps at the four corners.
Row M3 of the design review also asks for it at the four crossings of
``make crossings``, and this record keeps the attempts to meet it there on
the drawn buffer. Each figure is the block bench on the buffer's extraction,
rising and falling crossing skews of lo_gp against lo_gn in ps (``make -j3
crossing-lo_buffer-N``, crossings 1 to 4 being ss_cold+vdd=1.98,
ff_cold+vdd=1.62+temp=125, ss_hot+res=low+cap=low and
ff_cold+res=high+cap=high), and the corners from ``signoff run
signoff/lo_buffer.toml``.

Attempt 1: retrim of the stages and pairs
-----------------------------------------

The first drawing spread every device with its own guard ring over about
30 um a chain and joined the chain nodes by metal3 tracks across it. Its
extraction loads gp1 with 15.0 fF (7.7 fF of it to the substrate), gp2 with
10.8 fF and gp3 with 50 fF, against the 2 to 3 fF that the schematic's
estimates held. With the sizes trimmed on those estimates the skew on the
extraction was 11.4, 28.1, 56.0 and 12.7 ps at tt, ss_hot, ss_cold and
ff_cold.

The stages were retrimmed from sensitivities taken at the four corners with
the gating in place (xn1 1.58 to 1.73 um, xp1 2.975 to 3.76 um, xn2 1.545
to 1.52 um, xp2 3.76 to 3.65 um; the pairs moved the skew by under 0.2 ps and
kept their sizes). The corners then read 2.63, 1.93, 2.43 and 2.95 ps and the
configuration passes, but the crossings read:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Rising (ps)
     - Falling (ps)
   * - 1
     - 0.62
     - 0.67
   * - 2
     - -6.57
     - 7.42
   * - 3
     - 2.59
     - -1.73
   * - 4
     - 3.54
     - -2.19

A minimax search over all five stage devices and four pair devices at the
eight conditions predicted 4.5 ps at best, and its point simulated at 5.5 ps
(crossing 2) and 4.0 ps (ff_cold). The larger xp1 that holds ss_cold widens
the gap between crossing 2 and ff_cold. Scaling the wiring capacitance of
gp1, gn1, gp2 and gn2 in the extracted netlist to 30 % with the schematic's
first sizes put all eight conditions between -1.7 and 5.0 ps, and 50 % was
not enough, so the wiring itself has to shrink.

Attempt 2: chain tracks moved toward their driving rows
-------------------------------------------------------

The gp1, gn1, gp2 and gn2 tracks were moved to the edge of their channel
nearest the row that drives them, so that the drain drops no longer cross
the vss, vddl and vdd tracks, and in a second step the stage 1
cross-coupling jumper was moved from 6.1 um to 1.0 um off the axis (about
17 um to 12 um of track a side). Both drawings passed DRC and LVS.

.. list-table:: Extracted wiring capacitance, total / to vss (fF)
   :header-rows: 1

   * - Node
     - Attempt 1
     - Tracks moved
     - Tracks and jumper moved
   * - gp1
     - 15.0 / 7.7
     - 13.7 / 5.9
     - 12.7 / 5.7
   * - gp2
     - 10.8 / 5.2
     - 10.3 / 4.2
     - 10.3 / 4.2
   * - gp3
     - 50.0 / 18.0
     - 50.0 / 18.5
     - 50.0 / 18.6

The wiring fell by 10 to 15 %, against the 70 % that the scaling run asks
for. With attempt 1's sizes, which were trimmed on the heavier wiring, the
skew went the wrong way: crossing 2 read -6.84 / 8.31 ps and -8.05 /
9.13 ps, and the second drawing also took ss_cold to 8.51 ps, so that
``signoff run signoff/lo_buffer.toml`` failed at 7.6 ps. Neither drawing was
kept. The rising and falling skews at crossing 2 have opposite signs and
match the chains' duty error (lo_gp high for 51.7 % of the period, about
7 ps), so the miss is a rise and fall imbalance that both chains share,
not a delay difference between them. Every device of this drawing carries
its own guard ring and drops to metal3 tracks beside the supply tracks, so
moving tracks cannot reach 4 to 5 fF a node. That takes a compact drawing,
each stage's nfet and pfet strapped side by side with the pairs and pulls
beside them on shared taps.

Attempt 3: larger first and second stages
-----------------------------------------

Larger stage 1 and stage 2 devices make the fixed wiring a smaller part of
each node's load. Their widths were scaled by 1.5 in attempt 1's extracted
netlist (xn1 2.595, xp1 5.64, xn2 2.28, xp2 5.475 um), the wiring left as
drawn, and the block bench run on it (``make block-lo_buffer CORNER=CORNER
DRAWN=lo_buffer`` on the edited netlist):

.. list-table::
   :header-rows: 1

   * - Condition
     - Rising (ps)
     - Falling (ps)
     - Duty of lo_gp
   * - crossing 2
     - -4.90
     - 6.00
     - 0.513
   * - ff_cold
     - 4.66
     - -3.69
     - 0.490
   * - ss_cold
     - 6.54
     - -5.21
     - 0.486

The duty still spreads by 2.7 % of the period between crossing 2 and
ss_cold, and the rising skew by 11.4 ps from one end to the other, so a
retrim that moves every condition alike cannot bring both ends under 5 ps.
The scaling was not drawn.

Where it stands
---------------

The drawing of attempt 1 stays. It meets buffer_skew at the four corners
(2.95 ps at worst, ff_cold) and misses 5 ps only at crossing 2, at 7.42 ps.
The row lo_buffer_crossing in signoff/pending holds that figure. The next
step is the compact drawing of attempt 2's conclusion, retrimmed from the
schematic's first sizes, since its wiring would sit close to the estimates
on which they were trimmed.

Outcome
-------

The buffer was then redrawn compact, each stage an inverter across the well
edge with its node on a short metal2 bar, and retrimmed on that extraction
(doc/attempts/lo_buffer_compact.rst). Its skew reads 0.26, 2.69, 2.21 and
4.35 ps at crossings 1 to 4, so the crossing that this record could not
close holds 5 ps.
