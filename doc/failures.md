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
- Gain at 6 GHz. The sweep of the cascode form (since removed with that form) reached 13.5 dB only with M2 at gm/ID 9,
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

1. The first cut's sweep of M2's gm/ID and R_L (`make sweep`, since removed with the cascode form) found 4.46 dB at best with S11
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

## The end of the cascode form

The drawn third cut missed NF at typical (4.55 dB against 4.0 dB), gain, NF and flatness at
the hot corners, and the mismatch row with 13 of 40 samples (`signoff run` on the extracted
core, in the fourth attempt above). Four recorded attempts on its sizes closed none of these:
M4 widened to 150 um and then to 200 um (Gain, flatness and NF at the slow corner), the sizes
retuned together with the PMOS bleed (Gain and headroom at 1.08 V and 85 C, third attempt),
and the retune against the drawn core's wiring and mismatch (NF at slow and the mismatch
yield, fourth attempt).

The cause was the form, not the sizes. The design review of the LNA plan (section Review of the
drawn third cut) simulated five other forms of the core on the schematic, each with the
project's lna_bias and fixture and only the core changed, through a scratch what-if deck of op,
ac and noise run by `signoff sim --schematic`. In those runs the third cut gave 4.22 dB of NF
at typical and the complementary pair 3.48 dB at 13.41 dB of gain. The bleed carries no signal,
so its noise is pure loss, 0.18 of F - 1 at typical in those runs and 0.24 at slow in the noise
split of the fourth attempt (split bench, schematic). The cascode adds its own noise (0.10 at
typical) and a pole at S, and the stack of R_L, M4 and M2 does not fit 1.08 V at 85 C. The
other forms each fell short elsewhere: without cascode and bleed R_L had to carry every
milliamp and the gain at typical fell to 11.5 dB, a bleed moved to rfout put the output pole
below 6 GHz, a bleed whose gate was coupled from X gave half of M2's transconductance per fF at
X, and a cascode on M2N alone brought back the headroom problem at slow.

Fix: the cancelling stage is a complementary pair, M2N and M2P, each coupled from X, with no
cascode and no bleed. The current that the bleed spent now flows in M2P and adds to gm2. A slow
loop in lna_bias holds the DC level of rfout through M2P's gate. The design review (Review of
the drawn third cut, and Review of the second plan) lists the parts and the runs that cover
them.

## tran and model benches over their time limits in CI

`bash .ci/run` on a clean clone failed after 28 minutes while the machine was busy with other
work. The tran bench passed its 20-minute limit at typical and the model bench its 15 minutes,
where the landing run had taken 13.6 minutes in all. The tran bench stepped 3 ps over the whole
525 ns with the tone from 500 ns, so nearly all its time went into the start-up, where nothing
is measured. The model bench ran its ngspice jobs three at a time, while signoff already runs
benches side by side on every core. Neither bench had three times its own run time as its
limit, so a busy machine was enough to stop both. The earlier raise of the tran limit to 20
minutes (tran bench over its time limit in CI) had only moved the edge.

Fix: the tran bench holds its tone back until the bias and the rfout loop have settled (8 us)
and lets the start-up take steps of up to 2 ns. A 12 GHz tone on a node of its own starts with
the RF tone, so that ngspice steps at about 3 ps in the gain window alone, and the bench prints
no figure when the steps there average more than 3.5 ps. Its gain is within 0.004 dB of a run
with 3 ps steps throughout. It takes at most 3 minutes a corner, 10 s at typical and 11 s at
slow (schematic, run alone). The model
bench runs its ngspice jobs one after another in at most 3 minutes, 46 s at typical and 56 s
at slow (schematic, run alone), with its window moved from 100 ns to 60 ns after the tone
starts. Every bench stays at least three times under its limit in signoff/lna.toml.

## Beta multiplier at M2N's length

The first bias of the complementary pair fed the M2N and M3 replicas from a beta multiplier
built at M2N's length and current density (1 um and 4 um at 0.13 um, 2 kOhm in the source),
so that its gm would follow M2N's. In strong inversion its current goes as 1/(mu R^2), and the
corners' resistor spread set it more than temperature did. In the ac bench on the schematic
M2N's current was 6.8 mA at typical, 5.7 mA at slow (wcs resistors) and 8.1 mA at fast (bcs),
the wrong way at both ends: gain fell to 12.0 dB at slow and S11 rose to -7.0 dB at fast.

Fix: the beta multiplier runs near weak inversion (40 um and 160 um at 1 um, 1.9 kOhm), where
its current rises with temperature, and it supplies half of each replica's current while the
iref mirror supplies the other half. At the typical process, resistors and supply, gm2n is
35.9, 36.7 and 36.3 mS at -40, 27 and 85 C (the ac bench's operating point at typical, run by
hand with the temperature changed). Over the corners the current then moves with temperature,
not with the resistor spread: 6.19 mA at typical, 5.88 mA at slow and 4.75 mA at slow_cold.

