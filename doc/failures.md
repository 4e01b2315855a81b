# Design failures

Each entry is a failure met while designing, with its cause and the fix. Figures are from
schematic simulations at the typical corner unless an entry says otherwise.

## Gain short by 3 dB with R_L at 60 ohm

The first cut took R_L near 60 ohm with the whole of I2 + I3 (about 8 mA) through it, as the
plan's current budget had it. Gain from the pin was 9.6 dB at 1 GHz and 7.8 dB at 6 GHz, and
V(S) sat 30 mV above V_DSAT of M2. The plan's gain estimate of 2 gm2 R_L holds only with
R_B open and a lossless coupler: with R_B = 200 ohm the M3 path adds about 0.55 of the M2
path, and k2 is about 0.9, so the gain is nearer 1.4 gm2 R_L. With the full current in R_L,
a larger R_L leaves no room for M4 at 1.2 V.

Fix: an rppd bleed of about 146 ohm from vdd into S carries about 5.5 mA of I2, so M4 and
R_L carry only about 4.6 mA, and R_L rises to about 114 ohm. The bleed is a resistor rather
than the plan's PMOS, because a PMOS bleed of the same current added 0.15 to 0.19 to F - 1
against 0.08 for the resistor. The price is that the bleed current falls with vdd, which
costs headroom for M4 at 1.08 V.

## Capacitance at Y over its budget

M1 alone puts about 70 fF of C_gd on Y (0.58 fF/um at L = 0.13 um, W = 120 um), so with M3,
the coupler and the wire Y carries about 100 fF against the 80 fF budget. v(Y)/v(X) lags by
8 degrees at 1 GHz and 40 degrees at 6 GHz, and the gain of the M3 path falls by 2 dB across
1 to 6 GHz. No fix in this step: a narrower M1 at higher current density raises V(rfin) or
needs a smaller R_B, and both cost more noise than they save. The design sweep keeps this
trade in view.
