# Napix 16 by 16 windowed array (study)

The later 16 by 16 array is built from 16 of today's drawn tiles on one summing line. Each tile has its own line (TILE), which a window switch connects either to the summing line (SLA) or to the dump, as one bit of a 16-bit window register selects. The metric is therefore read from a window of whole tiles, and the window can follow the spot. The converter, I_DEINT, C_INT and the FSM's phases stay as they are. This page sizes what changes with four times the pixels. It is a study on paper: its decks are in `study/`, its bias block and window switch exist only there, and nothing in `spice/`, `layout/` or `rtl/` is changed.

## Window readout

| Block | Study file | Against the 8 by 8 macro |
|---|---|---|
| Bias block | study/napix_bias16.spice | VRST branch of 16 units (4.00 uA) for 1024 reference units, no shared pedestal sink (IPED), a quarter-density gate NBGQ for the tiles' sinks from four units through a PMOS mirror into 16 units, and a 4/0.4 um power-down pull-up on VRST |
| Window switch and sink | study/napix_window.spice | one for each tile: a 1/0.45 um NMOS and 1/0.4 um PMOS to SLA, a 1/0.45 um NMOS to the dump, and a pedestal sink of one 2/2 um cascode unit over one 2/8 um mirror unit on NBGQ (62.5 nA) |
| Tile | the drawn napix_tile | unchanged, but each tile needs its own RSTL and SHL |

A selected tile runs every phase as today. A deselected tile holds RST asserted and SH off for the whole frame, so its storage nodes stay at VRST, its photodiodes float down to their floor and draw nothing from VRST, and its reset current flows to the dump together with its own sink. Each tile's sink sits on the tile's side of the window switch, so it always follows its tile, and a dark window of any size is balanced without a shared sink that would have to match the window. The gating of RSTL and SHL for each tile, the window register and its level shifters were not designed, and the decks drive those lines ideally.

## When the window may change

When a tile's line moves between SLA at VCM (1.98 V at tt) and the dump (about 1 V), every storage node of that tile steps by about 6 mV through M4's gate-drain capacitance (Design review of the Napix plan, finding E7). The window must therefore change only while RST is asserted and long enough before the reset is released for VRST and the storage nodes to settle. The window register is sampled with EXP when the Reset phase starts, and the tiles switch on that clock. They then stay put from the fall of RST through the end of De-integrate, so no kick can land in an exposure or an integration window. Reset and Isolate give 40 clocks at both frame rates, in which a newly selected tile's photodiodes are recharged from their floor and VRST recovers. A newly deselected tile is kicked at that clock too, but reset holds its nodes.

## Budgets

Every figure below comes from `make study` (study/run.sh, 22 decks) on commit 2efef8c, using the extracted tile, bias block, integrator and comparator of that commit's model bench run at tt (its cells.spice) and the kit's tt, slow_cold and fast_hot sections as `signoff` writes them. The study's bias block and window switches are schematics. One LSB is I_DEINT / 64, 33.1 nA at tt, taken from the study's own bias block in each deck.

