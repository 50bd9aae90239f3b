Design failures
===============

Each failure met while designing the mixer, with its cause and fix.

Transconductor compressed below 200 mV
   The first cut (40 ohm a leg, 4 mA tail) compressed by 1 dB at about
   210 mV peak differential at ss_hot, with 12 dB of gain, in the core bench
   with ideal gate drive. The pair's linear range (tail current times
   degeneration) was too small, and the output swing at that gain ran the quad
   drains into the source nodes. We doubled the degeneration to 80 ohm a leg
   and cut the tail to 3 mA, which keeps the drop across the degeneration at
   0.12 V. Gain at 300 mV fell by 0.75 dB instead of 2.1 dB, and the small-signal
   gain at ss_hot went from 12.0 to 8.4 dB (make block-core CORNER=ss_hot, with
   gate_cm = 1.3 V and if_amp stepped from 0.05 to 0.3 V).

Tail wider than the model bins
   ngspice stopped with "could not find a valid modelname" for the 1,200 um tail
   in one instance. The kit's nfet_01v8 bins end at W = 1,010 um. The tail is now
   two instances of 450 um.

Tank peaked at 2.47 GHz
   With a 15 x 15 um MIM the output node held 691 fF and the tank peaked at
   2.471 GHz at tt. The MIM is 15.48 x 15.48 um now, and the tank peaks at
   2.420 GHz with 721 fF on the node (make block-tank CORNER=tt).

Replica gate level out of headroom at ss_hot
   The first bias cut took the replica switch as one 1 um finger at the crossing
   density of a real switch. Narrow-width Vth put gate_cm at 1.44 V at ss_hot,
   leaving the PMOS source that feeds it 0.104 V of Vsd above Vdsat. A 1.5 um
   replica finger at 25 uA/um gives 1.37 V and 0.176 V of margin at ss_hot,
   0.227 V at ss_cold (make block-bias at both corners). Conversion gain moves
   by less than 0.15 dB over gate_cm from 1.2 to 1.5 V.

LO buffer gate skew drifted over the corners
   The first sizings of the three-stage chains kept the gate crossings aligned at
   tt but moved them apart by 12 to 20 ps between ss_hot and ss_cold, because the
   weak PMOS at 1.62 V and -40 C shifts each stage's rise and fall delays by 15 to
   40 ps. Stage 2 enters the skew with the opposite sign to stages 1 and 3, so it
   is now loaded hard (fan-out about 5) until its drift cancels theirs. The skew
   stays within 3 ps at every corner (make block-lo_buffer at tt, ss_hot, ss_cold
   and ff_cold). With mismatch on at tt its sigma is about 1.6 ps, and the worst of
   12 seeds reached 5.1 ps.

Reference diode behind a series resistor
   The first bias cut joined the iref pin to the tail_g line through 1 kohm that
   carried the reference current, which cost 0.1 V of the reference's compliance.
   The diode's drain is now on iref and its gate on tail_g, with the resistor
   between them, so it carries no DC and only filters the tail line with its MIM.

Via procedure short of metal3 around via2
   The first build of the drawn core had 64 Magic DRC errors (met3.4, metal3
   overlap of via2) at the resistor feet. The via procedure widened metal3
   only across the via, so a via as wide as its metal3 line lost the 0.065 um
   enclosure on two sides. It now grows each metal by the kit's own amounts,
   metal3 by 0.025 um all round and 0.05 um along the via. Magic's full DRC
   went from 64 errors to none (development DRC run of layout/mixer_core.tcl).

LO via stacks under the metal3 minimum area
   The via stacks that take lo_gp and lo_gn from metal4 down to metal1 left
   metal3 pads of 0.125 um2, under the 0.24 um2 minimum (met3.6, six errors).
   The stacks are 0.5 um square now, and Magic's full DRC found none.

Core coupling bench lost its first line
   The first core_coupling deck failed at every corner with "no such
   variable", because each ac analysis opens a new plot and the lo_gp result
   stayed in the first one. The bench now carries it as a variable
   (signoff sim signoff/core.toml core_coupling --corner tt).

