# bohwlancancel: noise-cancelling wideband LNA on IHP SG13G2

bohwlancancel is a low-noise amplifier for the 5 to 6 GHz band of an 802.11a receiver,
delivered as hard IP on IHP SG13G2 with sg13_lv devices and a 1.2 V supply (1.08 to 1.32 V,
-40 to 85 C). A common-gate device M1 matches the 50-ohm source with no input coil. Its
channel noise appears with opposite signs at its source and drain, and two common-source
paths sense those two nodes and sum their currents in a shared load, so the signal adds
while M1's noise cancels. The output drives the mixer (120 fF in parallel with 1 kOhm).

This is the fourth cut. The cancelling stage is a complementary pair, M2N and M2P, both coupled
from the input, in place of the third cut's cascode and current bleed. It is built and checked
on the schematic at all five corners. The core is not drawn in this form yet, so every bench runs
the schematics, with estimated wire loads on the core, and the drawn third cut in layout/ is the
starting point of the redraw. The rows still open are listed in `signoff/pending` with their best
figures.

## Block diagram

```
           vdd              vdd                vdd
            |                |                  |
           R_d              R_L                M2P <-- R_S2P -- C_c2p -- X   (R_g2p from vbp)
            |                |                  |
 vg1 -R-+-||M1   Y -- C_c3 --|--> M3            |
        |   |  (R_g3 from    |    |             |
      C_g1  |   vb3)         +----+--- rfout ---+
            |                     |             |
 rfin X ----+ source             vss           M2N <-- C_c2n -- X            (R_g2n from vb2)
   |                                            |
  R_B                                          vss
   |
  vss      rfout -> mixer model, 120 fF || 1 kOhm

 lna_bias: iref -> vg1 (replica of M1), vb2 and vb3 (replicas of M2N and M3, fed half from the
           iref mirror and half from a beta multiplier), and vbp from the rfout loop:
           rfout -> R_sense, C_f -> OTA against 0.4 vdd -> vbp, bypassed to vdd
```

M2N and M2P sense X and M3 senses Y, and their drain currents sum in R_L. The noise of M1 cancels
when gm3 R_d matches the gm of the pair times R_s || R_B, with the phase of both paths at 6 GHz
in view. M2P carries most of what M2N and M3 sink, so R_L carries only about 2.9 mA (6.19 mA in
M2N, 4.49 mA in M2P and 1.19 mA in M3 at typical, from the operating point of the ac bench on the
schematic). The current that the third cut's bleed spent as pure noise now adds to the pair's gm.

The DC level of rfout is the balance of M2P against M2N, M3 and R_L, so no replica can hold it. A
slow loop in lna_bias senses rfout through a 100 kOhm rppd and a filter capacitor, compares it in
a small OTA with a set point at 0.4 vdd from a divider, and drives vbp, M2P's gate feed. vbp is
bypassed to vdd by 9 pF, which is the loop's dominant pole, and lna_core carries 30 pF of
decoupling, because M2P turns supply ripple into output. The replicas of M2N and M3 sit under
cascodes whose gate is one V_GS above the set point, so they take their V_DS from it rather than
from rfout. R_S2P, 15 ohm of rsil in series with M2P's gate, damps the feedback through the
pair's C_gd above the band, where it would otherwise take Rollett K under 1.

Half of each replica's current comes from the iref mirror and half from a beta multiplier near
weak inversion, whose current rises with temperature, so that gm2n holds within about 2 % from
-40 to 85 C at the typical process (35.9, 36.7 and 36.3 mS, the ac bench's operating point on
the schematic, run by hand at those temperatures). The beta multiplier is self-biased, and a trickle from the
iref mirror starts it. The tran bench ramps the supply and iref from 0 V and shows the bias and
the rfout loop settling before its gain window, and a second run starts the loop with its filter
capacitor at vdd and shows rfout settling to the same level.

## Ports

The DC levels are the operating point that the ac bench prints at typical on the schematic
(`signoff sim signoff/lna.toml ac --corner typical --schematic`).

| Port | Direction | DC level (typical) | Use |
|---|---|---|---|
| rfin | in | 0.24 V | RF input, driven through a DC block |
| rfout | out | 0.50 V | to the mixer, which is AC-coupled |
| iref | in | 0.61 V | 100 uA reference current sunk into the IP |
| vdd | supply | 1.08 to 1.32 V | |
| vss | supply | 0 V | |

## Cells

