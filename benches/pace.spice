* step pacing from pace_start on, for the decks that measure a tone in a window
* The settling before the window runs at large steps. This 12 GHz tone on a node of its own
* makes the step control take steps of about 3 ps from pace_start on, under sign-off's gear
* and reltol of 1e-4, and the decks withhold their figures when the steps average more than
* 3.5 ps. Steps that are whole periods of both tones (2 ns is 11 periods at 5.5 GHz and 24 at
* 12 GHz) would sample them at the same phase and never see them, as happened at fast_hot on
* the extracted core, so the corner of the PWL source forces a breakpoint at pace_start, after
* which the step control starts small.
vpace pace 0 dc 0 sin(0 1 12g {pace_start})
cpace pace 0 1p
vstart start 0 pwl(0 0 {pace_start} 0 {pace_start + 1p} 1)
rstart start 0 1k