Core coupling bench summed the two lines
   The bench took the larger magnitude with compose, which read the two values
   "-0.1 -0.3" as one expression, -0.4. A stand-in core with -0.10 and
   -0.30 fF gave 0.40 fF instead of 0.30 fF (tclsh tests/core_coupling.tcl).
   The larger magnitude is now ``(a + b + |a - b|) / 2`` of the two magnitudes, and
   the test reads 0.30 fF.

lo_gp landing too long
   Landings set by linear interpolation between two extracted lengths left
   lo_gp at -0.028 fF and lo_gn at 0.00003 fF at tt, because the stub's end
   and via add coupling that the interpolation did not carry. The lo_gp
   landing went from 1.245 to 1.02 um, and lo_gp reads -0.0025 fF
   (signoff sim signoff/core.toml core_coupling --corner tt).

LO buffer gate skew at fast, hot and low supply
   At ff_cold+vdd=1.62+temp=125 (ff, 1.62 V, 125 C) the gate skew of the LO
   buffer reached 4.99 ps, against at most 2.8 ps at the four corners, and it
   read 3.08 ps at ff_cold+res=high+cap=high (make -j3 crossings, lo_buffer
   bench). Four more points of the range gave 4.41 ps at ff, 1.62 V and -40 C
   and 4.65 ps at ff, 1.98 V and 125 C (make block-lo_buffer
   CORNER=ff_cold+vdd=1.62 and CORNER=ff_cold+temp=125). The three stages had
   been trimmed so that their rise and fall drifts cancel at the corners, and
   the cancellation does not carry over to the rest of the range. Stage 1
   drifts the most, because it switches on the slow LO edges and its threshold
   moves with the P/N strength ratio. We added a weak cross-coupled pair after
   stage 1, like the one at stage 3, set the stage 3 pair to a quarter of its
   stage, and retrimmed the stages for the least skew over twelve points (the
   four corners, the four crossings, ss_hot+vdd=1.98, ff_cold+vdd=1.62,
   ff_cold+temp=125 and tt+temp=125+vdd=1.62). Stage 1 is now 1.7 and 3.06 um,
   stage 2 1.63 and 4.15 um, stage 3 6.95 and 23.25 um. The skew at
   ff_cold+vdd=1.62+temp=125 is 3.08 ps (make -j3 crossings), and no point of
   the twelve exceeds 3.08 ps. Swing and current barely moved (1.45 V and
   1.25 mA there). Over 12 mismatch seeds at tt the skew sigma fell from 1.8 to
   1.2 ps (the block bench with MC_MM_SWITCH=1 and rndseed 1 to 12).

Model tank loaded by a quad at rest
   The first model_cg took the tank's node conductance from an ac run with
   both quad gates at their common level. The transconductor then sits in
   triode below source nodes at about 0.55 V, the core loads each output with
   about 0.42 mS, and the model read 2.6 dB below the transistors at tt
   (``signoff sim signoff/mixer.toml model_cg --corner tt``). Holding the quad
   in one state still read 0.42 mS. The loading that counts is that of a
   commutating core, so the tank is now read in operation (below).

Model tank read with one test tone
   A small test current at the upper sideband, injected into the tanks of a
   commutating core with no IF, read 0.13 mS of core loading at tt and put
   the model within 0.15 dB there, but read 0.30 mS at ff_cold, where the
   model fell 1.04 dB below the transistors. A lone tone at the upper
   sideband reaches the source nodes at 20 MHz without the lower sideband
   that always comes with it in the mixer, so it misses half of the path
   back through the quad. Taking the tank with the IF held at a DC step, so
   that both sidebands fall on the LO in step, was worse (1.28 dB at tt,
   2.23 dB at ff_cold), because the source nodes then feed back at DC,
   where their capacitance no longer shunts them. The tank is now read on
   the core driving its own tanks and the next-stage load with the 20 MHz
   IF, against the commutated current that the held-output run gives, and
   the model lands within 0.21 dB at every corner.

Static switching law swept at the crossing level
   The first switching sweep moved the two gates about their common level.
   With both gates at 1.33 V the source nodes fall to about 0.55 V, the input
   pair leaves saturation, and the current split came out S-shaped with a
   tanh width of 0.48 V. The gates are now swept about their high level,
   where an on switch holds the source nodes, and the width reads 0.29 V at
   tt.