| Cell | Source | Contents |
|---|---|---|
| lna_cg | cells/lna_cg.sch | M1, R_B, R_d, gate feed and 3 pF bypass |
| lna_cancel | cells/lna_cancel.sch | M2N with C_c2n and R_g2n, M2P with C_c2p, R_g2p and R_S2P |
| lna_combiner | cells/lna_combiner.sch | M3 with C_c3 and R_g3, and R_L |
| lna_bias | cells/lna_bias.spice | iref mirror, replicas of M1, M2N and M3, beta multiplier, set point and the rfout loop |
| lna_core | cells/lna_core.spice | the three RF leaves, 30 pF of supply decoupling and estimated wire loads |
| lna | cells/lna.spice | lna_core and lna_bias |

The three RF leaves are hand-drawn in xschem with the kit's symbols and are netlisted by
`make netlists`. The three SPICE files are hand-written. lna_bias draws 0.50 mA at typical,
iref included (the ac bench's supply current less the currents of M1, M2N and M3, on the
schematic).

## Results

The table gives every row at the five corners, all on the schematic with the estimated wire
loads of the core. Each figure comes from `signoff sim signoff/lna.toml BENCH --corner CORNER
--schematic` on commit eb23236 (the bench is the first word of the row's figure), and the row
core_gain from the same command on `signoff/lna_core.toml`. The table was typed from those runs;
`signoff run` in CI judges the same netlists. A dash stands at a corner where the row does not
hold. `doc/datasheet.md` still shows the drawn third cut, and is regenerated when the core is
redrawn.

<!-- generated by tools/datasheet.py: corners -->
| Row | Figure | Limit | typical | slow | slow_cold | fast | fast_hot |
|---|---|---|---|---|---|---|---|
| `function_typical` | tran.gain_db | at least 12 dB, typical only | 13.84 | – | – | – | – |
| `function` | tran.gain_db | at least 12 dB | 13.84 | 12.59 | 13.62 | 14.66 | 13.28 |
| `gain` | ac.gain_min_db | at least 12 dB | 13.44 | 12.18 | 13.17 | 14.28 | 12.89 |
| `flatness` | ac.flatness_db | at most 1 dB | 0.839 | 0.874 | 0.965 | 0.802 | 0.820 |
| `s11` | ac.s11_max_db | at most -7 dB | -8.30 | -8.61 | -8.72 | -7.92 | -8.06 |
| `nf_typical` | noise.nf_max_db | at most 4 dB, typical only | 3.78 | – | – | – | – |
| `nf` | noise.nf_max_db | at most 5 dB | 3.78 | 4.52 | 3.18 | 3.09 | 4.28 |
| `rollett_k` | sparam.k_min | at least 1 | 1.18 | 1.29 | 1.12 | 1.10 | 1.26 |
| `delta` | sparam.delta_max | at most 1 | 0.325 | 0.321 | 0.327 | 0.333 | 0.322 |
| `mismatch_yield` | mc.pass | at least 0.95 (38 of 40), slow only | – | 40 of 40 | – | – | – |
| `power` | tran.power_mw | at most 20 mW, typical only | 10.54 | – | – | – | – |
| `loop_stability` | loop.phase_margin_min_deg | at least 45 deg | 85.4 | 88.0 | 84.7 | 83.2 | 85.8 |
| `model_gain` | model.gain_error_db | at most 1 dB | 0.009 | 0.071 | 0.003 | 0.049 | 0.081 |
| `iip3` (stretch) | iip3.iip3_dbm | at least -12 dBm, typical only | 0.17 | – | – | – | – |
| `nf_stretch` (stretch) | noise.nf_max_db | at most 3.5 dB, typical only | 3.78 (missed) | – | – | – | – |
| `core_gain` | ac.gain_min_db | at least 12 dB | 13.44 | 12.18 | 13.17 | 14.28 | 12.89 |
<!-- end -->

Every binding row holds at every corner on the schematic. The core has no layout in this form,
so the row core_gain of `signoff/lna_core.toml` stays open until the redraw. The stretch row
nf_stretch misses by 0.28 dB. The generator's markers around the table stay, so that
`make datasheet` can write it again for the redrawn core.

The noise split bench (`signoff sim tools/design.toml split --corner CORNER --schematic`) gives
F - 1 by device at 5.5 GHz. At typical F - 1 is 1.35: M2N 0.40, M2P 0.37, R_B 0.19, R_d 0.15,
M3 0.08, R_S2P 0.05, R_L 0.05, the gate feeds 0.03 and M1 0.01. At slow it is 1.78: M2N 0.55,
M2P 0.52, R_B 0.21, R_d 0.18, M3 0.11, R_S2P 0.08, R_L 0.07 and the gate feeds 0.03. M1's own
noise is cancelled, and the pair's channel noise is most of what remains.

The plan set tighter budgets on the schematic than the rows, to leave room for the redraw. The
design meets the power budget and misses the others after three recorded attempts
(doc/failures.md, budgets of the complementary pair): gain (13.44 dB at typical against 13.5 dB,
12.18 dB at slow against 12.8 dB), flatness (0.84 dB at typical against 0.8 dB), NF (3.78 dB at
typical against 3.5 dB, 4.52 dB at slow against 4.5 dB), S11 (-8.30 dB at typical against
-8.5 dB, -7.92 dB at fast against -8.0 dB), the input capacitance at fast (507 against 450 fF)
and vbp at slow (0.163 V, and 0.120 V at the least of the 40 mismatch samples, against 0.25 V).

The supply bench puts a tone on vdd. The gain from vdd to rfout at typical is -3.1 dB at 1 MHz,
-3.6 dB at the rfout loop's unity-gain frequency (0.81 MHz), +3.3 dB at 1 GHz and -1.3 dB at
5.5 GHz, with a peak of +3.7 dB near 150 MHz (schematic).

The crossings of the specification's ranges that CI leaves out are run by `make crossings`
(table in `doc/crossings.md`, schematic). Every row holds there but the gain at ss, 1.08 V,
85 C with bcs passives (11.85 dB, with 12.20 dB of transient gain), which stands in
`signoff/pending`. The design review is kept in `doc/design_review.rst`, and design failures with
their fixes in `doc/failures.md`.

## Tools

The project needs ngspice 45, xschem, Magic, Netgen, KLayout with its Python module (in
`$PYTHON_EXE`), the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), GNU make, Python 3
with pytest, and `signoff`, the sign-off command that judges the benches against the locked
specification. Only a run whose last line is SIGNOFF PASS is
signed off. While rows stand in `signoff/pending` the verdict is SIGNOFF OPEN.