## vg1 out of its window at slow_cold

With the plan's starting sizes (M1 32 um, R_B at 11.4 um long, about 300 ohm) vg1 reached
0.943 V at slow_cold against its window of vdd - 0.15 V (0.93 V), and the ac bench printed no
figure there. The PMOS that feeds M1's replica was also left with 0.17 V at slow.

Fix: M1 widened to 44 um for a lower V_GS and R_B shortened to 10 um (about 265 ohm), with the
replica's current raised to 60 uA so that M1 keeps 0.9 mA. vg1 is now 0.917 V at slow_cold
(ac bench, schematic). R_B's share of F - 1 rose from 0.17 to 0.19 at typical (split bench).

## Rollett K below 1 above 18 GHz

Without the cascode, C_gd of M2N and M2P (42 and 29 fF in the split bench at typical) couples
rfout straight back to X. The sparam bench on the schematic gave K down to 0.87 at 28 GHz at
typical and 0.85 at fast_hot. Near 25 GHz S11 is -2.6 dB and S12 -16 dB at typical.

Fix: a 15 ohm rsil resistor (R_S2P) in series with M2P's gate. Ideal resistors of 3, 5, 10 and
25 ohm in series with both the M2N and M2P gates gave K of 1.06, 1.17, 1.39 and 1.83 at typical
for 0.11, 0.18, 0.35 and 0.82 dB of NF, and 10 ohm on M2P's gate alone gave K of 1.08 for
0.07 dB (sparam and noise benches on the schematic, with the resistors added to a copy of the
netlist). On M2P alone the cost is about half, because gm2p is half of gm2n. With the rsil, K is
at least 1.10 (fast) for 0.11 dB of NF at typical, and S11 improves by 0.24 dB (sparam, noise and
ac benches at the five corners, schematic).

## Budgets of the complementary pair on the schematic, three attempts

The plan's budgets for the schematic (gain at least 13.5 dB at typical and 12.8 dB at every
corner, flatness at most 0.8 dB, NF at most 3.5 dB at typical and 4.5 dB at every corner, S11 at
most -8.5 dB at typical and -8.0 dB at every corner, C_in at most 0.45 pF at fast and vbp at
least 0.25 V at slow) leave room for the redraw. Each attempt below ran the ac and noise benches
at the five corners with `signoff sim --schematic` on a copy of the netlists with the sizes
named, which were moved together.

1. The plan's starting sizes: M1 32 um at 0.87 mA with R_B at 11.4 um, R_d at 6.2 um, M2N
   100 um at 5.3 mA, M2P 80 um, M3 22 um at 1.05 mA and R_L at 7.5 um (about 200 ohm). Typical
   gave 12.8 dB of gain, 0.83 dB of flatness, -8.1 dB of S11 and 3.58 dB of NF. Slow gave
   11.7 dB of gain, under the row's 12 dB, and slow_cold had vg1 out of its window.
2. For gain: R_L at 9.5 um, M2N's current to 6.0 mA, and M1 at 44 um with R_B at 10 um. Typical
   gave 13.7 dB, 0.87 dB, -7.9 dB and 3.62 dB, and slow 12.5 dB with 4.31 dB of NF, but S11 was
   -7.6 dB at fast and fast_hot, C_in 537 fF at fast, flatness 1.00 dB at slow_cold and vbp
   0.18 V at slow.
3. For S11 and C_in: M2N at 85 um and M2P at 70 um, R_L raised to 11 um to keep the gain, M1 at
   38 um with R_B at 9 um. Typical met S11 with -8.7 dB at 13.7 dB of gain, but NF rose to
   3.77 dB, slow gave 12.3 dB with 4.53 dB of NF and vbp 0.13 V, C_in was still 474 fF at fast
   and flatness 1.00 dB at slow_cold.

The design kept the middle ground with R_S2P added for K (above): M1 44 um, R_B 10 um, R_d
5.6 um, M2N 95 um at 6.2 mA, M2P 75 um, M3 22 um at 1.2 mA and R_L 9 um (about 240 ohm).

| Corner | Gain (dB) | Flatness (dB) | S11 (dB) | NF (dB) | C_in at 6 GHz (fF) | vbp (V) |
|---|---|---|---|---|---|---|
| typical | 13.44 | 0.84 | -8.30 | 3.78 | 471 | 0.367 |
| slow | 12.18 | 0.87 | -8.61 | 4.52 | 433 | 0.163 |
| slow_cold | 13.17 | 0.97 | -8.72 | 3.18 | 443 | 0.228 |
| fast | 14.28 | 0.80 | -7.92 | 3.09 | 507 | 0.579 |
| fast_hot | 12.89 | 0.82 | -8.06 | 4.28 | 480 | 0.297 |