Switching efficiency taken against the wrong IF current
   The efficiency was first the LO-rate current over the static law scaled
   by the full value of the tanh fit, which a least-squares tanh puts 7 %
   above the real switched current, so the model read 0.76 dB low at tt.
   It is now taken against the model's own transconductor law at the same IF
   step.

Supply header leaked 0.59 uA in power-down at ss_hot
   The first LO buffer header was a 400 um standard-Vt pfet at minimum
   length. Off, with vdd across it at 125 C, it leaked 0.59 uA of the
   0.62 uA that the mixer drew from vdd in power-down, too near the 1 uA of
   pd_current. A standard-Vt header at 0.25 um length would leak 0.5 nA
   but needs 1.9 times the on-resistance for its width. The header is now a
   high-Vt pfet at 0.15 um, which leaks 0.7 nA alone and keeps its
   on-resistance within 1.4 times. The power-down current at ss_hot went
   from 0.62 uA (DC operating point of the schematic) to 0.033 uA
   (``signoff sim signoff/mixer.toml mixer_pd --corner ss_hot --samples 0``).

Power-down current read below zero
   The first mixer_pd read -0.053 uA at ff_cold on the schematic, although
   the DC operating point of the same power-down state draws 0.015 uA. The
   running LO moves about 10 uA peak of displacement current through the
   LO buffer's first stage into vdd, and at the default reltol the
   integration of those currents over the window leaves a residue larger
   than the leakage. With reltol at 1e-5 the same run reads 0.0153 uA,
   within 0.1 % of the operating point. The leakage at the other corners is
   a few nA, so they can still print a few nA below zero.

Gate skew moved by the supply header
   With every PMOS of the LO buffer on the power-down header's vddl, the
   gate skew at ss_hot went from 2.57 ps to 7.71 ps with a 100 um header and
   one 30 um MIM on vddl (make block-lo_buffer CORNER=ss_hot). Each stage 3
   edge draws about 20 mA for some 50 ps, and the drop across the header
   slows every rising edge, most at the slow, hot corner where the header
   is weakest. A 400 um header with two 30 um MIMs brought it to 4.57 ps,
   and 4.84 ps at ss_hot+res=low+cap=low. The three stages and both pairs
   were then retrimmed together with the header in place (stage 1 1.58 and
   2.975 um, stage 2 1.545 and 3.76 um, stage 3 7.15 and 21.15 um, pairs
   0.42 and 0.76 um and 1.96 and 3.385 um). The larger skew over the four
   corners and the four crossings went from 4.84 ps to 2.99 ps
   (make block-lo_buffer at each corner, make -j3 crossings). About 3 ps is
   the floor of this topology: every width moves the eight conditions in
   nearly the same proportions, and the sizes before the gating gave
   3.25 ps at the same eight.

Transconductor law limited above its tail
   The first model's transconductor law, i = limit tanh(Gm v / limit),
   fitted its limit at 3.47 to 4.29 mA over the corners, above the 2.72 to
   2.80 mA of the tail that the pair steers (``signoff sim
   signoff/mixer.toml model_cg --samples 0``). A degenerated pair stays
   linear longer than a tanh and then stops hard at its tail current, and
   least squares lifts the tanh's limit to follow the linear part. The law
   is now the degenerated pair's own, v = R i + Vk atanh(i / I), whose limit
   is the tail current I. On the same gm_transfer sweep at tt its residual
   is 16 uA rms against the tanh's 68 uA, and its knee of 75 mV and 122 ohm
   are 2 n kT/q and n times the 80 ohm leg with n = 1.45.

