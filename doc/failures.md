# Design failures

Each entry is a failure met while designing, with its cause and the fix. Figures are from
schematic simulations at the typical corner unless an entry says otherwise. Some early runs
simulated the RF core alone with ideal bias voltages in place of lna_bias, outside the
project's benches, and their entries say so. The others ran the project's benches through
`signoff sim` on copies of the netlists with the sizes named.

## Gain short by 3 dB with R_L at 60 ohm

Core alone with ideal bias voltages. The first cut took R_L near 60 ohm with the whole of
I2 + I3 (about 8 mA) through it, as the plan's current budget had it. Gain from the pin was 9.6 dB at 1 GHz and 7.8 dB at 6 GHz, and
V(S) sat 30 mV above V_DSAT of M2. The plan's gain estimate of 2 gm2 R_L holds only with
R_B open and a lossless coupler: with R_B = 200 ohm the M3 path adds about 0.55 of the M2
path, and k2 is about 0.9, so the gain is nearer 1.4 gm2 R_L. With the full current in R_L,
a larger R_L leaves no room for M4 at 1.2 V.

Fix: an rppd bleed of about 146 ohm from vdd into S carries about 5.5 mA of I2, so M4 and
R_L carry only about 4.6 mA, and R_L rises to about 115 ohm. The bleed is a resistor rather
than the plan's PMOS, because a PMOS bleed of the same current added 0.15 to 0.19 to F - 1
against 0.08 for the resistor. The price is that the bleed current falls with vdd, which
costs headroom for M4 at 1.08 V.

## Capacitance at Y over its budget

Core alone with ideal bias voltages. M1 alone puts about 70 fF of C_gd on Y (0.58 fF/um at
L = 0.13 um, W = 120 um), so with M3, the coupler and the wire Y carries about 100 fF against the 80 fF budget. v(Y)/v(X) lags by
8 degrees at 1 GHz and 40 degrees at 6 GHz, and the gain of the M3 path falls by 2 dB across
1 to 6 GHz. No fix in this step: a narrower M1 at higher current density raises V(rfin) or
needs a smaller R_B, and both cost more noise than they save. The design sweep keeps this
trade in view.

## vb4 still slewing at the transient's gain window

In the first bias, vb4 came from a PMOS follower with a 6 uA pull-up, and that current alone
charged the bypass of M4 through R_g4. The tran bench found V(S) at 0.14 V at the start of its
gain window against 0.36 V at the operating point, and withheld its figures. The ramp had
ended 400 ns earlier, which is ten times the slowest RC of the bias, but the start-up was
slew-limited rather than RC-limited.

Fix: the pull-up carries 25 uA, so vb4 settles about 150 ns after the ramp. The bench's check
now agrees within 0.1 mV at typical.

## Gain, flatness and NF at the slow corner

At ss, 1.08 V and 85 C the loop that sets vb4 reaches vdd, V(S) falls to 0.29 V, and M4 sits
0.06 V into triode. Gain falls to 10.3 dB and NF rises to 5.6 dB. Two attempts so far, both
schematic runs of the ac and noise benches at slow:

1. M4 widened from 100 um to 150 um, with its copies in the bias widened to hold the current
   density. V(S) rose to 0.32 V, but V(rfout) fell and M4 stayed 0.09 V into triode. Gain
   fell to 9.9 dB.
2. M4 widened to 200 um the same way. Gain fell to 9.3 dB.

The cause is the drop I_L R_L of 0.59 V at 1.08 V with wcs resistors, together with the bleed
current, which falls with vdd. Not fixed in this step. The rows gain, function, nf, flatness
and the mismatch yield stay open at slow.

## R_B of 250 ohm

R_B = 250 ohm with R_d = 300 ohm lowered NF at typical by 0.2 dB, but put vg1 at 0.925 V at
slow_cold against its 0.93 V budget. R_B is 225 ohm instead, which gives vg1 = 0.90 V there
and costs 0.1 dB of NF against the 250 ohm point.

