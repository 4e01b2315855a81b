# bohwlancancel: noise-cancelling wideband LNA on IHP SG13G2

bohwlancancel is a low-noise amplifier for the 5 to 6 GHz band of an 802.11a receiver,
delivered as hard IP on IHP SG13G2 with sg13_lv devices and a 1.2 V supply (1.08 to 1.32 V,
-40 to 85 C). A common-gate device M1 matches the 50-ohm source with no input coil. Its
channel noise appears with opposite signs at its source and drain, and two common-source
paths sense those two nodes and sum their currents in a shared load, so the signal adds
while M1's noise cancels. The output drives the mixer (120 fF in parallel with 1 kOhm).

This is the second cut: every block is transistors, the bias holds every device saturated at
all five corners, and the core is drawn in Magic. The rows still open are listed in
`signoff/pending` with their best figures.

## Block diagram

```
             vdd                      vdd          vdd
              |                        |            |
             R_d                      R_L          RBD
              |                        |            |
   vg1 -R-+-||M1 (CG)     vb4 -R-+-||M4 (cascode)  MB||-+-R- vbb   (bleed, gate to vdd
          |   | Y                |     | S ---------+     |          through CGB)
        C_g1  |                C_g4  +--+--+           CGB
              |                      M2    M3 <-- C_c3 -- Y   (R_g3 from vb3)
  rfin X -----+ source               ^
    |                                +-- C_c2 -- X            (R_g2 from vb2)
   R_B
    |            lna_bias: iref -> vg1, vb2, vb3, vb4, vbb (replicas of M1, M2, M3, M4, MB)
   vss
                 rfout (drain of M4) -> mixer, 120 fF || 1 kOhm
```

M2 senses X and M3 senses Y. The noise of M1 cancels when gm3 R_d matches
k2 gm2 (R_s || R_B), where k2 is the coupler ratio at M2's gate, and the sizes were then
tuned by simulation with the phase of both paths at 6 GHz in view. The cascode M4 keeps
M2's C_gd from being multiplied at the input. The PMOS MB feeds about 6.4 mA of M2's and M3's
current into S, so that R_L carries only about 3.9 mA and M4 keeps its V_DS at 1.08 V. MB is a
current source with a 38 ohm rppd in its source, so it takes little of the signal current at S,
which the resistor bleed of the first cut did (a quarter of it).

Every branch of lna_bias mirrors iref, so the bias is not self-biased and has no zero-current
state: no start-up circuit is needed and no start-up row applies. The tran bench ramps the
supply and iref from 0 V and shows the bias settling before its gain window. The bias has
three kinds of local loop, and the loop bench shows each one stable: the loop that sets vb4
(MC4, MP4 and the follower MF), the cascoded replicas of M2 and M3 (MR2 under MC2, MR3 under
MC3), and the follower MNF that drives the bleed's gate from its replica.

## Ports

| Port | Direction | DC level (typical) | Use |
|---|---|---|---|
| rfin | in | 0.21 V | RF input, driven through a DC block |
| rfout | out | 0.82 V | to the mixer, which is AC-coupled |
| iref | in | 0.62 V | 100 uA reference current sunk into the IP |
| vdd | supply | 1.08 to 1.32 V | |
| vss | supply | 0 V | |

## Cells

| Cell | Source | Contents |
|---|---|---|
| lna_cg | cells/lna_cg.sch | M1, R_B, R_d, gate feed and 3 pF bypass |
| lna_cancel | cells/lna_cancel.sch | C_c2 (5.4 pF), R_g2, M2 |
| lna_combiner | cells/lna_combiner.sch | C_c3, R_g3, M3, cascode M4 with its bypass, R_L, the PMOS bleed MB with RBD, R_gb and C_gb |
| lna_bias | cells/lna_bias.sch | reference mirror, replicas of M1, M2, M3, M4 and MB, vb4 loop |
| lna_core | cells/lna_core.spice, layout/lna_core.tcl | the three RF leaves and estimated wire loads on X, Y, S and rfout; the drawn core |
| lna | cells/lna.spice | lna_core and lna_bias |

The schematics are hand-drawn in xschem with the kit's symbols and are netlisted by
`make netlists`. The two SPICE files are hand-written.

## Results

Figures from the extracted core (Magic, capacitance only) with lna_bias as its schematic,
from the whole `signoff run signoff/lna.toml` that `bash .ci/run` makes on a clean clone of
this design. The Rollett rows are run on the same extracted netlist. No real-number model
exists yet.

