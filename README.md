# telquad: 2.4 GHz Gilbert up-conversion mixer on SKY130

telquad is the up-conversion mixer of a low-power SKY130 transmitter. It is a
double-balanced Gilbert cell: a degenerated nfet_01v8 pair turns a 20 MHz
differential IF into a differential current, a quad of nfet_01v8 switches
commutates that current at the 2.400 GHz LO, and two LC tanks to the supply turn
it back into voltage at the upper sideband, 2.420 GHz. The LO is buffered by two
CMOS inverter chains and reaches the quad gates through MIM coupling capacitors.
A replica bias sets the quad gate level from the IF common mode, and the tail
current from a 100 uA bench reference. Two CMOS-level pins set the mode: en
low powers the mixer down, and lp high cuts its tail current to a third.

The datasheet, with the pins, operating conditions, results, curves, model and
noise estimate, is [doc/datasheet.rst](doc/datasheet.rst).

The main figure is LO leakage at the output, which must stay 30 dB below the
upper sideband with no trim. The quad crosses its drains, and the crossing
would couple the LO lines unequally into the two outputs. We land extra drain
capacitance on the other output at the switch of the same LO line, so each LO
line couples equally into both outputs and its feedthrough cancels. The
transconductor pair sits between the LO routing and the IF inputs, so the LO
reaches the IF pins only through the pair's drains.