## Typical budgets for gain at 6 GHz, S11 and power

The plan's typical budgets were at least 13.5 dB of gain at 6 GHz, S11 at most -8 dB and at
most 13 mW. The design gives 12.67 dB, -7.70 dB and 14.2 mW (`signoff run`, schematic). The
three pull against each other and against NF, and each was tried:

- S11. Narrowing M2 to gm/ID 7.1 (162.5 um, same current) gave -8.12 dB at typical, but cost
  0.2 dB of gain and 0.05 dB of NF at typical, and 0.3 dB of gain and 0.1 dB of NF at slow,
  where those rows already miss. The design keeps M2 at 180 um, and S11 keeps 0.5 dB of
  margin on its -7 dB row at every corner.
- Power. Cutting I2 to 7.2 mA brings the supply to 12.7 mW, but costs 0.2 dB of gain and
  0.1 dB of NF. The power row allows 20 mW, so the current stays.
- Gain at 6 GHz. The sweep (`doc/sweep_r12.md`) reaches 13.5 dB only with M2 at gm/ID 9,
  where S11 is -6 dB. The rppd bleed shunts about 13 % of the signal current at S, which is
  1.2 dB: in the core alone with ideal bias voltages, an ideal current source in its place gave 14.4 dB at 6 GHz and 4.15 dB of NF. A
  PMOS source with rppd degeneration, sized for the same 5.4 mA, recovers only 0.2 to 0.5 dB
  of gain and adds 0.08 to 0.24 to F - 1 with its own noise and the capacitance of its drain
  on S, so NF rose to 4.6 to 5.1 dB in every size tried (60 to 400 um, L of 0.13 to 0.5 um).
  The resistor stays.

## Gain and headroom at 1.08 V and 85 C (third attempt)

The two attempts above widened M4 alone. The third retuned the sizes that the headroom
couples, all together: M1's width and current, R_d, R_B, M2's width and current, M3, the bleed,
R_L, M4 and the V(S) resistor RS. A random search over these sizes ran on the core with
ideal-current replicas (a scratch deck, not committed) at typical, slow and fast_hot, scored on
every row and on the saturation margins, vg1 and vb4. With the resistor bleed the best point gave
12.0, 11.4 and 11.5 dB of least gain, with NF of 4.56, 5.18 and 5.11 dB. The resistor's
7 mS at S takes a quarter of the signal current from M4, and its current falls at 1.08 V, so
no size of it freed both headroom and gain.

Fix: the bleed is a PMOS current source (MB, 240 um at L = 0.13 um, 38 ohm of rppd in its
source, well tied to its source) whose current is a multiple of iref, like every other branch.
With M1 at 50 um, M2 at 200 um, M4 at 140 um, R_L at 98 ohm (10 um wide) and RS at 82 um,
`signoff sim` of the ac, noise and tran benches on the schematic gives:

| Corner | Gain, least (dB) | Transient gain (dB) | Flatness (dB) | NF (dB) | M4 above V_DSAT (V) |
|---|---|---|---|---|---|
| typical | 12.9 | 13.3 | 0.95 | 4.43 | 0.31 |
| slow | 11.8 | 12.3 | 1.04 | 5.15 | 0.12 |
| slow_cold | 13.5 | 14.0 | 1.07 | 3.56 | 0.20 |
| fast | 13.5 | 13.9 | 0.87 | 3.71 | 0.51 |
| fast_hot | 12.3 | 12.8 | 1.04 | 5.01 | 0.09 |

Every device now stays saturated and the vb4 loop regulates at every corner, and the function
row is met at every corner. The gain row still misses by 0.2 dB at slow, and flatness by up to
0.07 dB at the cold and hot corners, after three recorded attempts. The least gain at slow
moves with the output pole (R_L against 120 fF of mixer and about 100 fF of M4, R_L and wire)
and with the pole at Y, which the bleed cannot help.

## Bleed gate bias at the floor