| Row | Limit | typical | slow | slow_cold | fast | fast_hot |
|---|---|---|---|---|---|---|
| Transient gain at 5.5 GHz from power-up (dB) | at least 12 | 12.47 | 11.43 (missed) | 13.19 | 13.18 | 11.88 (missed) |
| Gain, least over 5 to 6 GHz (dB) | at least 12 | 12.00 | 10.91 (missed) | 12.65 | 12.75 | 11.38 (missed) |
| Flatness over 5 to 6 GHz (dB) | at most 1 | 0.98 | 1.08 (missed) | 1.09 (missed) | 0.88 | 1.05 (missed) |
| S11, greatest over 5 to 6 GHz (dB) | at most -7 | -7.62 | -7.56 | -7.56 | -7.62 | -7.44 |
| NF, greatest over 5 to 6 GHz (dB) | at most 4.0 at typical, 5.0 at every corner | 4.78 (missed 4.0) | 5.55 (missed) | 3.84 | 3.99 | 5.37 (missed) |
| Rollett K, least over 0.1 to 30 GHz | above 1 | 25.0 | 23.5 | 23.4 | 25.5 | 19.6 |
| Magnitude of det S, greatest over 0.1 to 30 GHz | below 1 | 0.49 | 0.51 | 0.51 | 0.46 | 0.50 |
| Least phase margin of the bias loops (deg) | at least 45 | 96.3 | 102.2 | 102.9 | 97.9 | 97.2 |
| NF and S11 yield, 40 mismatch samples, slow | at least 38 of 40 | | 0 of 40 (missed) | | | |
| Power (mW) | at most 20 | 14.72 | | | | |
| Core gain, extracted core alone (dB) | at least 12 | 12.00 | 10.91 (missed) | 12.65 | 12.75 | 11.38 (missed) |
| IIP3, stretch (dBm) | at least -12 | -1.18 | | | | |
| NF, stretch (dB) | at most 3.5 | 4.78 (missed) | | | | |

Every missed row stands in `signoff/pending` with its reason and its attempts. Against its
schematic without wire loads, the drawn core costs about 1.2 dB of gain, 0.3 dB of NF and
0.9 dB of S11, most of it in the metal of the transistor cells on s, y and rfout and in the
plate of CC2 under M2's gate (doc/failures.md). At 1.08 V and 85 C every device stays
saturated, but the gain and NF rows miss there. The bleed keeps R_L's current at 3.9 mA, and
its own noise (a quarter of F - 1 at slow) sets part of the NF miss.

The crossings of the specification's ranges that CI leaves out are run by `make crossings`
(table in `doc/crossings.md`, extracted core). Only ss at 1.32 V and -40 C meets every row
there. The hot crossings at 1.08 V miss gain and NF as the slow corner does, and ss with bcs
passives at 1.08 V and 85 C is the worst case (9.6 dB of gain, 6.2 dB of NF). Each missed
crossing is listed in `signoff/pending`. The design review is kept in `doc/design_review.rst`, and
design failures with their fixes in `doc/failures.md`.

## Tools

The project needs ngspice 45, xschem, Magic, Netgen, KLayout with its Python module (in
`$PYTHON_EXE`), the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), GNU make, Python 3
with pytest, and `signoff`, the sign-off command that judges the benches and the drawn core
against the locked specification. Only a run whose last line is SIGNOFF PASS is
signed off. While rows stand in `signoff/pending` the verdict is SIGNOFF OPEN.

## Running

The main job, the typical benches and their table:

    make typical

The tests, as CI runs them (the netlists and the core's GDS from source, pytest on our own
measurement code, then `signoff run` whole on `signoff/lna.toml` and `signoff/lna_core.toml`,
then the open items):

    bash .ci/run

`make test` is the test command that `.ci/run` calls after installing pytest. One bench at
one corner, while designing:

    signoff sim signoff/lna.toml noise --corner typical

The loop bench (`benches/loop.py`) measures the bias loops in lna_bias. Each loop is opened
at one gate, in the bench's own copy of the netlist. The gate moves onto a net of its own and
reaches its driving net through a 0 V source, so the DC point and the gate's load stay as they
are. One AC analysis drives that source and a second one drives a current into the driving
net (Middlebrook's double injection), which gives the loop gain T with no error from the
impedances on either side of the break. For a gate that draws no current, T is
-v(return)/v(gate). The bench prints the unity-gain frequency, the phase margin and, where the
phase reaches -180 degrees, the gain margin of each loop. The loops are named at the top of
the script by the instance path of the broken device (for example `xdut.xbias.xmc4` for the
vb4 loop), so a renamed or new bias device needs a line there. A loop whose gain never reaches
unity fails the bench, as does a device that is not found.

The corners in CI leave some crossings of the specification's ranges out. The ac, noise
and tran benches run once at each of them, outside CI, and the figures go into
`doc/crossings.md`:

    make crossings

The core is drawn by `layout/lna_core.tcl`, one Magic script that places every device from a
size table at its top. `make layout` writes the GDS under build/, `make layout-caps` extracts
it and prints the wiring capacitance of rfin, y, s and rfout, and `make layout-png` renders
`doc/lna_core_layout.png`. A resize of the core is an edit of both the schematic and that
table, and `signoff run signoff/lna_core.toml` checks DRC, LVS and the core's gain row.
Design sweeps run on the schematic through `tools/design.toml`, which adds the noise split by
device (`make sweep`, `make sweep-m1`).

![lna_core layout](doc/lna_core_layout.png)

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | schematics and hand-written SPICE of the IP |
| benches/ | ngspice decks (tran, ac, noise, sparam, mc, iip3, the core's own ac, the noise split) with their shared fixture and bias check, and the loop-gain script |
| signoff/ | sign-off configurations of the LNA and of the drawn core, the locked limits and the open items |
| model/ | the fit of the model's third-order term |
| layout/ | the Magic script of lna_core and its GDS, capacitance and picture steps |
| tools/ | the design sweeps, their configuration and the crossings run |
| tests/ | tests of our own measurement code, their cases and the planted faults |
| doc/ | design review, design failures, the sweeps' tables, the crossings table and the layout picture |