| Quantity | Aim | tt | slow_cold | fast_hot | Deck |
|---|---|---|---|---|---|
| VRST with 1024 units on 16 units, against today's 256 on 4 (V) | equal | 2.7231, 2.7231 | 2.2824, 2.2824 | 3.1940, 3.1940 | vrst_wake |
| VRST within 1 mV after power-down release, 24 pF, 47 pF and 1 pF on IREF (us) | at most 12 | 3.0, 4.7 | 2.7, 5.9 | 3.5, 3.5 | vrst_wake |
| The same with today's 1 uA branch (us) | | 4.5, 17.2 | 12.1, 22.0 | 6.1, 12.4 | vrst_wake |
| VRST error 0.5 us after a whole window's reset at 20 nA a pixel, against today's (mV) | no worse than today | 4.78, 4.87 | 2.87, 2.93 | 7.50, 7.65 | vrst_wake |
| Dark window of 1, 4 and 16 tiles at zero drop (LSB) | within 0.5 | 0.01, 0.03, 0.13 | 0.00, 0.02, 0.08 | 0.02, 0.07, 0.28 | window_dark |
| Dark window of 1, 4 and 16 tiles at the corner's mean pedestal (LSB) | within 0.5 | 0.02, 0.09, 0.36 | 0.06, 0.23, 0.91 | -0.05, -0.21, -0.85 | window_dark |
| Deselected tiles on VRST with shutters on, 20 nA a pixel, windows of 1 and 4 tiles (LSB) | 0 | 2.28, 7.32 | 2.28, 7.30 | 2.29, 7.35 | window_dark |
| Line capacitance of a tile on the line, through a selected switch and deselected (fF) | | 29.2, 37.0, 1.0 | 29.4, 37.0, 1.1 | 29.0, 36.8, 1.0 | line_load |
| Line load with 16 tiles selected (pF, estimate) | | 2.70 | 2.71 | 2.70 | line_load |
| Integrator phase margin at 2.05, 4.1, 8.2 and 12.3 pF (deg) | at least 55 | 84.9, 74.6, 63.0, 56.5 | 94.4, 83.2, 71.0, 64.4 | 76.1, 66.5, 55.8, 49.6 | integrator_line |
| Dark tile over a 20 us exposure, 16 tiles (LSB) | | 0.0007 | | -0.028 | leakage |
| Open switches, 15 deselected tiles on the line and 16 dump switches (LSB) | | 0.000001, 0.0000003 | | 0.0004, 0.000004 | leakage |
| Full scale (uA), focused pixels at 0.6 V to reach it | | 8.48, 7.3 | 8.47, 5.2 | 8.50, 10.6 | window_spots |
| Focused spot, ideal converter (code) | | 139.8 | 195.2 | 96.6 | window_spots |
| Focused to uniform ratio in windows of 1, 4 and 16 tiles, ideal converter | at least 6 | 5.33, 14.4, 19.3 | 4.97, 14.7, 20.9 | 5.54, 13.4, 17.0 | window_spots |
| Over-range line of 64 and 256 pixels at a 0.7 V drop (uA) | | 102, 410 | 141, 562 | 72, 287 | window_spots |
| Today's dump clamp at those currents (V) | | 1.09, 1.60 | 1.27, 1.86 | 0.89, 1.35 | window_spots |

The dark window deck was also run at tt on the kit's mismatch sections with three fixed seeds (window_mismatch, zero drop).

| Seed | 1 tile (LSB) | 4 tiles (LSB) | 16 tiles (LSB) |
|---|---|---|---|
| 11 | 0.14 | 0.26 | 1.02 |
| 12 | 0.02 | -0.02 | -0.07 |
| 13 | 0.12 | 0.18 | -0.11 |

### VRST branch and wake-up

With 1024 reference units on today's 1 uA branch every M4 would rest at 0.98 nA instead of 3.9 nA. A 4 uA branch is a change of the landed bias block, and it needs the same review as the plan before the array is built. The study's branch has 16 units, 4.00 uA, and puts VRST within 0.1 mV of today's level at every corner, so each M4 rests where it does today. After power-down the 24 pF line starts at VDDA. With 47 pF on IREF the cable's charge turns the mirror on hard at release and VRST falls in about 50 ns, undershoots its final level by 130 to 270 mV and recovers through the 1024 diode units within 2.7 to 3.5 us. With only 1 pF on IREF the branch slews the line on its own current, which takes 3.5 to 5.9 us. Both are well inside the 12 us to the end of the first Isolate phase, and VRST is settled to the microvolt there at every corner. Today's 1 uA branch on the same line would need 12.4 to 22.0 us with 1 pF on IREF and be 248 mV off at 12 us at slow_cold, which confirms finding F1 of the design review.

During Reset the photodiodes of the selected tiles draw their current from VRST through the shutters, as today. A window of 16 tiles at 20 nA a pixel (5.12 uA, modelled as a current on VRST) pulls the line down by 30 to 47 mV, and 10 Isolate clocks later it is still 2.9 to 7.5 mV low. Today's line at 64 pixels and 20 nA gives 2.9 to 7.7 mV, because current, reference units and capacitance have all grown by four. The reset droop that the model carries (Napix behavioural model, Equations) therefore stays as it is.

### Pedestal sink and dark windows

Each tile's sink must match the reset current of its 16 M4s, 62.5 nA, at every corner. A quarter-width unit (0.5/8 um with a 0.5/2 um cascode) sank 14 to 18% too little (trial runs of the dark-window deck at tt and slow_cold, 4.2 and 5.5 LSB for 16 tiles, not kept), and four units in series with a cascode of four in series sank 1.3 to 1.5% too much (-0.40 and -0.48 LSB for 16 tiles). The study therefore makes a gate line at a quarter of the unit density and gives each tile a single whole unit on it. The dark window then reads within 0.3 LSB of zero at zero drop at every corner.