The first PMOS bleed was 100 um at L = 0.17 um with a diode-connected replica. Its gate needed
vbb = 0.16 V at typical, which left the NMOS sink of the replica in triode, so the bleed carried
4.05 mA of its 6.0 mA. At slow vbb reached 0 V and the bias stopped regulating. The fix has
three parts, made together: MB widened to 240 um at L = 0.13 um, the wells of MB and its replica
tied to their sources (which takes the body effect out of V_SG), and a follower MNF that drives
vbb from the replica's drain, so the sink keeps 0.2 V above V_DSAT at slow. vbb is 0.05 V at
slow_cold and 0.09 V at slow, so the bleed has little room left there.

## Bleed noise

The PMOS bleed adds 0.19 to F - 1 at typical and 0.25 at slow, against 0.07 and 0.09 for the
resistor it replaced, because a degenerated source is no quieter than 4kT/R_deg once
gm R_deg passes 1, and the 38 ohm that fits under 1.08 V is small. It costs about 0.1 dB of NF
and gains about 0.9 dB of gain. NF at slow is 5.15 dB against the 5.0 dB row, and 5.01 dB at
fast_hot. Lowering the bleed from 6.6 to 5.7 mA left its share unchanged (0.247 at slow).

## vb4 loop open at slow_cold

With RS at 88 um (V(S) 0.36 V at typical), vb4 reached vdd at slow_cold, where V_GS of M4 is
largest, and the loop bench found a loop gain of -31 dB at 10 Hz: the loop had stopped
regulating. RS at 76 um closed it but cost 0.1 dB of gain and 0.05 dB of NF at slow through
M2's margin. RS sits at 82 um, where the loop regulates at every corner with at least 96 degrees
of phase margin.

## NF at typical, three attempts

1. The first cut's sweep of M2's gm/ID and R_L (`make sweep`) found 4.46 dB at best with S11
   under -7 dB.
2. Resistor bleed, scratch deck with ideal-current replicas: M1 at 60 um and nothing else
   changed gave 4.25 dB at typical, with M4 out of saturation and 5.9 dB at slow. The search
   points that kept every device saturated gave 4.41 to 4.56 dB at typical.
3. The PMOS bleed design above: 4.24 dB with the first (diode-biased) bleed and 4.43 dB with the
   bleed that holds its current at slow.

The shares of F - 1 at 5.5 GHz in the last design are M2 0.52, R_B 0.25, R_d 0.23, the bleed
0.19, R_L 0.18, M3 0.11 and M4 0.08. Reaching 4.0 dB needs F - 1 of 1.51, so every share but M2's
would have to halve, and R_B and R_d are held by vg1 at slow_cold and M1's headroom. The row
nf_typical stays open with 4.43 dB.

## Gain, NF and S11 lost to the drawn core's wiring

The first drawing of the core with the PMOS bleed cost 1.2 dB of least gain at typical
against its schematic without wire loads (13.35 against 12.17 dB), 0.3 dB of NF, and took S11
from -8.19 to -7.30 dB, because the input capacitance at 6 GHz grew from 450 to 514 fF. Runs on
copies of the extracted netlist, each with the capacitors of one net deleted (ac bench, typical),
put 57 fF of that on g2: the 51 fF under CC2's bottom plate reaches X through the 5.4 pF coupler
almost whole, wherever the plate is drawn, and 7.7 fF from s to g2 is multiplied by M2's gain.
Deleting the capacitors on s, y, rfout and rfin gave back 0.27, 0.27, 0.17 and 0.12 dB of gain.