Every locked row holds on the schematic, and the budgets missed are gain at typical (13.44 dB)
and at slow (12.18 dB), flatness at every corner but fast, NF at typical (3.78 dB) and at slow
(4.52 dB), S11 at typical (-8.30 dB) and at fast (-7.92 dB), C_in at fast (507 fF) and vbp at
slow (0.163 V, and 0.120 V at the least of the 40 mismatch samples). The power budget holds
(8.8 mA from 1.2 V at typical in the ac bench, 10.5 mW). The three attempts show one trade. M2N and M2P set gm2, and so the gain
and the noise of the cancelling path, but their C_gd (71 fF together) is multiplied at X and sets
C_in and S11. R_L buys gain at 6 GHz but tilts the band through the output pole and moves
current from R_L into M2P, which pulls vbp down at slow. NF at typical is now M2N 0.40 and M2P
0.37 of F - 1 = 1.35, R_B 0.19 and R_d 0.15 (split bench, schematic), so the cancelling
devices need more gm at no more C_gd, which this form does not give.

## Benches refused by the extracted core

Extracted core at every corner. The ac and mc benches read V_DSAT and current of M1, M2N, M2P
and M3 by device name, and the extracted core is flat and split finger by finger, so ngspice
stopped with "no such device or model name" and the ac rows were not measured at all. Fix: each
bench carries one finger of each RF device beside the circuit, held at its device's terminal
voltages through unity VCVSs, and scales the finger's current by the finger count. The copies
and their finger counts are now written from the netlists by `layout/sizes.py`
(build/xschem/probes.spice). On the schematic the copies agree with the devices to within 0.01 %
(ac bench at typical, `--schematic`). In the mc bench the copy of M2P draws its own mismatch, a
few mV of V_DSAT.

## tran bench blind to its tones at fast_hot

Extracted core, fast_hot. The run printed no gain, because the steps in the gain window averaged
2 ns. The first transient ran at its 2 ns limit into the window, and 2 ns is exactly 11 periods
of the 5.5 GHz tone and 24 of the 12 GHz pacing tone, so every step sampled both at the same
phase and the step control never saw them. The other corners and the schematic had steps a little
off 2 ns by the time the tones started. Fix: a PWL source with a corner at 8 us sets a breakpoint
where the tones start, so the step control starts small there. With it the window steps are
2.98 ps at all five corners and fast_hot gives 12.97 dB (tran bench, extracted core, commit
b81d88d with the fix).

## Gain at slow and Rollett K on the extracted core, three attempts