Static switching law short of the quad at the LO rate
   The first model commutated with a static tanh law from a DC sweep of the
   gates and needed a switching efficiency of 1.19 to 1.28 to pass the
   core's LO-rate current (core_lo_rate), although a commutator without
   memory passes at most the square wave's share. In the LO-rate run at tt
   (core_lo_rate, which records core a's source nodes) each switch cuts off
   for about 35 ps around every crossing: its gate falls below the source
   node plus its threshold, while the source node, which holds about
   0.69 pF, can only fall at its side's current over that capacitance (about
   2 V/ns against 20 to 30 V/ns at the gate). Both switches of a side stay
   off until the rising gate catches up, the IF current charges the source
   node meanwhile, and the switch that turns on delivers it after the edge.
   The charge moves from the edges toward the middle of each half period,
   which lifts the LO-rate current by about 23 %. The model now holds each
   source node with its capacitance, taken from its slew with both switches
   off (source_slew), and EKV switches fitted in place in the core
   (switch_iv). Under the same gate drive the transistors pass 0.968 to
   1.002 times the model's LO-rate current over the corners and modes
   (``signoff sim signoff/mixer.toml model_cg --corner CORNER --samples 0``,
   lo_rate_model against core_model_edge).

Model gate edge as a trapezoid
   Once the switches cut off in the law, the commutated current follows the
   shape of the gate edges near their tops. The first fit in the
   low-current mode drove the block runs and the model with trapezoid edges
   of the buffer's swing and 10 to 90 % time, and the model read 0.52 dB
   below the transistors at ff_cold (``signoff sim signoff/mixer.toml
   model_cg --corner ff_cold --samples 0``). The buffer's edge leaves its
   level earlier and reaches the next one later than a trapezoid. The block
   runs at the LO rate now repeat the buffer's own recorded gate period,
   and the model's edges follow a tanh in time with the same 10 to 90 %
   time. What the buffer's edge still passes beyond the model's is the edge
   factor, 1.007 to 1.025, taken from the transistors on both drives. The
   error at ff_cold in the low-current mode went from 0.52 dB to 0.23 dB.

Gate waveform repeated as a piecewise-linear source
   The first repeated gate period was a piecewise-linear source with 200
   points a period, and ngspice stopped at every point: core_lo_rate took
   76 s instead of 21 s at tt, compliance 180 s instead of 44 s and
   tank_operating 174 s instead of 51 s. The gates are now sums of 24
   harmonics in a behavioural source, which set no breakpoints. The
   tank_operating window then lost its first point at 5 ns, which left the
   IF window one point short of a period, so it is saved from 4.9 ns.

Gate voltage as a variable under ddt() in OpenVAF
   With the model's gate voltage kept as a variable, a tanh of the edge's
   ramp node, out_n rang between 0.5 and 3.1 V at the LO rate in the model's
   mixer run at tt, while out_p stayed within 0.3 V of the supply. The only
   term that took the time derivative of that variable was the coupling
   imbalance, and the ringing stayed with that coefficient set to zero. The
   gate voltage is now an internal node set by a voltage contribution, and
   ddt() acts on the node, as in the first model. Both outputs then swing
   by about 0.25 V.

Tank fit refused at ss_hot in the low-current mode
   The tank fit failed at ss_hot with lp high, since the node conductance
   came out at -10.8 uS and the check refused any conductance below -1 uS
   (``signoff sim signoff/mixer.toml model_cg --corner ss_hot --samples
   0``). The node conductance is the commutating core's loading, and the
   sidebands that return through the quad can make it slightly negative,
   while the coil's own loss is about 1.4 mS at the sideband. The check now
   requires the tank as a whole to lose power at the sideband, and the
   model carries the conductance as it comes (-14.1 uS there, with the
   model 0.08 dB from the transistors).

Bias devices that the generators do not draw
   bias.sp held a 31.5 um MIM, which the kit's generator silently draws at
   its 30 um limit (1.82 pF against 2.01 pF), and a 2 um res_high_po, a
   width that no generator draws, so the drawn bias would have failed LVS.
   The gate level's capacitor is now two 22.2 um MIMs (1.998 pF) and the
   reference filter a res_high_po_2p85 of 7.63 um (1.012 kohm at tt, as
   before). mixer_tran moved by at most 0.006 dB at the four corners
   (``signoff sim signoff/mixer.toml mixer_tran --corner CORNER --samples
   0``).

Wake-up row wider than its bench
   The wake_up row allowed 1000 ns, but mixer_wake's 350 ns window must end
   on 20 ns held settled, so it can show at most 328 ns, and a legal 500 ns
   wake-up would have failed as unsettled. The row now holds 320 ns. The
   slowest corner, ss_cold, wakes in 277 ns (``signoff sim
   signoff/mixer.toml mixer_wake --corner ss_cold --samples 0``).