In a dark frame every storage node also carries its pedestal, the rise of a dark node between the release of reset and the freeze. The model bench's means are -0.33, -0.94 and 2.09 mV at tt, slow_cold and fast_hot (Napix behavioural model, Parameters and the runs that give them), and the corner files of the study carry them. 256 M4s at 3.9 nA turn 1 mV into about 0.7 LSB, four times the 0.17 LSB of today's 64, so the pedestal sets the dark window of 16 tiles. At the mean pedestal it reads 0.36, 0.91 and -0.85 LSB, and windows of 1 and 4 tiles stay within 0.23 LSB. The three mismatch draws move the dark window of 16 tiles by -0.2 to +0.9 LSB from its nominal 0.13 LSB. Part of that comes from the quarter-density chain, which sets all 16 sinks at once. With a chain one unit wide the first draw read 1.33 LSB (trial run, not kept), and with the chain four units wide it reads 1.02 LSB.

The window of 16 tiles therefore misses the 0.5 LSB aim at slow_cold and fast_hot and in one of three mismatch draws, while windows of 1 and 4 tiles meet it everywhere that was run. A negative window current reads 0, as today, and hides the first code of a dim scene, and a positive one adds up to a code. Neither moves the loop much, because SPGD works on the difference of two frames, but a dim frame must not clamp. The three draws spread by about 0.55 LSB rms about the nominal, and a hand estimate of the shared chain (about 1.8% of 1 uA from the copy, its PMOS mirror and the 16 diodes) gives the same, so about a third of parts would read the dark 16-tile window outside 0.5 LSB. A tighter pedestal alone cannot mend that, because the worst draw reads 1.02 LSB at zero drop. The array therefore needs a chain of about 16 units in and a cascoded 16 to 16 mirror, checked on 20 or more draws at every corner and at the crossings, or sinks set about 6 to 7% low so that every dark window reads above zero, with a dark conversion of the same window taken and subtracted at a stated rate. Neither was run.

### Deselected tiles

If the deselected tiles kept their shutters on and their reset running, their photocurrent would flow from VRST for the whole frame. The M2 diodes then carry more than the branch current, every selected M4 rests higher, and a window of 1 tile reads 2.3 LSB and a window of 4 tiles 7.3 LSB with the rest of the array at 20 nA a pixel. Deselected tiles must therefore hold their shutters off. Their photodiodes then sit at their floor, as a lit photodiode does today after the freeze.

### Summing line and integrator

A tile puts 29 fF on the line, 37 fF through a selected window switch and 1 fF when deselected. Today's line load of 2.05 pF (integrator bench) less four tiles plus 16 selected tiles and an assumed 0.18 pF of longer wiring gives 2.70 pF. The wiring figure is an estimate, since no array was drawn. At four times today's load the integrator keeps 55.8 deg at fast_hot, just above the 55 deg limit, and at six times it falls to 49.6 deg. The estimated 2.70 pF is only 1.3 times today's load and lies between the 2.05 and 4.1 pF columns, where the margin is at least 66.5 deg.

### Leakage at 105 C

A dark tile at fast_hot (105 C), reset and then exposed for 400 clocks, moves its storage nodes by 0.05 mV and its line current by 0.06 nA, 0.028 LSB for 16 tiles. The open switches leak under 1 pA each. The deck raises the header's rshunt from 1e13 to 1e18 ohm, because at 1e13 ohm every floating node loses about 0.3 pA to the simulator's shunt alone, which in a first run moved a dark node by 0.28 to 0.29 mV over 20 us at both temperatures.

### Full scale and the specification's spots

I_DEINT and the 64-clock window are unchanged, so full scale stays at 8.5 uA and the focused spot reads the same code in any window that holds it. In a window of 16 tiles the same 64 nA spread evenly puts only 0.25 nA on each of 256 pixels, where M4 is still linear in its drop, so the uniform code falls only from 9.7 to 7.2 at tt and the ratio rises from 14.4 to 19.3. A window of one tile puts 4 nA on each of its 16 pixels, and the ratio falls to 5.0 to 5.5, below the specification's 6, as the tile's own row already shows (5.19 at tt). The window must therefore be at least 2 by 2 tiles for the specification's spots. These ratios are those of an ideal converter on the DC current of one drawn tile (window_spots), without pedestal, coupling, offset or delay, which is why the 4-tile window reads 14.4 where the focus bench's frames read 12.8.