Fix, in two parts. The layout moved M2's gate strap to its source side and spaced the finger
bands, which took s from 140 to 121 fF in all and s to g2 from 7.7 to 4.9 fF, for 0.08 dB of
gain. Most of what is left is metal inside the transistor cells. Then the sizes were retuned
together against a schematic that carries lumped copies of the extracted capacitances (a
scratch search over M1, I1, R_d, R_B, M2, I2, M3, I3, M4, R_L, the bleed and RS, about 180
points at five corners), and the chosen point was drawn and checked on the extracted core:
M1 40 um, R_d 290 ohm, R_B 186 ohm, M2 190 um at 8.5 mA, M3 33 um at 1.7 mA, M4 140 um and the
bleed at 6.3 mA. On the extracted core this gives -7.44 dB of S11 at worst (from -7.14 dB) and
flatness 0.06 to 0.11 dB lower at every corner, for 0.1 to 0.25 dB less gain. RS stayed at 82 um: at
88 um the vb4 loop opened again at slow_cold with M4 at 130 um.

The search found no point that holds S11 and meets gain or NF at slow. Raising I2 to 11 mA with
M2 at 240 um gave 12.0 dB and 5.14 dB at slow in the lumped model, but S11 of -6.5 dB and M4 in
triode at fast_hot. Raising I2 alone to 10.5 mA gained 0.3 dB and no NF, because the bleed's
noise grows with its current. The rows gain, function, flatness, nf and mismatch_yield stay
open with the figures in signoff/pending.

## Bleed replica in triode

With the follower MNF at 2 um, dbb sat one strong-inversion V_GS above vbb, so the replica MBR
had only 0.175 V of V_SD against 0.29 V of V_DSAT at typical. Its loop gain stayed under unity
(-0.4 dB at typical, -5.9 dB at fast), which the loop bench reports as a failure, and the
bleed followed its replica poorly. MNF is now 20 um in weak inversion with RF at 50 um, which
lowers dbb by about 0.2 V. MBR keeps 0.06 V above V_DSAT at typical and 0.016 V at fast, and
the vbb loop has at least 107 degrees of phase margin at every corner.

## NF at slow and the mismatch yield, fourth attempt

The mismatch row wants NF at most 5.3 dB in 38 of 40 samples at slow. The second cut's drawn
core gave 5.55 dB at slow and no sample under the threshold. Three changes were made, and every
figure below is from `signoff sim` of the ac, noise and mc benches on the extracted core, with
lna_bias as its schematic.

1. Wiring inside the transistor cells. Most of the capacitance of s was the metal1 of
   neighbouring source and drain contact columns, which ran side by side down every finger. The
   contacts of each column were cut back to a span beside its own band. s fell from 119 to
   25 fF, y from 17.6 to 13.1 fF and rfout from 30.5 to 9.0 fF, and at slow NF went from 5.55
   to 5.48 dB and the least gain rose by 0.32 dB.
2. Sizes retuned together. A random search ran on copies of the extracted netlist, with
   fingers added to or taken from M2, M3, M4 and MB in the netlist and the resistors and bias
   replicas edited to match. It moved M2, M4 with its replica MC4, the bleed, R_L, M1, R_B with
   I1, R_d with M3, and CC3, over about 200 points at typical, slow, slow_cold and fast_hot. A
   point was scored on NF at slow, with S11 at most -7.12 dB, every device at least 0.05 V
   above V_DSAT, and flatness and gain at typical held at 0.975 dB and 12.08 dB. The chosen
   point: M2 195 um (from 190), M4 155 um (from 140), M3 30 um (from 33) with R_d 346 ohm
   (from 290), R_B 202 ohm (from 186) with I1 5 % lower so that vg1 stays in its window at
   slow_cold, and CC3 0.78 pF (from 0.94 pF), whose bottom plate loads y. The search scripts
   were scratch work and are not committed.
3. Replicas four times wider. In the mismatch run the third-worst sample stood 0.073 dB above
   the mean NF, and NF followed V(rfin) and V(y), that is I1. With MR1, MR2, MR3 and MC4 four
   times wider at four times their feeder currents, and MBR twice, it stands 0.051 dB above.
   A larger iref mirror (MN0, MN1 and MNB at L = 4 um) and a wider MR1 alone changed nothing.

