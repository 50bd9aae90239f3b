# telquad: 2.4 GHz Gilbert up-conversion mixer on SKY130

telquad is the up-conversion mixer of a low-power SKY130 transmitter. It is a
double-balanced Gilbert cell: a degenerated nfet_01v8 pair turns a 20 MHz
differential IF into a differential current, a quad of nfet_01v8 switches
commutates that current at the 2.400 GHz LO, and two LC tanks to the supply turn
it back into voltage at the upper sideband, 2.420 GHz. The LO is buffered by two
CMOS inverter chains and reaches the quad gates through MIM coupling capacitors.
A replica bias sets the quad gate level from the IF common mode, and the tail
current from a 100 uA bench reference.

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
             |  lo_buffer  |---------------->|             |-------+------> next stage (200 fF)
             +-------------+   (MIM coupled) |    quad     |       |
                                   ^         |             |   +---+---+
             +-------------+  gate |         +------^------+   | tank  |--- vdd
  iref ----->|    bias     |-------+                | src_p,   +-------+
             |             |  level                 | src_n
             |             |--- tail_g ---->  +-----+-------+
        +--->|             |                  |   gm_stage   |
        |    +-------------+                  +------^-------+
        |  IF common mode                            |
  ------+--------------------------------------------+
  if_p, if_n
```

## Blocks

| Block | File | Ports |
|---|---|---|
| Transconductor | netlist/gm_stage.sp | if_p if_n src_p src_n tail_g vss |
| Switch quad | netlist/quad.sp | lo_gp lo_gn src_p src_n out_p out_n vss |
| Core (drawn part) | netlist/mixer_core.sp | if_p if_n lo_gp lo_gn out_p out_n tail_g vss |
| LO buffer | netlist/lo_buffer.sp | lo_p lo_n lo_gp lo_gn vdd vss |
| Bias | netlist/bias.sp | iref if_p if_n lo_gp lo_gn tail_g vdd vss |
| Tank | netlist/tank.sp | out_p out_n vdd |
| Top | netlist/mixer.sp | if_p if_n lo_p lo_n out_p out_n iref vdd vss |

## Results

All figures are from the schematic with its wire-load estimates, since the core
is not drawn yet. They were made by `make test` (`signoff run signoff/mixer.toml`);
one corner of them is `signoff sim signoff/mixer.toml BENCH --corner CORNER`.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Bench |
|---|---|---|---|---|---|---|
| Mixes (upper sideband above -10 dB, sidebands within 3 dB, LO 10 dB down) | 1 | 1 | 1 | 1 | 1 | mixer_tran |
| Conversion gain to the upper sideband | at least 0 dB | 10.89 dB | 7.23 dB | 8.81 dB | 11.42 dB | mixer_tran |
| LO leakage below the upper sideband | at least 30 dB | 98.6 dB | 86.5 dB | 92.5 dB | 108.5 dB | mixer_tran |
| LO leakage, mean minus 3 sigma of 30 mismatch samples | at least 20 dB | 28.9 dB | | | | mixer_tran |
| LO-to-IF isolation | at least 40 dB | 170.7 dB | 138.1 dB | 145.0 dB | 198.3 dB | mixer_tran |
| IF-referred 1 dB compression, peak differential | at least 200 mV | | 345 mV | | | mixer_p1db |
| Supply current, iref included | at most 8 mA | 4.34 mA | | | | mixer_tran |
| Model against transistors, conversion gain | at most 0.5 dB | not built | | | | model_cg |

The schematic is exactly symmetric, so its LO leakage and isolation at the
corners show only what the layout will spoil. The mismatch row is the honest
leakage figure until the core is extracted. signoff/pending lists what is not
built yet.

## Running it

The main job is the whole mixer at one corner, which prints every figure of
the transient bench:

    make tran CORNER=tt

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
`make block-tank CORNER=tt+res=high+cap=high`.

`make -j3 crossings` runs each block's shortest bench at the four crossings of
the supply and temperature ranges, outside CI. doc/design_review.rst holds its
results.

## Tools

ngspice 45, the sky130A kit under $PDK_ROOT, Tcl 8.6 and `signoff`.
