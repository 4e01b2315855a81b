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
M2's C_gd from being multiplied at the input. The PMOS MB feeds about 6.3 mA of M2's and M3's
current into S, so that R_L carries only 3.5 to 3.9 mA and M4 keeps its V_DS at 1.08 V. MB is a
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
| rfin | in | 0.24 V | RF input, driven through a DC block |
| rfout | out | 0.86 V | to the mixer, which is AC-coupled |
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

Schematic figures, with estimated wire loads, from the whole `signoff run signoff/lna.toml`
that `bash .ci/run` makes on a clean clone of this design. No layout is extracted yet, so
no figure here is from an extracted layout, and no real-number model exists yet.

| Row | Limit | typical | slow | slow_cold | fast |
|---|---|---|---|---|---|
| Transient gain at 5.5 GHz from power-up (dB) | at least 12 | 13.13 | 10.80 (missed) | 13.27 | 13.98 |
| Gain, least over 5 to 6 GHz (dB) | at least 12 | 12.67 | 10.33 (missed) | 12.77 | 13.56 |
| Flatness over 5 to 6 GHz (dB) | at most 1 | 0.96 | 1.02 (missed) | 1.08 (missed) | 0.87 |
| S11, greatest over 5 to 6 GHz (dB) | at most -7 | -7.70 | -7.78 | -7.66 | -7.50 |
| NF, greatest over 5 to 6 GHz (dB) | at most 4.0 at typical, 5.0 at every corner | 4.55 (missed 4.0) | 5.61 (missed) | 3.90 | 3.78 |
| Rollett K, least over 0.1 to 30 GHz | above 1 | 24.8 | 16.2 | 25.3 | 41.4 |
| Magnitude of det S, greatest over 0.1 to 30 GHz | below 1 | 0.45 | 0.46 | 0.48 | 0.43 |
| NF and S11 yield, 40 mismatch samples, slow | at least 38 of 40 | | 0 of 40 (missed) | | |
| Power (mW) | at most 20 | 14.2 | | | |
| IIP3, stretch (dBm) | at least -12 | -3.1 | | | |
| NF, stretch (dB) | at most 3.5 | 4.55 (missed) | | | |

Every missed row stands in `signoff/pending` with its reason. At slow (1.08 V, 85 C) the
cascode gate bias reaches vdd and M4 runs in triode, which costs gain and noise. The design
sweep of M2's gm/ID and R_L (`make sweep`, table in `doc/sweep_r12.md`) finds no point under
4.46 dB at typical with S11 under -7 dB, because M2's own channel noise is two thirds of
F - 1. The design review of the plan is kept in `doc/design_review.rst`, and design
failures with their fixes in `doc/failures.md`.

## Tools

The project needs ngspice 45, xschem, the IHP SG13G2 kit under `$PDK_ROOT` (default
`/opt/pdk`), GNU make, Python 3 with pytest, and `signoff`, the sign-off command that judges
the benches against the locked specification. Only a run whose last line is SIGNOFF PASS is
signed off. While rows stand in `signoff/pending` the verdict is SIGNOFF OPEN.

## Running

The main job, the typical benches and their table:

    make typical

The tests, as CI runs them (pytest on our own measurement code, then `signoff run` whole on
`signoff/lna.toml`, then the open items):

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

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | schematics and hand-written SPICE of the IP |
| benches/ | ngspice decks (tran, ac, noise, sparam, mc, iip3) with their shared fixture and bias check, and the loop-gain script |
| signoff/ | sign-off configuration, the locked limits and the open items |
| model/ | the fit of the model's third-order term |
| tools/ | the design sweep and the crossings run |
| tests/ | tests of our own measurement code, their cases and the planted faults |
| doc/ | design review, design failures, the sweep's table and the crossings table |