An over-range window of 16 tiles at a 0.7 V drop puts up to 562 uA on the line, four times today's, and today's dump clamp would hold it at 1.86 V at slow_cold. A 0.7 V drop is not the worst case. The brightest pixel (20 nA for 20 us, 400 fC) takes its storage node down to the photodiode's floor, and with the square law of slow_cold (about 4.35 uA/V^2) each M4 then carries some 10 to 18 uA, so a 256-pixel window could put 2.4 to 4.5 mA on the line (hand estimate, photodiode floor not checked). Neither the dump switch nor the window switches are sized for that. No over-range frame of the whole array was run, so the over-range code of 255 and the next frame's recovery are not shown for it.

### Simulator cost of a frame

The same 3 us transient of reset, Isolate and the start of an exposure took 7.8 s of analysis for 2428 iterations with 4 tiles and 31.0 s for 2089 iterations with 16 tiles (cpu_tiles4 and cpu_tiles16, tt, three runs side by side). Over five runs of the study an iteration of 16 tiles cost 3.8 to 4.6 times one of 4, against 3.8 times the devices. The whole-array frame was not run. It is estimated from the macro's cost a clock and its device count. The extracted macro holds 1079 MOS instances, 624 of them in its four tiles, and the 16 by 16 array adds 12 tiles, 16 window switches with their sinks and about 30 bias units, some 3060 in all, 2.8 times the macro's. The macro's whole-macro runs cost about 44 Newton iterations a clock in every phase, 0.28 to 0.33 CPU-seconds a clock on a quiet core and 0.37 in CI with eight runs at once (README, Simulation time; CI run of commit 8528ad1, all eight blocks extracted), so a 1000-clock frame of the macro costs about 4.6 to 6.2 CPU-minutes. An earlier version of this estimate took 2.8 CPU-minutes for a macro frame, which was a 545-clock run from power-up to the focused code, not a 1000-clock frame, and so came out low by a factor of about 1.8. 83% of a run's CPU was device evaluation when it was first measured. With the same iterations a clock, one clock of the array then costs the macro's times 0.17 + 0.83 x 2.8, about 2.5, and up to about 2.9 if the cost of a device grows as it did in the short runs. The window register's gating and shifters add 350 to 670 MOS, and the overhead outside device evaluation grows with the node count too, so 3.0 to 3.75 times the macro's, 0.84 to 1.39 CPU-seconds a clock, is the safer figure: about 14 to 23 CPU-minutes a 1000-clock frame. A wake-up run of the array, about 1760 clocks like the macro's wake-up run (10 us of wake-up and two frames to the second code), would cost about 25 to 41 CPU-minutes a corner, which a CI that must finish on 2 cores cannot carry.

## What the runs do not show

- The 24 pF of the VRST line and the 0.18 pF of extra line wiring are the plan's and the study's assumptions, because no array was drawn.
- The window register, the gating of RSTL and SHL for each tile and their shifters were not designed, and no whole-array frame was run, so the kick of E7 in a frame and the photodiode recharge of a newly selected tile were not simulated.
- The dump is held at 1.0 V in the decks. With the tiles' sinks on their own side the dump carries almost no current, so it needs a small bleed to stay on its clamp.
- Mismatch was run on three draws at tt only, leakage only at tt and fast_hot, and no dark window at the supply crossings (3.0 and 3.6 V at tt, 3.0 V at fast_hot).
- Only the VRST deck runs the 40 clocks of Reset and Isolate. The leakage and CPU decks use 20 clocks of Reset and 10 of Isolate.
- The dump clamp can only sink. If the deselected tiles' net current runs negative, the dump falls towards ground, the switching step approaches 2 V and the kick of E7 grows from about 6 to about 12 mV, which reset absorbs but the bleed that holds the dump was not sized.
- The dark windows were run with ideal gate drivers and without the deselected tiles' lit photodiodes at their floor.
- The 1-tile window's ratio from frames would be lower still, about 4.7, if it falls short of the DC figure as the 4-tile window does (12.8 against 14.4).
- The ratios are those of an ideal converter on a DC sweep of one tile, not of frames.

## Running the study

Run the model bench at tt first, because the study uses its extracted netlist, and then the study:

```
make model-run
make study
```

The study reads the model bench run in `build/signoff/napix.sim.model/spec/model/tt` unless you give another folder (`make study MODEL_RUN=folder`). `make study` writes each deck for each corner into `build/array16/`, runs them three at once on one thread each, and prints every figure as `corner/deck name = value`, with each deck's analysis time. A deck fails if ngspice stops with an error, if its log lacks its closing line, or if a figure has no number. The study takes about 4 minutes of wall time and 12 CPU-minutes.