The layout was then brought to the kit's DC current-density limits (see the design review),
which put s on a TopMetal1 strap and cost 0.03 dB of NF at slow.

`signoff run signoff/lna.toml --only spec` on the result gives NF 5.31 dB at slow (from 5.55),
5.13 dB at fast_hot (from 5.37) and 4.55 dB at typical (from 4.78). The mismatch row passes
13 of 40 samples (NF 5.24 to 5.39 dB, mean 5.31 dB). Gain at typical is 12.20 dB, so that row
is met there now, and 11.12 dB at slow. S11 keeps 0.12 dB at fast_hot (-7.12 dB, from -7.44).

Tried on copies of the extracted netlist at slow and dropped:

- A capacitor from Y to X, to cancel input capacitance. v(Y)/v(X) is only 2.0 with 46 degrees
  of lag at 6 GHz, so the capacitor took conductance off the input. With 30 fF S11 went from
  -7.56 to -7.29 dB and gain fell by 0.3 dB.
- A cascode on M1 to take its drain capacitance off y. NF rose by 0.16 to 0.40 dB for cascodes
  of 10 to 40 um before any retuning, and it was not pursued.
- CC2 at half its area. S11 gained 0.6 dB and NF lost 0.1 dB, and spending the S11 on a wider
  M2 came out 0.03 dB better than widening M2 alone.
- The bottom plate of CC2 or CC3 on the other side of its coupler. No change.
- MB twice as wide with 1.5 times its degeneration. NF unchanged, S11 0.16 dB better, gain
  0.25 dB lower and flatness 0.05 dB worse.
- CG1 and CG4 at 5.4 pF. NF 0.004 dB lower, but vb4 then settled too slowly at slow_cold for
  the tran bench's gain window, because MP5 charges CG4 with 25 uA. Reverted.
- R_g2 and R_g3 doubled. NF 0.014 dB lower on the netlist, not drawn, because gate feed
  resistors of that length do not fit the layout's feed rows.

What is left is not a size. At slow the schematic's F - 1 splits into M2 0.68, R_B 0.28, the
bleed 0.24, R_L 0.24, R_d 0.23, M4 0.13 and M3 0.12 (noise split bench), and the drawn core adds
0.41 dB, of which the bottom plates of the two couplers (57 fF at g2 and 9 fF at g3) are
0.21 dB (a run with those capacitors deleted from the netlist). Every size move that is left
trades NF at slow against S11 at fast_hot at about 0.3 dB of NF for 1 dB of S11, and S11 has
0.12 dB left. R_B, the best trade at 0.6 dB for 1 dB, is held by vg1's window at slow_cold. The
yield needs a mean NF near 5.24 dB, and the best point that keeps every met row met gives
5.31 dB. The rows nf, nf_typical and mismatch_yield stay open with these figures.

## tran bench over its time limit in CI

The first CI run of the third cut stopped the tran bench at typical after its 10 minutes, so the
rows function, function_typical and power had no figure. Run alone, the bench took 9.0 minutes
on the third cut's extracted core against 6.5 minutes on the second cut's, and CI runs eight
benches at once. The output points are the same (3 ps over 525 ns), so the time goes into more
internal steps or a larger netlist. Which of the changes (the via stacks of the current-density
sizing, or the wider replicas) costs the time was not measured. The bench's limit in
signoff/lna.toml is now 20 minutes.

## Model bench crashed on stray bytes from ngspice

A CI run on 41bd5cf failed in pytest: for the test case model_garbled.spice, ngspice echoed two
stray bytes (0xbc 0x7f) after its "What is this?" message, and the bench's run helper decoded
the log as strict UTF-8, so it raised a decoding error instead of its own failure. The same
case had passed in the earlier runs, so the bytes differ from run to run. The helper in
benches/ngspice_tools.py now reads the log with undecodable bytes replaced and still judges
the run by its exit code and error lines. tests/test_model.py has a stand-in ngspice that
prints those bytes, with exit code 0 and 1; both cases failed on the old helper and pass now.