```
                lo_p, lo_n
                    |
             +------v------+  lo_gp, lo_gn   +-------------+  out_p, out_n
  en ------->|  lo_buffer  |---------------->|             |-------+------> next stage (200 fF)
             +------^------+   (MIM coupled) |    quad     |       |
                    | gate_cm                |             |   +---+---+
             +------+------+                 +------^------+   | tank  |--- vdd
  iref ----->|    bias     |                        | src_p,   +-------+
  en, lp --->|             |                        | src_n
             |             |--- tail_g ---->  +-----+-------+
        +--->|             |                  |   gm_stage   |
        |    +-------------+                  +------^-------+
        |  IF common mode                            |
  ------+--------------------------------------------+
  if_p, if_n
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| if_p, if_n | input | IF, 20 MHz differential at 1.20 V common mode, 50 ohm a leg |
| lo_p, lo_n | input | LO, 2.400 GHz, each leg a 0 V to vdd square wave from 50 ohm |
| out_p, out_n | output | upper sideband at 2.420 GHz, each output on its tank to vdd |
| iref | input | 100 uA reference current into the pin, off while en is low |
| en | input | enable, 0 V or vdd. Low powers the mixer down. The LO must run before en rises. |
| lp | input | low-current mode, 0 V or vdd. High cuts the tail current to a third. |
| vdd, vss | supply | 1.62 V to 1.98 V, ground |

## Blocks

| Block | File | Ports |
|---|---|---|
| Transconductor | netlist/gm_stage.sp | if_p if_n src_p src_n tail_g vss |
| Switch quad | netlist/quad.sp | lo_gp lo_gn src_p src_n out_p out_n vss |
| Core (drawn part) | netlist/mixer_core.sp, layout/mixer_core.tcl | if_p if_n lo_gp lo_gn out_p out_n tail_g vss |
| LO buffer (drawn) | netlist/lo_buffer.sp, layout/lo_buffer.tcl | lo_p lo_n gate_cm lo_gp lo_gn en vdd vss |
| Bias (drawn) | netlist/bias.sp, layout/bias.tcl | iref if_p if_n gate_cm tail_g en lp vdd vss |
| Tank | netlist/tank.sp | out_p out_n vdd |
| Top | netlist/mixer.sp | if_p if_n lo_p lo_n out_p out_n iref en lp vdd vss |

## Results

The rows run on three drawn blocks, the core (transconductor and quad), the
LO buffer and the bias, each extracted with its capacitance, and on the tank
as a schematic, since its inductors are lumped parts. The wiring between the
blocks is held by wire-load estimates in netlist/mixer.sp. The rows are in
the normal mode (en high, lp low). Every figure comes from one whole
`signoff run signoff/mixer.toml` in a clean clone (`bash .ci/run`), which
runs each bench as `signoff sim signoff/mixer.toml BENCH --corner CORNER
--samples 0` does, and mixer_tran at tt with its 30 mismatch samples. The last two rows come from the model, whose offset is
zero to rounding because the extraction holds no resistance.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Worst of 30 mismatch samples at tt | Bench |
|---|---|---|---|---|---|---|---|
| Mixes (upper sideband above -10 dB, sidebands within 3 dB, LO 10 dB down) | 1 | 1 | 1 | 1 | 1 | 1 | mixer_tran |
| Conversion gain to the upper sideband | at least 0 dB | 11.13 dB | 7.24 dB | 9.09 dB | 11.57 dB | 11.10 dB | mixer_tran |
| LO leakage below the upper sideband | at least 30 dB | 61.1 dB | 61.2 dB | 59.9 dB | 61.7 dB | 45.2 dB | mixer_tran |
| LO leakage, mean minus 3 sigma of 30 mismatch samples | at least 20 dB | 38.0 dB | | | | | mixer_tran |
| LO-to-IF isolation | at least 40 dB | 82.7 dB | 83.0 dB | 81.5 dB | 79.8 dB | 68.5 dB | mixer_tran |
| IF-referred 1 dB compression, peak differential | at least 200 mV | | 332 mV | | | | mixer_p1db |
| Supply current, iref included | at most 8 mA | 4.53 mA | | | | 4.58 mA | mixer_tran |
| Largest Vgs, Vgd or Vds of a quad switch, 100 mV IF | at most 1.98 V | 1.61 V | 1.33 V | 1.32 V | 1.93 V | 1.64 V | mixer_tran |
| LO leakage, stretch goal (gates nothing) | at least 40 dB | 61.1 dB | | | | | mixer_tran |
| Model against transistors, conversion gain | at most 0.5 dB | 0.10 dB | 0.11 dB | 0.06 dB | 0.22 dB | | model_cg |
| Transconductor offset fitted into the model | at most 1.6 mV | 0.000 mV | 0.000 mV | 0.000 mV | 0.000 mV | | model_offset |

The extracted corners are symmetric except for the drawn wiring, so their LO
leakage and isolation show how well the layout balances. Mismatch does the
rest, and the worst sample column shows what one unlucky die gives. The quad
voltage row takes the magnitude of every gate-source, gate-drain and
drain-source voltage of the four switches over the 50 ns window and keeps the
largest. The gates swing above the supply, to about 2.2 V, and the worst pair
is a gate at its low point against a drain at the top of the output swing (M3,
lo_gn against out_p) at tt and ff_cold, where the quad reaches 1.935 V,
45 mV under the row. These figures are at 100 mV peak differential of IF,
where the datasheet's IF range ends. The output swing grows with the IF, so
at 200 mV the quad reaches 2.28 V at ff_cold, and at 300 mV 2.18 V at tt
(`signoff sim signoff/mixer.toml mixer_tran --corner CORNER --samples 0 --at
if_amp=AMPLITUDE`), both below the model's 1 dB point at that corner. The
compression row measures the gain, not an operating range.

## Modes

en and lp are CMOS levels from the radio's control logic. en goes to the LO
buffer and the bias, lp to the bias alone.

| Mode | en | lp | Tail | Supply current at tt | Gain, worst corner | LO leakage, worst corner | Compression at ss_hot |
|---|---|---|---|---|---|---|---|
| Normal | high | low | about 2.8 mA | 4.53 mA | 7.24 dB (ss_hot) | 59.9 dB (ss_cold) | 332 mV |
| Low current | high | high | about 0.96 mA | 2.63 mA | 5.30 dB (ss_hot) | 68.4 dB (ff_cold) | 233 mV |
| Power-down | low | either | off | 0.033 uA at most (ss_hot) | | | |

In power-down the bias pulls the tail's gate to vss and the gate-level
mirror's gate to vdd, and holds the quad gate level at vdd, so the switches
rest with every terminal pair near 0.4 V. Every PMOS of the LO buffer sits on
a supply that a 400 um high-Vt header switches, and in power-down small
nfets hold that supply and every chain node at vss. Nothing is then left to a
latch, and no device pulls against another. In the low-current mode lp
switches two more reference-diode units beside the first, so the tail and the
replicas run at a third of their current and the gain falls by about 2 dB,
not 9.5 dB, because the degeneration sets most of the transconductance. A
third rather than a half kept the mode inside its 3.0 mA with the first
drawing of the LO buffer, whose wiring cost about 0.4 mA. The compact
drawing gives 0.18 mA of that back.

At wake-up the tail settles within 1 % in 54 to 118 ns over the corners,
the gate level, falling from vdd, in 74 to 171 ns, and the gate swing in 65
to 188 ns. The header's gate falls through 50 kohm, so the swing grows
slowly against the coupling capacitors' 5 ns DC restore. The swing starts
before the gate level has quite settled, and its first edges push the gates
up, away from the drains, so the switch voltages stay within 6 mV of those
of normal operation (mixer_wake).

The LO must run before en rises and must never start while en is high, and en
should fall before the LO stops. An LO that starts while the mixer is enabled
passes its first edges whole through the coupling capacitors and takes the
quad to 2.45 V for up to 9.1 ns (`make -j2 lo-start`, ff_cold), which
the datasheet records with the other orders.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Bench |
|---|---|---|---|---|---|---|
| Power-down current, LO and IF running, reference off | at most 1 uA | -0.000 uA | 0.034 uA | -0.001 uA | -0.000 uA | mixer_pd |
| Wake-up, en to the tail current, gate level and gate swing within 1 % | at most 320 ns | 103 ns | 147 ns | 188 ns | 74 ns | mixer_wake |
| Largest Vgs, Vgd or Vds of a quad switch over the wake-up | at most 1.98 V | 1.61 V | 1.37 V | 1.36 V | 1.94 V | mixer_wake |
| Supply current in the low-current mode, iref included | at most 3.0 mA | 2.63 mA | | | | mixer_lp |
| Conversion gain in the low-current mode | at least 0 dB | 8.99 dB | 5.30 dB | 7.24 dB | 9.03 dB | mixer_lp |
| LO leakage in the low-current mode | at least 30 dB | 70.9 dB | 70.3 dB | 70.5 dB | 68.4 dB | mixer_lp |
| Model against transistors in the low-current mode | at most 0.5 dB | 0.26 dB | 0.14 dB | 0.20 dB | 0.32 dB | model_cg_lp |

The power-down current is the leakage of the whole mixer, a few nA except at
125 C. The running LO and IF leave an integration error of about the same
size, so the cold corners print a few nA below zero. The compression in the
low-current mode is `make p1db CORNER=ss_hot MODE=lp`. The model is fitted
in each mode from block runs in that mode, and model_cg (model_cg_lp in the
low-current mode) compares each fit with its own transistor run.

## The drawn core

![Core layout](doc/mixer_core_layout.png)

The core is drawn by layout/mixer_core.tcl from the kit's Magic device
generators (`make layout` writes build/layout/mixer_core.gds, with the other
drawn blocks beside it). From the IF edge at the bottom to the LO edge at
the top it holds the tail, the degeneration resistors in two rows, the input
pair in two rows and the switch quad. The IF
lines run up the sides to the gate buses between the input rows, so the LO
lines stay over the quad and the transconductor sits between them and the IF
pins. signoff/core.toml signs the core off on its own: DRC in KLayout and
Magic, LVS, extraction and the LO coupling row (`signoff run
signoff/core.toml`).

![Quad and its crossing](doc/quad_crossing.png)

The quad crosses its drains. M3's drain reaches out_p through a metal1 strap
that runs between the lo_gn bar and the lo_gp link, while out_n crosses above
in metal3. Each LO line therefore couples more into out_p than into out_n. A
landing, a metal1 stub of out_n beside the gate ring of the switch on the same
LO line (M4 for lo_gp, M2 for lo_gn), evens it out. Its length is set from the
extracted coupling. The core row drives one LO line at a time with the tail
off and reads each line's net coupling into out_p against out_n
(benches/core_coupling.sp, `signoff sim signoff/core.toml core_coupling
--corner tt`):

| Drawn core | lo_gp | lo_gn | Row (larger magnitude, at most 0.14 fF) |
|---|---|---|---|
| Without landings | 0.209 fF | 0.451 fF | 0.451 fF |
| Without the lo_gn landing (the planted layout fault) | 0.041 fF | 0.451 fF | 0.451 fF |
| With both landings (1.02 um at M4, 3.555 um at M2) | -0.0025 fF | 0.00003 fF | 0.0025 fF |

The figures barely move between corners (0.0017 to 0.0029 fF with both
landings), because the wiring capacitance does not depend on them and the
switches' own capacitances cancel by symmetry.

## The drawn LO buffer

![LO buffer layout](doc/lo_buffer_layout.png)

layout/lo_buffer.tcl draws the buffer, 103.7 um by 118.2 um, from the kit's
generators. The two chains are mirror images about the vertical axis and sit
just above the coupling capacitors, stage 3 at the bottom and stage 1 at the
top. Each stage is an inverter whose nfet and pfet face each other across
the outer well edge, their gates joined by a metal1 strap and their drains
by a metal2 bar a few microns long, which is the chain node. The stages'
rows follow one another along the signal direction, row 1 drawn upside
down so that the gp1 and gn1 bars sit just above row 2's gates. The pairs'
pfets share one well on the axis, the nfets and the power-down pulls stand
in a band beside it, and each row shares one tap strip instead of a ring
around each device. The coupling capacitors stand upright side by side at
the bottom edge, gate plates toward the core, which sits below the buffer
in the macro, and their bottom plates end 12.46 um from the axis, clear of
the core's output exits at 15 um. The gate resistors stand outside the
chains at 11.2 um from the axis, joined above them by gate_cm. The high-Vt
header, eight fingers of 50 um, runs up the axis above the chains to the
enable logic and the soft start at the top, with the two vddl capacitors
on either side of the chains.

| Pin | Layer | Position (um, x from the axis, y from the bottom edge) |
|---|---|---|
| lo_gp, lo_gn | metal4 | bottom edge, x = -1.1 and 1.1, over the core's LO pins |
| lo_n, lo_p | metal4 | top edge, x = -12 and 12 (lo_n feeds the lo_gp chain, on the left) |
| en | metal3 | top track, y = 117.3 |
| gate_cm | metal1 | x = 0, y = 48.7, above the chains |
| vss, vdd | metal4 | spines at x = 16.3 and 17.3, labelled near y = 111.5 |

Each chain node's wiring is the sum of the capacitors on it in signoff's
extraction (build/signoff/lo_buffer/netlists/lo_buffer.spice). The first
drawing, with every device in its own guard ring and the nodes on metal3
tracks across the block, loaded the chains several times more than the
sizes had been trimmed on, and lost the short half period of an LO away
from 50 % duty at the slow corners.

| Node | First drawing | Compact drawing | Budget |
|---|---|---|---|
| gp1, gn1 | 15.0, 14.5 fF | 4.99, 5.08 fF | 4 fF |
| gp2, gn2 | 10.8, 10.8 fF | 4.35, 4.35 fF | 4 fF |
| gp3, gn3, less the 18.7 fF between their own capacitor's plates | 31.3, 30.7 fF | 19.4, 19.6 fF | 20 fF |

The stage 1 and 2 nodes stay 0.35 to 1.08 fF over their budget after three
attempts (doc/attempts/lo_buffer_compact.rst), and signoff/pending lists it.
What is left is spread over the fringe of the node bars, the drain metal
beside the supply strips and the gate heads of the devices that each node
drives. The stages and both cross-coupled pairs were retrimmed together on
this extraction, from the schematic's first sizes and with the header in
place.

signoff/lo_buffer.toml signs the buffer off on its own: DRC, LVS, extraction
and two rows, both with two quad switches on each gate and the gates fed
through the buffer's own resistors from a 1.33 V gate_cm source
(`signoff run signoff/lo_buffer.toml`). buffer_skew (benches/buffer_skew.sp)
is the larger of the rising and falling crossing skews of lo_gp against
lo_gn. buffer_duty (benches/buffer_duty.sp) drives lo_p at 45 % duty, lo_n
its complement, with 125 ps edges (100 ps 10 to 90 %, the slowest that the
datasheet allows with that duty), and after 20 ns of settling reads the LO
bin of lo_gp less lo_gn against the same at 50 %. A perfect buffer reads
sin(0.45 pi) = 0.988. An inverter chain restores a short pulse to full
height before it restores its width, so this row sees a chain that narrows
the pulse, where a row on the swing alone would not. The bench also prints
each gate's duty at half swing.

| Corner | Rising skew (ps) | Falling skew (ps) | buffer_skew (at most 5 ps) | buffer_duty (at least 0.89) | First drawing's buffer_duty |
|---|---|---|---|---|---|
| tt | -0.74 | 0.56 | 0.74 | 0.985 | 0.959 |
| ss_hot | 1.26 | -1.21 | 1.26 | 0.971 | 0.391 |
| ss_cold | 1.65 | -1.71 | 1.71 | 0.972 | 0.426 |
| ff_cold | 3.78 | -3.98 | 3.98 | 0.987 | 0.984 |

The first drawing's column is the same bench on the commit before the
redraw, where the lo_gp chain at ss_cold stopped switching at 45 %. At the
crossings the skew reads 0.26, 2.69, 2.21 and 4.35 ps (ss_cold at 1.98 V,
ff_cold at 1.62 V and 125 C, ss_hot and ff_cold with the other passive
corner). At ss_cold with a 45 % LO and 125 ps edges every chain node swings
within 10 % of its rails in every period, the lowest high being gn2's
1.489 V against vddl's 1.599 V, so no cross-coupled pair holds a chain.

The duty error that both chains share at 50 % LO (each gate high for more
or less than half the period) reads +0.16, -0.29, -0.40 and -0.93 % at the
corners and +0.06, +0.62, -0.50 and -1.04 % at the crossings, with the
nominal 62.5 ps edges. Every size moves the two fast conditions (ff at
1.98 V and -40 C, and at 1.62 V and 125 C) the same way, so no retrim
brings both within 0.5 %, and signoff/pending lists it with its three
attempts. At ff_cold each percent of it costs about 20 mV of quad voltage.

## The drawn bias

![Bias layout](doc/bias_layout.png)

layout/bias.tcl draws the bias, 73.56 um by 97 um, with the edge that faces
the core on the left and the IF edge at the bottom. The sensing resistors
run up the core's side as one device of ten bars, four series segments a
side interleaved A B A B B A B A between two dummies, with the reference
resistor above them. The replica (degeneration segment, follower and
switch) and the enable logic sit in the middle. The reference diode, the
second diode, the replica tail and the mirror leg share one row of 7.62 um
fingers, in the order dummy, mirror leg, second diode twice, diode twice,
replica tail twice, diode twice, second diode twice, replica tail, dummy,
so that both diodes are centred. The PMOS mirror is 8 and 12 fingers of
30 um, laid east to west in common centroid (A B B A B B A B B A) with a
dummy at each end, the same widths as 12 and 18 fingers of 20 um in the
same model bin with ten devices fewer. The low-current switch is eight
4 um fingers, one for each finger of the second diode. The four MIMs line
the outer edge on a vss spine.

The unit finger is 7.62 um because the kit's nfet model takes its corner
shift from the finger's width bin. A finger in the core tail's own 7 to
100 um bin keeps the tail current within 1.4 % of a single 30 um diode at
every corner, where a 4.15 um finger moved it by 8 % at ss_cold
(doc/failures.rst).

| Pin | Layer | Position (um, x from the core's edge, y from the IF edge) |
|---|---|---|
| if_p, if_n | metal2 | core's edge, y = 7.3 and 7.8 |
| tail_g | metal2 | core's edge, y = 75.1 |
| gate_cm | metal3 | top edge, x = 31 |
| vdd | metal3 | top edge, x = 45.9 |
| en, iref, lp | metal3 | bottom edge, x = 32, 36 and 38.5 |
| vss | metal3 | bottom edge, x = 48.4 |

signoff/bias.toml signs the bias off on its own: DRC, LVS, extraction and
bias_headroom (benches/bias_headroom.sp), vdd less gate_cm with the IF pins
at 1.20 V, 100 uA into iref and the normal mode, read where gate_cm is
labelled on the extraction (`signoff run signoff/bias.toml`):

| Corner | bias_headroom (at least 0.20 V) |
|---|---|
| tt | 0.467 V |
| ss_hot | 0.251 V |
| ss_cold | 0.276 V |
| ff_cold | 0.686 V |

Its planted fault draws the replica switch as one 1 um finger, which lifts
the gate level, and reads 0.178 V at ss_hot.

The mixer has no feedback amplifier and no self-biased block (the bias
mirrors the bench's reference current), so it has no stability or start-up
row. It has no logic, so it has no logic bench, logic fault or OpenROAD flow.

## Running it

The main job is the whole mixer at one corner without mismatch, which prints
every figure of the transient bench in about a minute on the drawn blocks:

    make tran CORNER=tt

`make tran-samples` adds the 30 mismatch samples at tt, and `make p1db
CORNER=ss_hot` runs the compression bench (`MODE=lp` in the low-current
mode). `make pd`, `make wake` and `make lp` run the power-down, wake-up and
low-current benches at `CORNER`. Each target builds the three layouts
first, so they work in any order on a fresh clone.

The Verilog-A model (model/mixer.va) builds with `make model`. `make model-cg
CORNER=tt` fits it from the block runs and compares its gain with a
transistor run, `make model-offset CORNER=tt` fits the transconductor's
offset alone, and `make records` sweeps the fitted model over IF amplitude
and input offset at every corner, in both modes, into
build/records/records.csv.

`make -j4 conditions` runs the whole mixer on the drawn blocks at the four
corners with the IF common mode (1.0 V to 1.4 V), the LO edges (up to 150 ps
10 to 90 %) and the LO duty (45 % to 55 %) moved one at a time, and the
duty's two ends with 100 ps edges together, and writes every run into
build/records/conditions.csv with each gate's swing and each gain against
its corner's nominal, a failed run with its reason. The 76 runs take about
18 minutes with four at once. 
`make -j2 lo-start`
records the LO starting while en is high, from both of its resting states,
and en falling before and after the LO stops, at every corner (16 runs, about
12 minutes), and draws doc/lo_start.png.

The tests are the measurement's own tests followed by `signoff run` on every
configuration in signoff/:

    make test

`signoff` is a tool the project needs: it runs the benches at every corner and
mismatch sample and holds each figure to the specification's limits in
signoff/mixer.limits.toml. Its last line is the verdict, and only SIGNOFF PASS
is signed off. SIGNOFF OPEN means that everything that failed is on
signoff/pending, which lists every unmet row and every part not built yet.

Block benches run on plain ngspice with the kit's models at any corner of the
limits file, for example `make block-tank CORNER=ss_hot` or
`make block-tank CORNER=tt+res=high+cap=high`. `DRAWN` names the blocks
whose extractions they run on in place of the schematics
(`make block-lo_buffer DRAWN=lo_buffer`), and `CORE=extracted` is
`DRAWN=mixer_core` (`make block-tank CORE=extracted`).

## Tools

ngspice 45, Magic, OpenVAF, the sky130A kit under $PDK_ROOT, Tcl 8.6 and
`signoff`. `make figures` draws the layout pictures with KLayout's Python
module and the datasheet curves with matplotlib (`python3 -m pip install
matplotlib`), from the last whole `signoff run signoff/mixer.toml`,
`make records` and `make -j4 conditions`.