## Running

The main job, the typical benches and their table:

    make typical

The tests, as CI runs them (the netlists from source, pytest on our own measurement code, then
`signoff run` whole on `signoff/lna.toml` and `signoff/lna_core.toml`, then the open items):

    bash .ci/run

`make test` is the test command that `.ci/run` calls after installing pytest. One bench at
one corner, while designing:

    signoff sim signoff/lna.toml noise --corner typical

The loop bench (`benches/loop.py`) measures the IP's feedback loops: the rfout loop and the
cascoded replicas of M2N and M3. Each loop is opened at one terminal of a device or cell, in
the bench's own copy of the netlist. The rfout loop is opened at the core's vbp input and each
replica loop at its device's gate. The terminal moves onto a net of its own and reaches its net
through a 0 V source, so the DC point and the terminal's load stay as they are. One AC analysis drives that source and a second one drives a current into the driving
net (Middlebrook's double injection), which gives the loop gain T with no error from the
impedances on either side of the break. For a terminal that draws no current, T is
-v(return)/v(inject). The bench prints the unity-gain frequency, the phase margin and, where the
phase reaches -180 degrees, the gain margin of each loop. The loops are named at the top of
the script by the instance path of the broken device or cell and the net of the terminal (for
example `xdut.xcore` and `vbp` for the rfout loop), so a renamed or new loop needs a line there. A loop whose gain never reaches
unity fails the bench, as does a device that is not found.

The corners in CI leave some crossings of the specification's ranges out. The ac, noise
and tran benches run once at each of them, outside CI, and the figures go into
`doc/crossings.md`:

    make crossings

The drawn core in layout/ is the third cut's cascode form, kept as the starting point of the
redraw and out of the sign-off until then. `layout/lna_core.tcl` is one Magic script that places
every device from a size table at its top. `make layout` writes its GDS under build/, `make
layout-caps` extracts it and prints the wiring capacitance of its RF nets, `make layout-png`
renders `doc/lna_core_layout.png`, and `make kit-rules` runs our own check of the kit's rules
LU.b and wide-metal spacing on it. The noise split by device runs on the schematic through
`tools/design.toml`.

![lna_core layout, third cut](doc/lna_core_layout.png)

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | schematics and hand-written SPICE of the IP |
| benches/ | ngspice decks (tran, ac, noise, sparam, mc, iip3, supply, the core's own ac, the noise split) with their shared fixture and bias check, and the loop-gain and model scripts |
| signoff/ | sign-off configurations of the LNA and of the core, the locked limits and the open items |
| model/ | the real-number model, its Icarus testbenches, the fit of a3 and the long records |
| layout/ | the Magic script of the third cut's core and its GDS, capacitance, kit-rule and picture steps |
| tools/ | the noise split configuration, the crossings run and the datasheet generator |
| tests/ | tests of our own measurement code, their cases and the planted faults |
| doc/ | design review, design failures, the crossings table, the datasheet of the third cut and its plots |