Extracted core of the first drawing (commit b81d88d), ac, noise and sparam benches at the five
corners. The drawn core met every row at four corners but missed two: gain at slow was 11.78 dB,
and Rollett K was 0.967 at fast and 0.980 at slow_cold, least near 25 to 28 GHz. Flatness at
slow_cold was 0.998 dB and NF at typical 3.89 dB, both just inside. The drawing took about
0.55 dB of gain at typical through its wiring (rfout 0.24, y 0.16, g3 0.12, g2n 0.07 and g2pi
0.03 dB, found by taking each net's extracted capacitance out in turn), and the extracted
fingers carry more gate capacitance than the schematic's devices.

The attempts ran on copies of that extracted netlist with fingers added or removed and the
passives resized, so that the parasitics stayed, through a scratch configuration that points
lna_core at the copy (`signoff sim ... ac noise sparam --schematic` on the copy). First, single
moves measured each lever at the five corners. R_S2P from 15 to 22 ohm raised K at fast from
0.967 to 1.043 for 0.05 dB of NF at typical, the cheapest lever for K. An 8 ohm stopper on
M2N's gate bought more K for four times the NF. Four more fingers on M2N gave 0.15 dB at slow and
cost 0.45 dB of S11 at fast and K. A 10 % longer R_L gave 0.13 dB at slow and took flatness at
slow_cold to 1.02 dB. Taking 5 fF off rfout and 2 fF off y and g3 gave 0.12 dB.

| Attempt | Moved together | Gain, slow (dB) | Flatness, slow_cold (dB) | S11, fast (dB) | NF, typical (dB) | Least K |
|---|---|---|---|---|---|---|
| as drawn | | 11.78 | 0.998 | -7.68 | 3.89 | 0.967 |
| 1 | M2N's current up 19 % at 95 um, M2P 30 to 38 fingers, R_L 11 um, R_S2P 25 ohm, M3 8 fingers, R_B 9 um, CC2N 33 um, CC2P 28 um | 11.80 | 0.94 | -7.44 | 4.09 | 1.10 |
| 2 | from 1: M2N 36 fingers at the higher density, M3 back to 10 fingers with 19 % more current, R_B and CC2N back, R_d 4.4 um, R_S2P 22 ohm | 12.07 | 0.98 | -7.31 | 3.95 | 1.02 |
| 3 | from 2: M3's current up another 19 %, R_d 4.0 um, R_L 11.5 um, CC2P 32 um | 12.06 | 0.96 | -7.33 | 3.97 | 1.03 |

The first attempt broke the balance of the cancelling (M3 too small for the new pair's gm), so
NF at typical rose past its row. The second restored it through M3's current and a shorter R_d,
which also raised y's pole. The third bought flatness margin at slow_cold with the same gain at
slow. The third stands: every row is met at the five corners on the copy, with 12.06 dB at slow,
flatness at most 0.96 dB, S11 at most -7.33 dB, NF 3.97 dB at typical and 4.78 dB at slow, K at
least 1.026, power 12.05 mW (tran bench) and 40 of 40 mismatch samples at slow. Every lever
measured moves gain at slow, flatness, S11 at fast, K and NF at typical against each other at
about these figures, so no margin of 0.1 dB on gain at slow and NF at typical together was found.
The sizes went into the schematics and the drawing, and the figures of the redrawn core are in
the README.

## rfout wiring over 10 fF, three drawings

`make layout-caps` on each drawing of the core. The plan allows 10 fF of drawn capacitance at
rfout beyond the devices, because the output pole near 5.3 GHz costs about 0.16 dB at 6 GHz for
every 10 fF. The first drawing had 15.1 fF to all nets (8.0 fF to vss). Taking each part out of a
copy of the drawing in turn put 10.9 fF in the metal3 sheet over the two rows with the drain
columns and M2P's own drain to source coupling, 1.4 fF in the run out to R_L and 2.8 fF in R_L's
lower head and its body. The second drawing set R_L 0.7 um from the NMOS row and narrowed the
strap over its head in four steps, each as wide as the share of R_L's current it carries (14.7
fF). The third, with the retuned sizes, moved M2P off-centre so that R_L's head meets the sheet
directly (14.4 fF, 6.7 fF to vss, 4.0 fF to vdd, 1.2 fF to g2n and 1.1 fF to g2pi). Moving the
TopMetal1 supply straps 1 um further from the sheet saved 0.2 fF and was dropped. The rest lies in
the rows themselves, so the budget stays missed with this floorplan. Its cost is inside the gain
figures of the extracted core, which meet the rows.

## rfout wiring over 10 fF, three more drawings

The margin cut went back to the drawing at rfin and rfout, with the sizes left as they are. To
find where the wiring sits, shapes were erased from a flattened copy of the GDS and the copy was
extracted flat in Magic with the same commands that signoff's extraction runs. At rfin, about 10
fF of the 15.5 fF to vss lies on the couplers' own top plates, R_B's upper head with its strap
holds 2.2 fF, M1's source band 1.1 fF, and the Metal5 run, the tabs and the crossings of the vss
strap and the g1 run hold the rest. At rfout, the source bands of the NMOS row and of M2P each
couple about 1.3 fF to the sheet, the drain columns' metal1 of the NMOS row 1.75 fF to vss,
R_L's lower head about 2 fF to vss, and M2P's source columns with their band and n-well about
3.3 fF of the 4.0 fF to vdd.

Each drawing below was measured with `make layout-caps` and with `signoff sim signoff/lna.toml`
on the extracted core: ac at fast (S11) and at slow (gain), noise at typical and sparam at fast
(Rollett K). Capacitances are to vss / to all nets, in fF.

| Drawing | What moved | rfin | y | rfout | S11, fast (dB) | NF, typical (dB) | Gain, slow (dB) | K, fast |
|---|---|---|---|---|---|---|---|---|
| as drawn | | 15.5 / 28.2 | 5.8 / 12.5 | 6.7 / 14.4 | -7.303 | 3.975 | 12.080 | 1.028 |
| 4 | rfin and y tabs end 2.4 um out with no metal4 drop, vss strap left of the NMOS row narrowed to TM1.a and off M1's source band, M1's source band and the strap over R_B's head narrowed in steps with their current | 15.0 / 27.4 | 5.5 / 12.1 | 6.7 / 14.4 | -7.309 | 3.974 | 12.082 | 1.029 |
| 5 | from 4: drain bands 0.2 um further out and the rows 0.4 um apart | 15.0 / 27.5 | 5.5 / 12.1 | 6.8 / 14.3 | -7.308 | 3.974 | 12.085 | 1.029 |
| 6 | from 4: the rfout sheet combed between the drain columns where the current along it allows | 15.0 / 27.4 | 5.5 / 12.1 | 6.4 / 13.8 | -7.304 | 3.974 | 12.092 | 1.029 |

Drawing 5 moved the sheet away from the source bands but put more metal between the rows, and
it was dropped. The comb of drawing 6 leaves teeth 0.3 um wide over the drain columns and a spine
between the drain bands. The spine is as tall as a bound on the current along the sheet needs,
with each array's current spread evenly along it and I_N and I_RL at their worst-corner
currents. Because M2P covers only the left part of the NMOS row, the bound grows towards R_L,
and from about the middle of M3 to R_L the sheet stays whole. Drawings 4 and 6 stand. With 0.6 fF less at rfout
the gain rose by 0.01 dB at slow and at fast, and S11 at fast, which follows the gain through
the Miller capacitance of the pair, gave back the 0.005 dB that drawing 4 had won.

Two parts that look movable are not. The source bands sit against the gate straps (0.21 um of
metal2 space), and the drain contacts are already cut to the two via1 cuts that 0.4 mA a column
needs. Cutting the sources back further would add diffusion resistance in series with the pair's
sources. The g1 run crosses the rfin run on metal4 at a cost of 0.3 fF (erased from a copy), and
a crossing on metal2 would put two more via transitions in the path of M1's gate bypass, so it
was not kept. The rfout budget stays missed at 13.8 fF after six drawings, and what is left lies
in the rows and in R_L's head.

Note that about 10 fF of rfin's capacitance to vss is the couplers' TopMetal1 top plates as
Magic extracts them. A lone 32 um cap_cmim from the kit's PCell, extracted flat, gives 4.5 fF
from its top plate to the substrate, and a Metal5 ring 5 um wide around its bottom plate only
brings that down to 3.0 fF. So most of it is counted through the MIM area, where the bottom
plate lies between the top plate and the substrate. The kit's extraction rules seem to take the
MIM area as unshielded. It stays in the figures, because the signed-off figures use this
extraction, and no drawing change was made that would only move it.

## Model bench three times slower on the extracted core

Model bench at typical, extracted core. Each of its four single tones took about 47 s alone,
because the whole 62 ns run stepped at the 3 ps limit, and the bench took 3 min 14 s beside other
jobs against its 5-minute limit. Fix: the run steps at up to 10 ps while the couplers settle, and a
12 GHz pacing tone with a breakpoint 1 ns before the window holds the steps near 3 ps from there,
as in the tran bench. A tone then takes about 17 s at -24 dBm and 25 s at -10 dBm, and the gain in
the window moved by under 0.01 dB against the 3 ps run at both levels (copies of the bench's own
decks at typical). The pacing holds only with the solver options of sign-off (gear, reltol
1e-4), so the bench withholds its figures when the saved steps average more than 3.5 ps, and its
test with trapezoidal steps at the default tolerance must fail. The bench took 85 s at
typical beside other jobs, and 70 to 76 s a corner in `bash .ci/run`, against a limit now set
at 6 minutes.

## Planted circuit faults not seen on the drawn core

`bash .ci/run` on a fresh clone. Both circuit faults of signoff/lna.toml patched the schematics
alone (M3's coupler moved from Y to X, and CG1 at 4.5 um a side). Once lna_core has a layout,
the benches simulate its extracted netlist, so neither fault reached a bench, and the patched
schematic no longer matched the drawing. Fix: each fault is entered in the schematic and in the
layout's size table alike, so that the drawing still matches and the benches see the fault. A
coupler on X has no short form in the drawing, and a smaller CC3 (12 um) moved NF by only
0.02 dB, so the noise fault is now M3's gate feed RG3 at 0.5 um instead of 10 um (NF 4.22 dB at
typical against 3.98 dB, noise bench, extracted). CG1 at 8 um a side left its gate tab off the
plate, so the gain fault takes CG1 at 15 um (11.96 dB at slow against 12.08 dB). `signoff run
signoff/lna.toml --only faults` catches both. The layout has since taken its sizes from the
netlists, so each fault now patches the schematic alone and draws the same GDS as before.

## DRC errors of the drawing at the retuned sizes

`make netlists layout` at the retuned sizes (commit 6673bf1) gave 9 errors in Magic's DRC, in
two places. R_S2P, now rppd 20 um wide and 1 um long, is centred under CC2P's g2p tab and ran
over RG2P, which stood 0.8 um right of CC2P. And the shorter R_S2P let CC2P come down by 4 um,
while R_d at 6.3 um raised RD's upper head, so the TopMetal1 over that head (vdd) came under
CC2P's plates (TM1.b, MIM.i and the space from the MIM to TopVia1). Fix: RG2P stands 1 um right
of R_S2P, and CC2P sits as low as TM1.b allows above RD's upper head. The redrawn core is DRC
clean in the kit's deck, matches in LVS, and passes `make kit-rules` and
`signoff run signoff/lna_core.toml`.

The halves of M2N (15 fingers) and M3 (7 fingers) are the first odd finger counts that the
script has drawn. Each of them now starts with a source column on its left and ends with a
drain column on its right, so the gates keep their common centroid and the rfout sheet's teeth
follow the drains. The three end drains carry the wider end diffusion of the cell (0.85 against
0.475 um² on M2N), which sat on vss when both ends were sources.

`make layout-caps` with the nets g2n, g2p, g2pi and g3 added (xcancel_g2n and so on in the
extracted netlist), against the drawing before the retune, in fF to vss / to all nets. The last
three columns give what each net's wiring costs, from runs on copies of the extracted netlist
with every capacitor of that net deleted (the change when it is deleted, in dB).

| Net | Before the retune | Redrawn | Gain, slow | S11, slow | NF, typical |
|---|---|---|---|---|---|
| rfin (X) | 15.0 / 27.4 | 14.5 / 27.7 | +0.023 | -0.285 | -0.020 |
| y | 5.5 / 12.1 | 4.9 / 10.9 | +0.131 | +0.050 | -0.051 |
| rfout | 6.4 / 13.8 | 6.5 / 14.3 | +0.227 | +0.087 | -0.006 |
| g2n | 27.9 / 34.7 | 26.2 / 32.5 | +0.067 | -0.365 | -0.046 |
| g2p | 12.5 / 15.5 | 15.2 / 21.3 | +0.025 | -0.200 | -0.029 |
| g2pi | 2.8 / 10.7 | 3.8 / 15.8 | +0.050 | -0.126 | -0.023 |
| g3 | 9.0 / 12.6 | 6.0 / 8.9 | +0.125 | +0.028 | -0.056 |

The ac, noise and sparam benches on the redrawn core (`signoff sim signoff/lna.toml BENCH
--corner CORNER`), beside the estimate that the retune made on edited copies of the extracted
netlist of the drawing before it:

| Figure | Source | typical | slow | slow_cold | fast | fast_hot |
|---|---|---|---|---|---|---|
| Gain, least (dB) | redrawn | 13.753 | 12.275 | 13.571 | 14.759 | 13.090 |
| Gain, least (dB) | estimate | 13.74 | 12.27 | 13.56 | 14.75 | 13.08 |
| Flatness (dB) | redrawn | 0.827 | 0.855 | 0.958 | 0.799 | 0.775 |
| S11, greatest (dB) | redrawn | -7.566 | -7.878 | -8.005 | -7.239 | -7.324 |
| S11, greatest (dB) | estimate | -7.60 | -7.92 | -8.04 | -7.27 | -7.36 |
| NF, greatest (dB) | redrawn | 3.893 | 4.719 | 3.286 | 3.167 | 4.378 |
| NF, greatest (dB) | estimate | 3.90 | 4.72 | 3.29 | 3.17 | 4.38 |
| Rollett K, least | redrawn | 1.192 | 1.260 | 1.175 | 1.156 | 1.241 |

The estimate gave flatness of at most 0.958 dB and K of at least 1.14. Gain and NF come out at
the estimate or a little better (by up to 0.013 and 0.007 dB). S11 is 0.03 to 0.04 dB short at
every corner, which leaves -7.239 dB at fast, 0.011 dB short of the plan's margin budget of
-7.25 dB that the estimate met. Most of the new wiring at the input side lies on g2p and g2pi
(5.8 and 5.1 fF more to all nets), in R_S2P's 20 um heads and in M2P's longer gate strap, which
follow the sizes. A second drawing raised CC2P 1 um further from RD's vdd riser. It moved 0.5 fF
of rfin's coupling and 0.3 fF of g2p's from vdd onto vss, and no figure moved by more than 0.001
dB, so it was dropped.

## rfout loop's OTA out of saturation at slow

The mc bench now prints, for each sample, the margin of the OTA's NMOS output device (xmlb)
above V_DSAT and rfout against the set point. On the drawn core before the margin retune, xmlb
was in triode in all 40 samples at slow (-0.054 to -0.003 V), with vbp down to 0.114 V and rfout
up to 15.4 mV under its set point (`signoff sim signoff/lna.toml mc --corner slow`). The loop
still held rfout, but only because its gain had not yet collapsed. At the crossing ss, 1.08 V,
85 C with bcs passives the margin was -0.037 V. The cause is xmlb at 2 um by 2 um and about
1.5 uA, in moderate inversion with V_DSAT near 0.166 V at 85 C, against a vbp that has to sit
near 0.15 V at slow for M2P to carry its share.

A wider load alone does not fix it. The runs below are the bias, loop and mc benches on copies of
the extracted netlist (a scratch configuration, not committed). xmlb's V_DSAT does not fall
below about 0.13 V at 85 C however wide it is, and a wider load puts V(da) lower, which raises
the systematic rfout error at the fast corners.

| Load xmla, xmlb | margin_ota at slow, nominal (V) | Worst of 40 (V) | rfout error, 40 samples (mV) | rfout error at fast / fast_hot (mV) | Loop phase margin, least (deg) |
|---|---|---|---|---|---|
| 2u x 2u (as drawn) | -0.020 | -0.054 | -15.4 to -1.6 | 8.1 / 1.5 | 78.3 |
| 16u x 2u | +0.011 | -0.024 | -4.9 to +4.2 | 17.1 / 14.6 | 76.5 |
| 32u x 4u, xma1 and xma2 8u x 2u | +0.009 | -0.026 | -2.0 to +4.1 | 14.5 / 20.6 | 68.7 |
| 64u x 4u, xma1 and xma2 8u x 2u | +0.010 | -0.025 | +4.7 to +10.4 | 15.9 / 53.5 | 66.5 |

Fix: the 16u x 2u load, and vbp raised at slow through the retune of the next entry (M2P wider
at 43 fingers, M2N narrower at a higher current density, and the set point at 0.44 vdd with
RS2 at 27 um). On the redrawn core xmlb keeps at least 0.009 V in the worst of the 40 samples
at slow and 0.018 V at the crossing, and rfout stays within 4 mV of the set point in every
sample and 0.7 mV at the crossing (mc bench, and ac bench under `make crossings`). The price
is the systematic offset at the fast corners, where rfout sits 17 mV above the set point at
fast and 26 mV at ff, 1.32 V, 85 C with bcs passives, where the wide load leaves V(da) low. No
row reads it, and M2N and M2P keep at least 0.27 V above V_DSAT there.

## Margin budgets on the extracted core, three attempts each

The margin retune ran on copies of the extracted netlist of the drawing before it, with fingers
added or removed and the passives resized, so that the wiring stayed as extracted. When a coupler
was resized, its bottom plate's capacitance on the gate net was scaled with Magic's Metal5
coefficients, because without that a larger coupler looked about half as costly in S11 as it is.
The runs went through a scratch configuration that points lna_core at the copy (`signoff sim ...
--schematic`), with the ac, noise, sparam and an operating-point bench at the five corners and at
the crossings ss, 1.08 V, 85 C, bcs and ff, 1.32 V, -40 C, wcs. None of these files is committed.
Single moves came first, and they were close to linear, so a linear fit of every figure to them
was searched for sets of moves, and each chosen set was then simulated. Every figure below is a
simulation.

The levers that counted, against the drawing before the retune (worst corner of each figure):

| Move | Gain, slow (dB) | S11, worst (dB) | NF, typical (dB) | K, least |
|---|---|---|---|---|
| R_d l 4 to 5.6 um | +0.121 | -0.046 | -0.126 | +0.021 |
| R_B l 12 um with I1 divided by 1.2 | -0.158 | +0.032 | -0.154 | -0.067 |
| R_S2P as rppd 20u x 1u in place of rsil 2u x 5u | +0.126 | +0.024 | -0.049 | +0.003 |
| R_S2P as rppd 20u x 1.5u | +0.039 | -0.084 | +0.019 | +0.097 |
| gate feeds l 30 um | -0.001 | -0.003 | -0.056 | -0.004 |
| M2P 42 fingers | +0.037 | +0.136 | -0.002 | +0.011 |
| M2N 40 fingers at its density, replica moved | +0.121 | +0.393 | -0.095 | -0.054 |
| R_L l 12.5 um | +0.068 | -0.001 | -0.001 | -0.014 |

R_S2P was the one change that is not a resize. rsil's 3100 ppm/K puts its lowest resistance at
the cold corners, where K is least, and its highest at the hot ones, where gain and NF are
least, while rppd hardly moves. With rsil kept, the final sizes miss NF at slow (4.84 dB) and
at the crossing (5.07 dB).

| Attempt | Moved together | Gain, slow | Gain, ss bcs | Flatness | S11 | NF, typical | K, least |
|---|---|---|---|---|---|---|---|
| before | | 12.08 | 11.71 | 0.956 | -7.30 | 3.98 | 1.026 |
| a2 | R_S2P rppd 20u x 1u, feeds 20u, CC2N 49u, CC2P 36u, R_L 9.5u, M2P 42, M2N 32 at 1.1 times the density, M3's current 1.2 times, OTA load 16u | 12.15 | 11.73 | 0.945 | -7.22 | 3.91 | 1.084 |
| a4 | from a2: CC2N 45u, CC3 16u, R_S2P 1.2u, R_d 4.8u, feeds 30u, M3 8 fingers at 1.44 times | 12.11 | 11.68 | 0.946 | -7.26 | 3.87 | 1.121 |
| a8 | M2N 30 at 1.08 times, M2P 44, M3 7 at 0.86 times, R_d 6.3u, R_B 9u with I1 1.11 times, R_L 10u, CC2P 30u, CC3 14u, R_S2P 0.95u, feeds 30u, RS2 27u | 12.19 | 11.73 | 0.943 | -7.29 | 3.90 | 1.116 |
| a9b | a8 with R_L 10.4u, CC2P 32u, R_S2P 1u | 12.27 | 11.83 | 0.958 | -7.27 | 3.90 | 1.117 |

a9b was drawn. On the redrawn core it gave 12.28 dB at slow but S11 of -7.24 dB at fast,
0.011 dB short of its budget, because R_S2P's wide heads and M2P's longer gate strap put 11 fF
more on g2p and g2pi (previous entry). M2P at 43 fingers took S11 at fast to -7.28 dB for
0.017 dB of gain at slow, and that is the design: gain 13.75 / 12.26 / 13.57 / 14.77 / 13.08
dB, S11 -7.60 / -7.91 / -8.04 / -7.28 / -7.35 dB and NF 3.89 / 4.72 / 3.29 / 3.17 / 4.38 dB at
typical / slow / slow_cold / fast / fast_hot (`signoff sim signoff/lna.toml ac` and `noise`,
extracted core).

Three budgets still miss. Each was attacked in three or more attempts from a8 or a9b (copies of
the extracted netlist as above), and each can be met alone only by giving up another:

| Budget | Attempts | Best | What the best costs |
|---|---|---|---|
| Gain at least 12.0 dB at ss, 1.08 V, 85 C, bcs | u_x1, u_x2, u_x3, t_g1 (and t_g2, t_g3, t_x1) | 12.09 dB (t_g1: M2N 32, M2P 43, CC2N 45u, CC2P 34u, CC3 12u, R_L 11u, R_d 6u, R_S2P 0.75u) | S11 -7.11 dB, K 1.018 at ff, 1.32 V, -40 C, wcs, flatness 0.980 dB |
| Flatness at most 0.9 dB | u_f3, u_f4, u_f1, t_f1 (and u_f2, t_f2, t_f3) | 0.896 dB (u_f4: R_L 8.9u, R_d 5.7u, CC2P 36u, M2N's current 1.19 times, R_S2P 1.2u) | gain 12.08 dB at slow, S11 -7.13 dB, NF 5.04 dB at the crossing |
| NF at most 3.75 dB at typical | u_n1, u_n2, u_n3, t_n1 (and t_n2) | 3.69 dB (t_n1: R_B 10u with I1 as before, M3 9 fingers at 1.19 times, R_d 6.9u, R_L 9u, M2N 34, M2P 45, CC2N 37u, CC2P 26u, R_S2P 0.75u) | gain 12.02 dB at slow, S11 -7.20 dB, flatness 0.967 dB |

Gain at the crossing and flatness pull against each other directly through R_L and the output
pole, since the crossing's low resistors cost gain while the cold wcs corners tilt the band. NF
at typical comes from R_B and R_d, which the gain at slow and the vg1 window pay for. So the
three and the met budgets of S11 and K share one margin, and the design spends it on gain at the
five corners, S11 and K. The missed budgets stand in signoff/pending with these best figures.

## Gain fault too small once the margins stood

The planted gain fault entered CG1 at 15 um a side. After the margin retune it moved gain at slow
only from 12.28 to 12.15 dB on the redrawn core, inside the row, so `signoff run signoff/lna.toml
--only faults` reported it uncaught. A fault has to move its figure by more than twice the margin
of its row, and gain at slow has 0.26 dB. The slip is now CG1 at 4.5 um a side (45 typed as 4.5),
which moves gain at slow from 12.26 to 11.63 dB. The layout script placed CG1's plate from a
fixed bottom edge with its g1 tab 6 um up, so a plate under about 8 um left that tab off the
plate and LVS failed. Fix: a plate too small to reach from the vss run to the g1 tab now sits at
the g1 tab, and a Metal5 strap takes its vss tab down to the vss run. The drawing at 45 um is
unchanged. The noise fault, RG3 at 0.5 um, moves NF at typical by 0.34 dB against a margin of
0.11 dB and stays as it was. `signoff run signoff/lna.toml --only faults` catches both.