LO started while enabled
   With en high and the LO standing still, each coupling capacitor restores
   to a rail on its buffer side, so the LO's first edges reach the gates
   whole. lo_gp rises to 3.03 V and the quad sees 2.45 V for up to 9.1 ns at
   ff_cold and 2.45 V at tt (``make -j2 lo-start``), against the 1.98 V that
   its rows hold. No circuit can react before the first edge, so the
   datasheet requires the LO to run before en rises and never to start
   while en is high, and en to fall before the LO stops. Inside that
   sequence the quad stays at 1.93 V at ff_cold (mixer_wake, mixer_lo_stop).

Transient window one point short at 5 ps
   With the window at 5 ps and 40 ns of settling, ``make -j3 conditions``
   failed at 46 % and 52 % LO duty at tt and ss_hot: ngspice kept its first
   point 0.5 ps after the start of the window, so the measurement found the
   IF period one point short and refused it. ngspice need not keep a point
   exactly at the start of saving, and the same record at 2 ps and 60 ns had
   failed nowhere. The window is now saved from 0.1 ns before its start, and
   mixer_tran reads the same figures at tt to the last digit (``signoff sim
   signoff/mixer.toml mixer_tran --corner tt --samples 0``).

Bias diode outside the tail's width bin
   The first drawn bias made the reference diode, the second diode, the
   replica tail and the mirror leg from one 4.15 um finger (8, 8, 6 and 3
   fingers). The core's tail is 30 um fingers, and the kit's nfet_01v8
   takes its corner shift from the width bin, so the tail current moved
   against the single 30 um diode by -1.9 % at ss_hot, +8.3 % at ss_cold
   and +1.9 % at ff_cold (``make block-bias CORNER=CORNER``). A 3.75 um
   unit gave +12 % at tt. The unit is now 7.62 um, in the tail's own 7 to
   100 um bin (4, 4 and 3 fingers, and the mirror leg at one finger, 25 uA,
   with the PMOS mirror at 12:18), and the tail current stays within
   -0.2 %, +0.8 %, +1.3 % and -1.4 % at tt, ss_hot, ss_cold and ff_cold.

End dummies on a drain
   A device with an odd finger count in the bias's shared-source array has
   its lone finger at the end of the row, so the dummy beside it shares that
   finger's drain. netgen keeps such a dummy, and LVS of the drawn bias
   failed with one nfet more in the layout than in the schematic. Each of
   the two end dummies is now in bias.sp (xmn_dummy on pmos_gate,
   xmrt_dummy on replica_tail, both strips on the drain and the gate on
   vss), and LVS passes (``signoff run signoff/bias.toml``).

Drawn LO buffer's skew on its own wiring
   On the drawn buffer's extraction, the sizes trimmed on the schematic's
   wire-load estimates gave a gate skew of 11.4, 28.1, 56.0 and 12.7 ps at
   tt, ss_hot, ss_cold and ff_cold. The wiring loads gp1 with 15 fF, gp2
   with 11 fF and gp3 with 50 fF, against the 2 to 3 fF of the estimates.
   Stages 1 and 2 were retrimmed on the extraction (xn1 1.73, xp1 3.76, xn2
   1.52 and xp2 3.65 um), and buffer_skew reads 2.63, 1.93, 2.43 and
   2.95 ps (``signoff run signoff/lo_buffer.toml``). The fast, hot,
   low-supply crossing still reads 7.42 ps (doc/attempts/lo_buffer_crossing.rst).

Low-current supply over its row on the drawn buffer
   mixer_lp at tt drew 3.297 mA against the 3.0 mA of lp_supply_current,
   where the schematics had drawn 2.915 mA. The drawn buffer's wiring adds
   about 44 fF a chain that the LO charges every cycle, 0.38 mA at 1.8 V
   and 2.4 GHz (its own bench reads 1.70 mA against 1.31 mA on the
   estimates, ``make block-lo_buffer CORNER=tt DRAWN=lo_buffer``). The low-current
   mode now switches in two more diode units, eight fingers beside the
   first four, so its tail runs at a third of the normal one. mixer_lp reads
   2.811 mA at tt, and its gain at ss_hot falls from 6.4 dB to 5.4 dB
   (``signoff sim signoff/mixer.toml mixer_lp --corner CORNER --samples 0``).

Wake-up past its window on the drawn buffer
   mixer_wake at ss_cold gave no figure: the gate swing was still settling
   9.6 ns before the end of the 350 ns window, where the schematics had
   settled at 277 ns. The drawn buffer draws 0.38 mA more, so its header
   must turn further on before the swing settles, and every corner woke
   about a quarter later (tt 201 ns, ss_hot 303 ns). The soft-start
   resistor is now 50 kohm instead of 100 kohm, still an order above the
   coupling capacitors' DC restore. The wake-up reads 108, 206, 273 and
   74 ns at tt, ss_hot, ss_cold and ff_cold (``signoff sim
   signoff/mixer.toml mixer_wake --corner CORNER --samples 0``).

LO duty range narrowed by the drawn buffer
   ``make -j3 conditions`` on the drawn blocks gave -0.74 dB of gain at
   45 % LO duty and -0.69 dB at 55 % at ss_hot, against the 0 dB of
   conversion_gain, where the schematic buffer kept 7.01 dB. The drawn
   chains carry several times the wiring load of the estimates and lose a
   short half period at the slow, hot corner. The datasheet's duty range is
   now 46 % to 54 % (3.37 dB at 46 %), and 49 % to 50 % at ff_cold, where
   the quad voltage limits it. A compact drawing of the chains
   (doc/attempts/lo_buffer_crossing.rst) is the fix.

Drawn LO buffer loses the short half period
   buffer_duty on the first drawing of the LO buffer read 0.391 at ss_hot
   and 0.426 at ss_cold against 0.89, and 0.959 and 0.984 at tt and
   ff_cold (``signoff sim signoff/lo_buffer.toml buffer_duty --corner
   CORNER --samples 0`` on the commit before the redraw). At ss_cold the
   lo_gp chain stopped switching at 45 % duty and passed 23 mV of ripple.
   The chain nodes carried 10 to 15 fF of wiring on metal3 tracks across
   the block. The buffer is redrawn compact, each stage an inverter across
   the well edge with its node on a short metal2 bar, and retrimmed on the
   new extraction. buffer_duty reads 0.985, 0.971, 0.972 and 0.987
   (``signoff run signoff/lo_buffer.toml``).

Compact LO buffer at the schematic's first sizes
   The compact drawing with the schematic's first sizes read 6.4 ps of
   skew at ss_hot+res=low+cap=low, and at ss_cold with a 45 % LO and
   125 ps edges gp2 stayed above 0.19 V and gn2 below 1.37 V, so stage 2
   at a fan-out of 5 was too slow for the short half period whatever the
   drawing. The stages and both pairs were retrimmed together on the
   extraction (stage 2 nfet 2.01 um, pfet 4.68 um, stage 3 pfet two
   fingers of 10.29 um). The skew reads at most 4.35 ps over the corners
   and crossings, and every chain node swings within 10 % of its rails
   (doc/attempts/lo_buffer_compact.rst).

Duty measurement counts an edge twice
   buffer_duty at tt gave no figure on the compact buffer: the post script
   found 24 rising and 25 falling half-swing crossings in 24 periods
   (``signoff run signoff/lo_buffer.toml``). A falling edge of a gate lay
   just after the window's start, and the waveform, not quite periodic,
   brought it back just before the window's end. The measurement now
   counts such a pair once, when the two lie one window apart within 1 %
   of a period and the first within 1 % of a period of the start, and
   still refuses any other extra crossing. buffer_duty reads 0.985 at tt.

Low-current switch under eight diode fingers
   The low-current switch xlp kept the one 4 um finger it had for one diode
   unit when the second diode grew to eight fingers, and it dropped 100 mV
   at ss_cold in the low-current mode, where lp barely turns it on. It is
   now eight 4 um fingers, one for each diode finger, and drops 3.5 mV at
   tt and 23 mV at ss_cold against the diodes' 0.62 to 0.71 V.
