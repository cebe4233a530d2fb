# sanecells

sanecells is a Python library of SKY130 analog layout primitives in the 3.3 V devices
(sky130_fd_pr__nfet_g5v0d10v5 and sky130_fd_pr__pfet_g5v0d10v5). Each generator draws its
cell with klayout.db and writes one GDS file and one SPICE subcircuit, named after the cell,
from the same parameters. The layout method follows the talk "ADC techniques for the nanoscale
era" (sections F based transistor design, Transistor layout rules, Well proximity): lengths
in multiples of F, two fingers at least, gates in one direction, dummy poly at both ends,
diffusion longer than the minimum, matched devices far from well edges and ties close by.

A leaky integrate-and-fire neuron is built from these primitives, and a 4-bit synapse will be.
The neuron is laid out whole, passes DRC and LVS, and meets its first rows on the extracted
layout at every corner. Its bounding box misses the specification's cell area (see Neuron
below).

## Requirements

| Tool | Use |
|---|---|
| Python 3.10 or newer with numpy, scipy, klayout and pytest | generators and tests (`make setup` installs the packages with pip) |
| The sky130A PDK under `$PDK_ROOT` | device models, layer map |
| ngspice 45 | benches and tests |
| xschem 3.4 | netlists the neuron schematic with the kit's xschemrc |
| `signoff` | the project's sign-off: KLayout and Magic DRC, Magic extraction with netgen LVS, and the benches on the extracted netlists |

`signoff` is a tool that the project needs and does not ship. Only a run whose last line
reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the list
in `signoff/pending`, which names what is not met yet.

Every package that the requirements name is served, so none is replaced.

## Commands

```
make test       # pytest, after building what the tests read
make signoff    # signoff on every configuration in signoff/, after building what they read
```

`make test` first installs the Python packages with pip, then builds the library cells into
`build/gds` and `build/spice`, the kit fits and the neuron sizing into `build/sizing`, and the
neuron netlist from its schematic. The cells are drawn again on every run, which takes seconds.
The fits, the sizing and the netlist are rebuilt only when their sources change, so the first
run takes longer than the next. A test whose build output is missing fails and names the file.

`make signoff` first builds the library cells, the neuron netlist, the sizing, the neuron layout
and its reduced extraction. It then runs `signoff run` on each configuration in turn and stops
at the first one that fails, so the verdict printed last is that of the failing configuration.

`make sizing` fits the kit's devices, searches the neuron's sizes with the drawn rows as the cost
and prints the hand sizing of the neuron (see Neuron hand sizing below). The search runs again on
every call, while the fits are built only once. With the fits built, it took 2 min 38 s on two
cores with `SIZING_JOBS=2` (`taskset -c 0,1 make sizing`). `make netlist` netlists the neuron schematic into `build/spice/neuron.spice`.

`make style` builds every cell and runs the style checker on each one.

`make` alone builds every layout and netlist into `build/gds` and `build/spice`, the neuron's
netlist from its xschem schematic and its layout from the sizing (`make neuron`). `make extract`
takes the neuron's extracted netlist from `signoff` and reduces it for the benches.

## Cells

| Cell | Generator | Contents |
|---|---|---|
| nfet_device | `device("nfet", width=4.0, fingers=2, role="mirror")` | NMOS, two 4 um fingers at 4F (2 um), drain in the middle, dummy poly at both ends, in a p-tap ring |
| pfet_device | `device("pfet", width=4.0, fingers=2, role="mirror")` | the same PMOS in its own n-well, 2 um or more from the well edge |
| nfet_device_narrow, pfet_device_narrow | `device(..., width=0.42, fingers=2, role="digital")` | the narrowest and shortest device, signed off as a limit cell |
| nfet_device_wide, pfet_device_wide | `device(..., width=12.0, fingers=6, role="bias")` | the widest finger (24F) at 12F with six fingers, signed off as a limit cell |
| nfet_diffpair | `pair("nfet", width=4.5, fingers=4)` | two NMOS of four 4.5 um fingers at 1.25F, interdigitated ABBAABBA with a common source, 11.25 um2 of gate each |
| pfet_diffpair | `pair("pfet", width=10.0, fingers=4)` | the same PMOS pair with 10 um fingers, 25 um2 of gate each |
| nfet_mirror | `mirror("nfet", width=4.0, fingers=2, cascode_width=6.0, cascode_fingers=8, bias_width=0.5, bias_fingers=2)` | 1:1 wide-swing cascode mirror: mirror pair ABBA at 4F, cascodes at 2F, bias diode at 12F |
| pfet_mirror | `mirror("pfet", width=6.0, fingers=2, cascode_width=6.0, cascode_fingers=8, bias_width=0.5, bias_fingers=2)` | the same PMOS mirror with 6 um mirror fingers |
| nfet_diffpair_narrow, pfet_diffpair_narrow, nfet_mirror_narrow, pfet_mirror_narrow | 0.42 um fingers, two a device | limit cells |
| nfet_diffpair_wide, pfet_diffpair_wide | `pair(..., width=12.0, fingers=6)` | limit cells |
| nfet_mirror_wide, pfet_mirror_wide | every finger 12 um, `ratio=2` | limit cells |
| nfet_device_ring_corner, pfet_device_ring_corner | `device(..., width=8.195, fingers=8, role="pair")` | limit cells of the ring corner (see Tap rings below), opening 9.25 um tall |
| nfet_device_ring_corner_170, pfet_device_ring_corner_170 | `device(..., width=7.855, fingers=8, role="pair")` | the same, opening 8.91 um tall |
| nfet_device_ring_corner_180, pfet_device_ring_corner_180 | `device(..., width=7.515, fingers=8, role="pair")` | the same, opening 8.57 um tall |
| nfet_device_ring_corner_190, pfet_device_ring_corner_190 | `device(..., width=8.255, fingers=8, role="pair")` | the same, opening 9.31 um tall |
| nfet_tracks, pfet_tracks | `tracks(..., width=1.92)` | three 4F devices with one gate and source and a drain each on 1.92 um fingers, whose five nets fill every track that fits over the devices (see Row layout), signed off as limit cells |
| ptap_ring, ntap_ring | `ptap_ring()`, `ntap_ring()` | closed tap ring round a 5 um by 5 um opening |
| ptap_strip, ntap_strip | `ptap_strip()`, `ntap_strip()` | straight tap strip, 5 um long |
| mim_array | `mim_array(unit_width=4.0, unit_length=4.0, rows=2, columns=2, ring=True)` | four 4 um MiM units in parallel (137.8 fF) inside a ring of twelve dummy units |
| mim_plate | `mim_array(unit_width=4.0, unit_length=4.0, rows=2, columns=2, ring=False)` | the same four units on one bottom plate, without the ring |
| mim_plate_wide | `mim_array(unit_width=9.0, unit_length=9.0, rows=2, columns=2)` | the neuron's 0.67 pF membrane capacitor, four 9 um units |
| mim_array_narrow, mim_plate_oblong | one 1 um unit in a ring; three 2 um x 5 um units in a row | limit cells |

Every device, pair and mirror sits in a closed tap ring of its body type, which is its body
tie and its guard ring. Device pins are D, G and S on met2 and B on the ring's met1. A tie cell
has one pin, VSS for a p-tap and VDD for an n-tap, which the `net` parameter renames.
The thick-oxide marker (hvi) of a p-tap tie cell reaches 0.18 um beyond its taps (difftap.22),
and that of an n-tap tie cell is its n-well, 0.33 um beyond. The decks that `signoff` runs do
not report difftap.22 on these cells, so `test_tie_cells_hold_their_taps_inside_hvi` in
tests/test_ties.py checks it on the tie cells at their default and least sizes.

## Tap rings

A ring is drawn as two horizontal strips across its full width and two side pieces between
them. Each piece holds one row of licons and one row of mcons on its li, centred along the
piece. The strips' mcon rows run out to the ring's outer corners, 0.12 um beyond each end of
the sides, so every side keeps its mcons 0.07 um inside its ends, which holds the 0.19 um mcon
spacing (ct.2) across each corner.

Before the sides kept that margin, their mcons filled the li. Eighteen licon pitches of
0.34 um equal seventeen mcon pitches of 0.36 um, so in a side of 7, 8 or 9 licons more than a
multiple of 18 the mcon row could end 40 nm to 65 nm from the side's ends, and its last mcon
came 160 nm to 185 nm from the strip's row. `python3 -m benches.studies.ring_corner` draws
one side at every height from 1 um to 16 um and prints these ranges:

| Side height (um) | Licons | Least end gap (nm) | Corner spacing (nm) | Device width (um) |
|---|---|---|---|---|
| 2.450 to 2.465 | 7 | 60 | 180 | 1.395 to 1.410 |
| 2.790 to 2.825 | 8 | 50 | 170 | 1.735 to 1.770 |
| 3.130 to 3.185 | 9 | 40 | 160 | 2.075 to 2.130 |
| 8.570 to 8.585 | 25 | 60 | 180 | 7.515 to 7.530 |
| 8.910 to 8.945 | 26 | 50 | 170 | 7.855 to 7.890 |
| 9.250 to 9.305 | 27 | 40 | 160 | 8.195 to 8.250 |
| 14.690 to 14.705 | 43 | 60 | 180 | none |
| 15.030 to 15.065 | 44 | 50 | 170 | none |
| 15.370 to 15.425 | 45 | 40 | 160 | none |

The device width is that of a device() cell whose ring opening has the side's height, which
is 1.055 um more than the finger width now that the device's three nets run over it (2.335 um
with its tracks in channels, when the ring corner cells were first drawn at widths 1.28 um
narrower). Pairs and mirrors have other offsets. The corner
spacing is the vertical one. It is the whole spacing where the strip's end mcon lies over the
side's column, as it does in every ring corner cell. With the margin the study gives an end
gap of 70 nm at least, which is 190 nm at the corner.

The ring corner cells are the devices at the lowest height of each of the three ranges
between 8.57 um and 9.305 um, where the spacing was least. Their suffix gives that spacing in
nm, and the cells without one had 160 nm. The cells with the suffix 190 lie just past the
9.25 um range, where
the spacing is exactly 0.19 um with the margin and without it. On the rings as drawn before,
`signoff run signoff/primitives.toml --only drc` failed the six cells of 160 nm to 180 nm in
both decks (KLayout's ct.2 and Magic's mcon.2) and passed the two at 190 nm. The fault
`ring_corner_keep_dropped` plants that drawing in a copy, and drc must fail on
nfet_device_ring_corner.

## Device layout

Gates run vertically at one poly pitch, the gate length plus 0.645 um, and a dummy stripe lies
0.645 um beyond each outer gate on field oxide, so the poly is uniform as in the talk's section
Layout from Lanny Lewyn. The stripe is as wide as the gate up to 4F where the device's role is
matched (pair, mirror, cascode and bias), so that the outer fingers see the same poly as the
inner ones. A digital, switch or hold device is matched to no other device, so its stripe only
has to be there for the poly etch, and it is 1F wide. The 4F hold switch of the neuron's
membrane gets 0.5 um stripes in place of 2 um ones. The diffusion reaches 0.57 um beyond each
outer gate, twice the least contacted extension, which is the longer-than-minimum diffusion
that the section Transistor layout rules asks for. Every source and drain column is contacted
over its whole width. A device is a row of one diffusion, drawn as the pair and the mirror are
below: the gate bar lies above the diffusion, and the D, G and S tracks run over it.

## Row layout

The row drawer (`draw_row` in `sanecells/primitives/row.py`) places diffusions left to right
and closes a tap ring round them. The library's cells and the neuron's rows use it in the same
way, and these rules make a row dense:

- Two neighbouring diffusions whose stripes have one width share the stripe between them, which
  then spans the taller of the two. Stripes of unequal width are kept apart by poly.2.
- Devices of one width, length and role that share a source or drain net lie on one diffusion,
  each starting on the column where the last one ends. The neuron joins its load devices, its
  logic inverters and its series leak devices in this way, two at a time for the leak.
- A gate bar that crosses no end cap of another net's gates keeps only licon.9 between its
  contacts and the diffusion. A bar over another net's gates keeps poly.2 beyond their end
  caps. Several gate nets may have bars on one side where their fingers do not interleave.
- A met2 track is drawn for each net that leaves the row. Where it fits, the track runs over the
  devices (see Tracks over the devices below). Otherwise it runs in a channel above or below the
  row, and a net that stays in the row can run on a met1 lane outside the tracks of one side,
  where nets whose lanes do not overlap share one. Columns of the body net without a track rise
  on met1 straight to the ring, on a side where no lane is in the way.

### Tracks over the devices

A track over the devices is a met2 line across the diffusions, above the met1 of the source
and drain columns, with a via1 on each column of its net. Its via1 landing (0.26 um by 0.32 um)
must lie in the column's met1 strap, or in the diffusion where the diffusion is taller than the
strap, so the number of tracks that fit over a device follows from its finger width:

| Finger width | 0.42 um to 0.5 um | 1.0 um | 1.92 um | 2.0 um | 4.0 um |
|---|---|---|---|---|---|
| Tracks that fit (library, 0.40 um pitch) | 1 | 2 | 5 | 5 | 10 |

The neuron's tracks are 0.28 um wide to hold a via2, on a 0.42 um pitch, which gives 9 over a
4 um finger. A track takes the lowest slot that is free over the narrowest device that it
crosses. A gate net joins its track through a met1 riser from its bar's pad down over the
gate, between the two columns beside it. Nets that do not fit stay in the channels.

The talk (ADC techniques for the nanoscale era, section Transistor layout rules) warns that
metal over a transistor changes the stress in its channel, and the kit's models have no stress
term, so neither the extraction nor a Monte Carlo run would show the offset. Over a matched
group, every track therefore spans the whole group or the group carries none. The drawer treats
each common-centroid segment as a group, and the caller names the others:

- a track that enters a group is drawn across all of its gates;
- a gate riser lies over a group only where every gate of the group is on the riser's net, as
  in a mirror, and then every gate of the group takes an equal one. The two gate nets of a pair
  or of a pair of diodes keep their channel tracks, and a net that needs risers over a group
  takes a slot after the nets that need none;
- a bare device carries no track at all. The neuron's leak chain is bare, because its diode and
  copies differ in finger width (MKR and MKP) or lie in two rows (MNB and MNK, MKD and MKS).

`unequal_groups` in the same file measures the share of each device's gate area under a metal
layer, and the tests require equal shares within 0.1% over every library pair and mirror and
every group of the neuron, on met1 to met4.

Fingers are 4 um wide wherever an even count of them gives the device's width and the device
copies no diode of other fingers (design review S4). In the sizing, MAS1, MAS2 (18 um), MAD1,
MAD2, MBM1, MBM2 (6 um) and MB1, MB2 (4 um) have widths that no even count of 4 um fingers
makes. The bias stack, its copies and the NMOS steps of the leak share 2 um fingers, MTR and MDP
the 0.5 um of MB, and the copy of the leak's PMOS step has 1 um fingers on purpose (S6).

The library's cells keep 200 nm from the gate bars to the first track and from the tracks to the
ring. The neuron's rows take 40 nm and 100 nm (`DENSITY` in `sanecells/blocks/neuron.py`): a
via1 landing reaches 20 nm beyond its track, so 40 nm keeps every landing above the gate
bars and their met1 pads, and 100 nm keeps m1.2 from the landings to the ring's met1. The poly, bars and diffusions
keep their own clearances to the ring.

## Pair and mirror layout

A pair or a mirror is one row of diffusions with its routing over and beside it and a closed
tap ring round it all, so that it can sit in a block of several supplies as its own guard
ring. Each diffusion has the device pitch and dummies of the device layout. The 4F cap on the
dummy width keeps the 12F bias diode of a mirror from lengthening the row by two 6 um
stripes. The mirror's neighbouring diffusions have stripes of unequal width (1 um beside the
2F cascodes, 2 um beside the 4F pair), so none is shared. Gates of one net are joined by a poly
bar above or below the diffusion, on the side of the net's track. Every source and drain column
and every gate pad joins a horizontal met2 track of its net, which spans the row and carries the
pin label.

Two devices with a common source are placed in common centroid: the fingers form a
mirror-symmetric order in which two fingers of one device share each drain column, and of the
possible orders the one with most changes between the devices is drawn (ABBA for two fingers
each, ABBAABBA for four). Unequal finger counts, as in a mirror with a ratio, keep the same
symmetry, for example BBAABB for two fingers against four.

Common centroid balances the threshold gradient, not every parasitic. In ABBA and ABBAABBA
the two end columns are drains of A, so DA carries more drain junction than DB. In the
netlist that `signoff extract signoff/primitives.toml nfet_diffpair` writes, the drain areas
add up to 8.0 um2 on DA and 5.8 um2 on DB. The DC offset is not affected, but a dynamic
comparator sees the difference.

| Cell | Row, left to right | Tracks over the devices | Tracks above | Tracks below |
|---|---|---|---|---|
| pair | MA and MB in common centroid | DA, DB, S (all but the narrow limit cells) | GA | GB |
| mirror | MC1, M1 and M2 in common centroid, MC2, MB | BIAS, and in the wide limit cells IN, OUT, SIN, SOUT and RAIL | IN, OUT | SIN, SOUT, RAIL |

The mirror's 0.5 um bias diode MB leaves room for one track across the row, and the narrow
pairs' 0.42 um fingers for one.

The mirror's pins are IN, OUT, BIAS (the cascode bias current enters the diode MB here),
RAIL (the sources of M1, M2 and MB) and B. The pair's pins are DA, GA, DB, GB, S and B. B is
the ring, on met1. The other pins are on met2.

| Device | Drain | Gate | Source | Length |
|---|---|---|---|---|
| M1 (mirror input) | SIN | IN | RAIL | 4F |
| M2 (mirror output) | SOUT | IN | RAIL | 4F |
| MC1 (input cascode) | IN | BIAS | SIN | 2F |
| MC2 (output cascode) | OUT | BIAS | SOUT | 2F |
| MB (cascode bias diode) | BIAS | BIAS | RAIL | 12F |

## MiM arrays

A MiM array is a grid of sky130_fd_pr__cap_mim_m3_1 units in parallel, which form one
capacitor between TOP and BOT. All units sit on one met3 bottom plate, which reaches 0.14 um
beyond the outer units (capm.3), and are 0.84 um apart (capm.2a). Because the plate is
shared, no met3 inside the cell is unrelated to a capm. In a block, keep other met3 1.2 um
or more from the plate's edge, so that it lies 1.34 um from the capm (Magic's capm.11).

The top plates are contacted by a column of via3 in each unit, 0.14 um inside the capm
(capm.4), under a met4 stripe down the middle of each column of units. A met4 strap along
the lower edge of the first row joins the stripes. In Magic's extraction, met4 over a capm
adds capacitance between the plates. With met4 over the whole of each unit, mim_plate reads
7.34 fF between its plates' wiring, against 3.08 fF with the stripes, as printed by
`python3 -m benches.studies.mim_wiring`. One via3 column per unit is ample for the
nanoampere currents of the neuron, but its series resistance is higher than that of a unit
filled with via3.

With `ring=True`, a ring of dummy units of the same size and gap surrounds the array, so
that every active unit has the same neighbours. A dummy has both plates on BOT: a met4 strip
along its outer side holds its via3 row, and the strips of neighbouring dummies join across
the gaps, where via3 lands on the bottom plate. TOP leaves the ring by a 0.3 um met4 lead in
the gap left of the first active column, down to the lower edge, and the strips stop on
either side of it.

| Pin | Layer | Terminal of each unit |
|---|---|---|
| TOP | met4, on the lead's lower end with a ring, on the first stripe without one | c0, the top plate (capm) |
| BOT | met3, along the plate's left edge | c1, the bottom plate |

The kit's model gives each unit 2 fF/um2 x (w + 0.15 um) x (l + 0.15 um). The table below
is printed by `python3 -m sanecells.primitives.mim`, which draws each capacitor of the
neuron with and without the ring and takes its bounding box.

| Capacitor | Units | Kit model (fF) | Area without ring (um2) | Area with ring (um2) |
|---|---|---|---|---|
| membrane, 0.67 pF | 2 x 2 of 9 um x 9 um | 669.8 | 365.6 | 1505.4 |
| membrane, 0.67 pF | 1 x 1 of 18.15 um x 18.15 um | 669.8 | 339.7 | 3182.1 |
| refractory timer, 20 fF | 1 x 1 of 3.01 um x 3.01 um | 20.0 | 10.8 | 120.8 |

A ring costs one unit and one gap on every side, so it pays only where capacitors must
match, and the neuron's capacitors, whose absolute value alone matters, are drawn without
one.

## Characterisation

The figures below come from `signoff run signoff/primitives.toml` on the extracted default
cells, the pair at tt with 40 mismatch samples and the mirror and the MiM arrays at all
seven corners.

| Row | Bench | Figure | Limit |
|---|---|---|---|
| nfet_pair_offset_sigma | benches/pair.sp, 1 uA tail | 3.26 mV | 5 mV |
| pfet_pair_offset_sigma | benches/pair.sp, 1 uA tail | 3.72 mV | 5 mV |
| mirror_ratio_error | benches/mirror.sp, 10 nA and 100 nA, OUT at 0.5 V, 1.65 V and 2.8 V | 0.37% worst, pfet_mirror at ss, -40 C | 1% |
| mim_capacitance_error | benches/mim.sp, extracted against the same kit units | mim_array 3.73%, mim_plate 2.23%, mim_plate_wide 1.04% | 5% |

The pair bench sweeps gate A against gate B and prints gate A less gate B where the two
drain currents are equal, with the drains held at fixed voltages. The kit varies only the
threshold, by 8.2 mV um (NMOS) and 12 mV um (PMOS) over the root of the gate area, so the
Pelgrom figure of each default pair is about 3.4 mV. The mirror bench drives the nfet_mirror
bias with 25 nA and the pfet_mirror bias with 40 nA, and prints the magnitude of Iout / Iin - 1.
The sizes come from `benches/studies/mirror_sizing.sp`, which you run with
`sh benches/studies/run.sh benches/studies/mirror_sizing.sp tt:27 ss:-40 ...`. At the neuron's
25 nA the pfet_mirror reaches 0.70% at ss, -40 C in that study, because M1 and M2 keep only
about three thermal voltages of VDS.

The mim bench drives each top plate with 1 V of AC at 1 MHz, holds the bottom plate at
ground through a 0 V source, and takes the capacitance from that source's current, so the
capacitance from either plate to the substrate is left out. On the extracted cells it reads
142.92 fF for mim_array, 140.86 fF for mim_plate and 676.77 fF for mim_plate_wide, against
137.78 fF and 669.78 fF for the kit units. The difference is the capacitance that Magic
extracts between the two plates' wiring (5.14 fF, 3.08 fF and 6.99 fF). The ring adds
2.06 fF to the four units, with its lead and its dummies. signoff simulates every
corner with typical capacitors, so the three errors are the same at all seven. The kit's
cap_low parameters (1.78 fF/um2, 0.055 um) give 117.1 fF for four 4 um units by hand, at
which the array's 5.14 fF would read 4.4%.

The wiring does not shrink with the units, so small units read high.
`python3 -m benches.studies.mim_wiring` also extracts 2 x 2 arrays of square units and the neuron's 20 fF timer unit, and prints the
wiring between the plates as a share of the kit units:

| Unit | Without ring | With ring |
|---|---|---|
| 2 x 2 of 1 um | 7.0% | 18.1% |
| 2 x 2 of 2 um | 4.1% | 8.2% |
| 2 x 2 of 3 um | 2.9% | 5.1% |
| 2 x 2 of 4 um | 2.2% | 3.7% |
| 2 x 2 of 6 um | 1.5% | 2.3% |
| 2 x 2 of 9 um | 1.0% | 1.5% |
| 1 x 1 of 3.01 um (20 fF) | 2.0% | 8.5% |

Arrays with a ring therefore use units of 4 um or more to stay within the 5% of the mim row.

## Neuron hand sizing

The neuron is sized in code before it is drawn. `make sizing` runs four steps, each in its own
folders under `build/sizing` with one ngspice thread a run and as many runs at once as the
process may use cores (set `SIZING_JOBS` to change that):

1. `python3 -m sanecells.sizing.fits` sweeps both g5v0d10v5 devices at every F length of the
   table and at finger widths of 0.5, 1, 2, 4 and 8 um, at the seven corners of
   `signoff/neuron.limits.toml`. It fits an EKV model to each gate sweep (threshold vt0, slope
   factor n and specific current per square), takes the threshold shift per volt of drain
   voltage (DIBL) from sweeps at 0.5 V and 2.8 V and the body effect from a sweep with the
   source 0.5 V from the body, and keeps the off current per square against
   drain voltage with the gate at the source and the drain junction of a row device. It writes
   `fits.json` and the table `device_fits.rst`, of which `doc/device_fits.rst` is a copy for the
   2 um fingers.
2. `python3 -m sanecells.sizing` searches the sizes with the drawn rows as the cost. It draws the
   rows of every candidate of its knob table (`sanecells/sizing/search.py`) with the layout's own
   row drawer and regions, orders the candidates by row area and then by finger count, and checks
   the budgets at every corner from the least row area up, until one meets them all.
3. For each candidate that the check reaches, it runs the leak divider at every corner as a kit
   operating point, with VMEM held by a source from VSS to VTH, because weak-inversion stacks in
   the kit do not keep their unit ratios (design review S1). Up to eight dividers share one deck a
   corner.
4. It sizes every block of the chosen candidate from the fits, prints the device table, the
   budgets at every corner and the search, and writes `neuron.json`, from which the schematic and
   the layout take their devices, nets and sizes.

The knob table holds the present sizing first and, for each knob, the finger counts and widths
that keep each device's squares or step ratio: the tails MAT, MBT and MOL, each step of the leak
chain, the timer recharge MTR, and the membrane mirror's cascodes MC1 and MC2. Every device keeps
an even count of two fingers or more, as the talk asks (design review S9), and the search refuses
a table of more than 800 candidates. The last run printed:

```
Search: 784 candidates drawn, 20 checked against every budget from the least row area up; candidate 579 chosen, 2398.2 um2 of rows in 126 fingers, 16 leak dividers run
  tails MAT, MBT and MOL      4 fingers of 3 um
  leak chain                  MNK of 4 x 2 x 2 um (present), PMOS 2 x 2 um over 3 x 2 x 0.5 um, NMOS 6 x 4 um over 3 x 2 x 2 um
  timer and detector sources  12F copies of MB, MTR of 1 um fingers
  membrane mirror cascodes    2 fingers of 4 um
```

A device is sized by its inversion coefficient, the current over its specific current. A
device that copies a diode takes the diode's gate voltage at the diode's own drain voltage and
is evaluated at its own, so DIBL enters every copy. The sources of the cascodes and of the pairs
sit above their body, and the fitted body effect (0.26 V/V to 0.40 V/V) raises their gate
voltage. A node's capacitance is the gate oxide of its gates, times (n - 1) / n for a device in
weak inversion and two thirds for a switch or a logic gate, with 0.31 fF per um of drain width
(0.30 fF to 0.31 fF in the drain capacitance test of `tests/test_sizing_second.py`) and 20 fF
of wiring, which is what the extracted layout puts on the comparator and refractory nodes
(design review E1). A current's mismatch is its threshold sigma, from the kit's matching
constant over the root of the gate area, times gm/I at its current, which is 1 / (n UT) in weak
inversion. A stack of equal devices with one gate is sized as one device of the summed length
and area, and its devices are named from the drain down (MNB1 and MNB2).

| Block | Devices | Current |
|---|---|---|
| Bias | MNB1, MNB2 (IBIAS diode, a stack of two with W/L 2), MNP, MNC (4F, 2 um fingers), MPB (4F, 4 um fingers) | 100 nA in each |
| Membrane mirror | M1, M2 (4F), MC1, MC2 (2F, two 4 um fingers), MB (12F) | the input; 100 nA of cascode bias in MB |
| Leak | MNK1 to MNK4 (4F stack), MKR (12F PMOS diode), MKP1 to MKP3 (12F PMOS stack), MKD (4F diode), MKS1 to MKS3 (4F stack on VMEM) | 25 nA, 2.1 nA by W/L, 0.40 nA to 0.47 nA |
| Preamplifier | MA1, MA2 (1.25F pair), MAT (tail), MAD1, MAD2 (diode loads), MAS1, MAS2 (sources) | 300 nA tail, 37.5 nA in each diode |
| Second stage | MB1, MB2 (1.25F pair), MBT, MBM1, MBM2 | 300 nA |
| Output stage | MO (1F PMOS), MOL (4F load) | 300 nA while FIRE is high |
| Refractory and reset | MTD (1F), MTR (12F), CT (20 fF), MDN, MDP (detector, 12F), two inverters, MRS (hold, 4F) | 163 nA to 179 nA of recharge, 102 nA of detector |
| Level shifter | MLN, MLP (3.3 V inverter), MSN, MSP (DVDD inverter) | none |
| Membrane | CM, four 9 um MiM units | 669.8 fF |

The devices fall in three groups of the plan (Area), each with its own gate target, and the
sizing prints the gate of each block and of each group:

| Group | Devices | Gate | Target |
|---|---|---|---|
| Leak chain | MNB1, MNB2, MNK1 to MNK4, MKR, MKP1 to MKP3, MKD, MKS1 to MKS3 | 178.0 um2 | 230 um2 |
| Sized for current and headroom | MAT, MBT, MOL, MNP, MNC, MPB, MTR, MDP | 138.0 um2 | 170 um2 |
| Matched devices and logic | all others | 209.0 um2 | 225 um2 |
| Neuron | | 525.0 um2 | 625 um2 |

The first sizing held 1217 um2 of gate: 496 um2 in the leak chain, 496 um2 in the copies and
225 um2 in the rest. The copies run at the density of the bias stack, so a 300 nA tail is
four 3 um fingers at an inversion coefficient of 0.04, and the least headroom of any copy at
AVDD = 3.0 V is 0.48 V (MAT, ss, -40 C). The timer recharge MTR and the detector source MDP copy
the cascode bias diode MB, a 12F device in moderate inversion, MTR with two 1 um fingers and MDP
with two of 0.5 um (design review S7). The 1 um fingers fall in another model bin than MB's
0.5 um, so MTR carries 163 nA to 179 nA rather than twice MB's 100 nA.

The leak chain has three steps. The first copies the bias stack into MNK1 to MNK4 at equal area
(32 um2 a side). The PMOS step and the last NMOS step give their copies less area than their
diodes (24 um2 against 18 um2, and 48 um2 against 24 um2), because the search found the floor
met with them. A step divides by stacking the copy. The copy of the PMOS step has 0.5 um fingers
against 2 um in its diode, and the kit gives it 2.7 times (125 C) to 3.7 times (-40 C) its W/L
ratio, which offsets the rise of the NMOS stacks with temperature (design review S6). Its leak at
VTH/2 is 0.40 nA to 0.47 nA over the corners, against 0.116 nA by the ratios of W/L. To print each step's current over its W/L
ratio at every corner, for the chain of the first re-sizing, for one with a single finger width
a step and for the searched one, run `python3 -m benches.studies.leak_chain`.

The budgets below are the worst corner of each, as `make sizing` printed them.

| Budget | Worst figure | Limit |
|---|---|---|
| Quiescent current | 1.032 uA (ff, 125 C) | 5 uA |
| Leak sigma | 10.2% (ff, -40 C) | |
| Leak at 3 sigma low | 0.283 nA (ss, -40 C) | at least 0.25 nA |
| Whole VMEM sink | 0.479 nA (ff, -40 C) | 0.5 nA |
| Least sink less the off-current sources into VMEM, 0.2 V to VTH | 0.083 nA (ss, -40 C) | above 0 |
| Highest VMEM where the sink is short of the sources | 0.025 V at every corner | 0.2 V |
| Threshold offset sigma | 5.31 mV (tt) | 10 mV |
| Refractory time | 227 ns (ss, -40 C) | 300 ns |
| RESET high time | 623 ns (ff, 125 C) to 678 ns (ss, -40 C) | 20 ns to 1000 ns |
| Rate linearity from the hand rate formula | 2.06% (ss, -40 C) | 3% of full scale |
| VDS of M1 and M2 at 100 nA | 5.7 UT (ss, -40 C) | at least 4 UT |
| VMEM saturated above VTH + 0.2 V at AVDD = 3.0 V | 0.92 V (ff, 125 C) | above 0 |
| Least headroom of the copies sized for current, AVDD = 3.0 V | 0.48 V (MAT, ss, -40 C) | above 0 |
| Gate of the neuron | 525.0 um2 | 625 um2 |
| Area | 4641.0 um2 | 3000 um2, missed |

The off-current sources into VMEM are the membrane mirror's M2 and MC2 with IN at AVDD and four
synapses at the 0.05 nA limit of the synapse's code0_current row. Near VSS the divider has no
drain voltage and sinks nothing, so an idle membrane rests where the sink meets the sources, a
few tens of millivolts above VSS. The rate is
f = (I - I_leak) / (C x VTH + (I - I_leak) x t_dead), with the dead time from the comparator
delay, the detector, the inverters, the reset of VMEM, the comparator's return and the refractory
time. The comparator delay depends on the slope of VMEM, because the preamplifier's VMEM-side
output rests near AVDD below the threshold and slews back at each crossing, so the dead time is
taken at each current: 1.10 us to 1.23 us at 2 nA and 1.43 us to 1.74 us at 100 nA.

The leak sigma has a second computation in `tests/test_sizing_second.py`: 200 copies of the
divider in one deck, each with its own mismatch draw of the kit's models at the corner of the
largest hand sigma (ff, -40 C, seed 11), give 8.18% against 10.22% by hand. A sigma from 200
samples is good to 10% at two standard errors, and the test fails when the two differ by more
than a third. The hand reads 25% high, so its floor at 3 sigma is on the safe side. The sink at
VTH/2 and ff, 125 C, in a deck with the divider, the reset switch and the mirror's off devices,
reads 0.4620 nA against 0.4617 nA by hand.

The area is the layout's own floorplan (see Layout below): the sizing draws the neuron's rows
with the row drawer and places them as the layout does, with the well margins and the gaps
between regions, and prints the gate, the area and the gate share of each row and the bounding
box. Only the routing drawn after placement is left out, and it stays inside the box. It gives
4641.0 um2, the drawn box, against the 3000 um2 of the specification, and is listed in
`signoff/pending` as `tests:sizing:area_um2` until the rows are re-packed.

Every budget that misses its limit is printed as `MISS` with its figure and corner, and must
have a row `tests:sizing:BUDGET` in `signoff/pending`, which a test checks. The sizing is not
a configuration of `signoff`, so its rows sit under the project's own name `tests`.

## Neuron

The neuron integrates its input current on the membrane capacitor CM (VMEM), compares VMEM with
VTH through a preamplifier, a second stage and a PMOS output stage (FIRE), then resets the
membrane and holds it at VSS for the refractory time while SPIKE is high. The input current is
drawn out of IN and copied onto VMEM by the membrane mirror, and the leak divider sinks about
0.4 nA from VMEM.

| Pin | Direction | Supply | Function |
|---|---|---|---|
| AVDD | supply | 3.3 V (3.0 V to 3.6 V) | analog supply |
| DVDD | supply | 1.8 V | spike output supply |
| VSS | ground | | ground of both supplies and the substrate |
| IN | input | AVDD | input current, 0 to 100 nA drawn out of the pin, which sits near AVDD - 1 V |
| VTH | input | AVDD | threshold, 1.5 V |
| IBIAS | input | AVDD | bias current, 100 nA pushed into the pin |
| SPIKE | output | DVDD | high for the refractory time after each crossing |
| VMEM | output | AVDD | membrane, a port so that benches can probe it; left open in use |

Bring AVDD up before or together with DVDD, with IBIAS flowing, and ramp the supplies in 10 us
or more. SPIKE is high while DVDD is up and AVDD is not, and supplies that ramp in 1 us send one
false spike once they are valid (design review E5).

### Schematic

The schematic is `xschem/neuron.sch`, with one sub-schematic and symbol a block
(`xschem/neuron_bias.sch` to `xschem/neuron_shifter.sch`) drawn with the kit's
nfet_g5v0d10v5, pfet_g5v0d10v5 and cap_mim_m3_1 symbols. Every device takes its width,
fingers, length and nets from `build/sizing/neuron.json`, with the drain and source areas of
the row drawer, so the views are written by code:

```
make schematic    # make sizing, then python3 -m sanecells.views.schematic build/sizing/neuron.json xschem
make netlist      # xschem in batch mode with the kit's xschemrc, into build/spice/neuron.spice
python3 -m sanecells.views.netlist_check build/spice/neuron.spice build/sizing/neuron.json
```

Change the sizing rather than the schematic, then run `make schematic` and commit the views. A
test fails when the committed views differ from what the sizing writes. `make netlist` gives
xschem a HOME folder under `build/` and switches off its TCP listener. The netlist check
compares model, W, L, nf, multiplier, nets and the length of each device's role in both
directions, so a device missing on either side or a size changed on one side fails. The
neuron's netlist holds only kit devices. Sources live in the benches.

### Benches

Each bench is an ngspice deck in `benches/` that instantiates the neuron as `Xdut` and drives it
from ideal sources: AVDD and DVDD from the corner, VTH at 1.5 V and IBIAS at 100 nA, which do not
move with AVDD. Each deck prints raw measurements or writes a table in its run folder, and
`python3 -m sanecells.figures BENCH` turns them into the figures that `signoff` judges. Every
figure is a magnitude or a count, and a missing or garbled output prints nothing, so the run
fails.

| Bench | Stimulus | Figures |
|---|---|---|
| rate | IN at 2, 3, 5, 10, 20, 30, 50, 70 and 100 nA, each started with VMEM at 1.45 V; the first full period after the first spike | rate_{I}na_hz, linearity_pct (largest deviation from the least-squares line, in percent of the largest rate) |
| quiescent | IN = 0, 1 ms, currents averaged over the last 100 us | current_ua (magnitudes of the AVDD, DVDD and IBIAS currents, added) |
| zero_input | IN = 0 for 2 ms from an operating point with VMEM at 1.45 V, so the neuron is not powered up | spikes: every interval with SPIKE above DVDD/2, one that starts high included, and one more when VMEM ends above its start |
| pulse | IN at 2 nA and 100 nA, VMEM started at 1.48 V | width_ns, SPIKE high time at DVDD/2, for each current |
| comparator_sweep | DC sweep of VMEM from VSS to 2.0 V, 1 mV steps within 50 mV of VTH | fire_low_v, fire_high_drop_v (FIRE from each rail, 50 mV or more from VTH), trip_offset_mv |

To run one bench at one corner on the schematic, for example the rate at tt:

```
make sizing netlist
signoff sim signoff/neuron.toml rate --corner tt --schematic
```

`signoff run signoff/neuron.toml` runs every bench at the seven corners of the specification
on the extracted layout. `signoff sim signoff/neuron.toml BENCH --schematic` runs one on the
schematic.

### Layout

![Neuron layout](doc/neuron_floorplan.png)

`make neuron` draws the neuron as one cell into `build/gds/neuron.gds` with
`python3 -m sanecells.blocks.neuron`, from the devices of `build/sizing/neuron.json`. It prints
the floorplan before it routes anything, and writes the printout to
`build/doc/neuron_floorplan.txt`, of which `doc/neuron_floorplan.txt` is the committed copy.
The picture above is drawn from the built GDS by
`python3 -m sanecells.views.picture build/gds/neuron.gds doc/neuron_floorplan.png --width 1000`,
with the kit's layer colours and the implants hidden.

Every device sits in a row of the row drawer (see Row layout), with its role label, dummy poly
at both ends of each diffusion and tap strips above and below the row. The rows are stacked in
four regions, top to bottom:

| Region | Rows | Ring |
|---|---|---|
| AVDD well | leak PMOS (12F), membrane mirror with MB and MPB, preamplifier and second-stage loads with MO | n-tap |
| Substrate | second-stage and preamplifier pairs, tails with MOL, bias with MNB and the leak stack MNK, leak stack MKS with its diode MKD, logic | p-tap |
| Timer well (AVDD) | timer recharge and detector (12F), the refractory inverters, the 3.3 V inverter of the level shifter | n-tap |
| DVDD well | MSP of the level shifter | n-tap, tied to DVDD |

The membrane mirror and both pairs are common-centroid with dummies, as in their primitives. The
preamplifier's diode loads and current-source loads lie on one diffusion, as do the five NMOS
inverter devices of the logic row and the three PMOS ones of the timer row. Each stack is joined
in pairs, a pair on one diffusion: MNB1 and MNB2 with MNK1 to MNK4, the other half of their
group, in the bias row, MKS1 to MKS3 beside their diode MKD in the leak stack row, and MKP1 to
MKP3 beside MKR in the leak PMOS row. The nodes inside a pair run on a met1 lane above the row,
and the node between two pairs on a lane below it. The rows are built from the stacks of the
sizing (`regions` in `sanecells/blocks/neuron.py`), so the sizing's search draws each candidate
with the same rows. The tap strips of each
region's rows are closed into a ring round every row by side pieces, and these rings are the guard
ring that keeps the matched and bias devices of the AVDD domain apart from the DVDD well. The
sources on AVDD, VSS and DVDD rise straight to their row's ring, except in the loads and timer
rows, whose AVDD tracks join the two AVDD wells, and the logic row, whose VSS track holds the
capacitors' plates. A row's nets run on met2 over its devices where they fit (see Tracks over the
devices), and the rest on tracks above and below the row. Each track ends at its last via1, and a
net that leaves its row runs on a met3 jumper with a via2 on each of its tracks. A jumper crosses
no gate of a matched group, so it passes between the gates or right of them, and the longest
jumpers are placed first. The three diodes of the leak chain with their copies carry no track or
jumper at all, and MB, MTR and MDP, whose narrow fingers hold one track, sit at the right end of
their rows, as do MNB1 and MNB2 and the 1 um MO, so that the tracks that end before them can pass
over the rest. A jumper whose track would have to be carried over a bare device to reach it is
placed first, left of that device.
The membrane's four 9
um units lie in one row over the right end of the logic row and the gap below it, and the 20 fF
timing unit over the logic row, each with its plate on the logic row's VSS track. Every pin of the
symbol is labelled on metal, VMEM on the logic row's VMEM track.

The floorplan printout of `make neuron` gives 68.34 um x 67.91 um (4641.0 um2), the size of the
drawn cell. Its rows, with the channel that each row's tracks and lanes outside its devices take:

| Row | Width (um) | Height (um) | Gate (um2) | Area (um2) | Gate share | Channel (um2) |
|---|---|---|---|---|---|---|
| leak PMOS | 64.31 | 5.01 | 42.0 | 322.5 | 13.0% | 73.3 |
| membrane mirror | 56.69 | 5.88 | 86.0 | 333.0 | 25.8% | 0.0 |
| loads | 65.56 | 6.24 | 121.0 | 408.7 | 29.6% | 56.4 |
| pairs | 19.62 | 7.84 | 25.0 | 153.9 | 16.2% | 25.1 |
| tails | 37.60 | 4.88 | 72.0 | 183.3 | 39.3% | 0.0 |
| bias | 66.70 | 4.97 | 80.0 | 331.8 | 24.1% | 73.4 |
| leak stack | 42.90 | 6.97 | 72.0 | 299.2 | 24.1% | 47.2 |
| logic | 24.18 | 5.65 | 5.0 | 136.6 | 3.7% | 71.6 |
| timer | 43.81 | 4.89 | 21.0 | 214.3 | 9.8% | 74.5 |
| level shifter (DVDD) | 5.16 | 2.88 | 1.0 | 14.8 | 6.7% | 0.0 |
| all rows | | | 525.0 | 2398.2 | 21.9% | 421.4 |

The well margins, the gaps between regions and the rows of unequal length take the other
2242.7 um2. The first layout drew 76.28 um x 93.50 um (7131.8 um2) with 1217 um2 of gate, and the
denser row drawer brought it to 6411.3 um2 on the same devices (design review, Area of the
layout). The first re-sizing halved the gate but left the rows' area nearly as it was, because
each device keeps its dummies, gaps and ring. The tracks over the devices took the rows from
3199.7 um2 to 2745.7 um2, and the search with the drawn rows as the cost to 2398.2 um2, against
the 2000 um2 that it aimed at. The cell area still misses the specification by 1.5 times, and
the row stays in `signoff/pending` until the rows are re-packed.

### Extraction

`signoff` extracts the layout with Magic and wire resistance (parasitics "rc"). That netlist
holds 18,000 to 31,000 resistors, mostly in the meshes of the tap rings and wells, and ngspice
runs it far too slowly for the benches. `make extract` therefore takes it with
`signoff extract signoff/neuron.toml neuron -D reduced=` and runs
`python3 -m sanecells.reduce`, which merges each net whose wiring time constant (twice its
largest resistance to a device terminal, times all its capacitance) stays under 1 ns into one
node and keeps every capacitor. A piece that touches no device or port, such as a dummy poly
stripe, goes to ground. `signoff/neuron.toml` names the result as the neuron's extracted
netlist, and `signoff` checks it against the schematic and against Magic's capacitance.

On the layout before the tracks went over the devices, every net stayed under 0.75 ns (AVDD,
with 1471 ohm and 501 fF), and on the present one `make extract` again merged all 36 nets with
resistors under the 1 ns bound, so the benches see the wiring capacitance and no wire
resistance. On the earlier layout, the study
`python3 benches/studies/reduction_check.py build/extracted/neuron.spice build/extracted/neuron_reduced.spice`
runs both netlists at 20 nA and tt with the benches' tolerances. Its spike edges differ by
1.4 ns to 6.3 ns and its period by 0.006%, and Magic's full netlist took 929 s against 10 s.

### Figures on the extracted layout

The figures below are the worst of the seven corners on the extraction of the re-sized layout,
as `signoff run signoff/neuron.toml` printed them in `build/signoff/neuron/spec/table.md` after
`make extract`, beside the same benches on the schematic as
`signoff sim signoff/neuron.toml BENCH --schematic` printed them. The pulse width gives the range
over the corners and both input currents, with the corner of its largest value. The extracted
wiring capacitance (`neuron.wiring_fF`) is 635.5 fF, against 741.8 fF before the search and
798.9 fF with every track in a channel.

| Row | Extracted | Worst corner | Schematic | Worst corner | Limit |
|---|---|---|---|---|---|
| rate_linearity | 1.81% of full scale | ss, 125 C | 0.79% | ss, 125 C | 3% |
| quiescent_current | 1.157 uA | ss, -40 C | 1.134 uA | ss, -40 C | 5 uA |
| zero_input_spikes | 0, under the power-up given below the pin table | every corner | 0 | every corner | 0 |
| spike_pulse_width | 454 ns to 788 ns | ff, -40 C | 137 ns to 221 ns | tt, -40 C | 20 ns to 1000 ns |
| comparator_fire_low | 14 uV | ff, 125 C | 13 uV | ff, 125 C | 0.2 V |
| comparator_fire_high | 3.1 mV below AVDD | ss, 125 C | 3.0 mV below AVDD | ss, 125 C | 0.2 V |
| cell_area | 4641 um2 | | | | 3000 um2, missed |

The wiring slows the comparator and the refractory timer, so the pulse is about 3.6 times
longer on the extraction. Two figures are compared with a second computation in
`tests/test_neuron_second.py`, on the schematic: the rate at 10 nA and tt against the
sizing's f = (I - I_leak) / (C x VTH + (I - I_leak) x t_dead), and the quiescent current
against the sizing's budget. The least-squares line of the rate figure is checked against a
worked hand calculation in `tests/test_figures.py`.

## Using the generators

```python
from sanecells.primitives.device import device, draw_device

device("nfet", width=3.0, fingers=4, role="pair", name="my_pair_half")
cell = draw_device("pfet", width=4.0, fingers=2, role="cascode")   # drawn, nothing written
cell.write("build")
```

```python
from sanecells.primitives.pair import pair
from sanecells.primitives.mirror import mirror

pair("nfet", width=4.5, fingers=4, name="preamp_pair")
mirror("pfet", width=6.0, fingers=4, cascode_width=6.0, cascode_fingers=8, ratio="1/2")
```

For a mirror, `fingers` and `cascode_fingers` count the input side, and the output side
takes `ratio` times as many, so `ratio` is the output current over the input current. It may
be a whole number, a fraction such as `"1/2"` or a decimal, and each output count must come
out whole, even and 2 or more.

The width is per finger in um, from 0.42 um to 24F (12 um). The length is taken from the role (digital and switch 1F,
pair 1.25F, cascode 2F, mirror and hold 4F, bias 12F), or given in um, when it must be a listed F
multiple that suits the role. 1F is the least `lmin` of the device's binned models in the
kit's combined ngspice library (0.5 um for both devices). A device has an even number of
fingers from 2 to 64, and a cell name is a letter followed by up to 63 letters, digits or
underscores, because it names the files and the subcircuit. Bad parameters raise
`ParameterError` and write nothing. A missing kit, an unknown device or a garbled model file
raises `KitError`.

```python
from sanecells.primitives.mim import mim_array

mim_array(unit_width=9.0, unit_length=9.0, rows=2, columns=2, name="membrane")      # 0.67 pF
mim_array(unit_width=2.0, unit_length=2.0, rows=4, columns=4, ring=True, name="matched")
```

`unit_width` (along x) and `unit_length` (along y) are in um, from 1 um (capm.1) to 100 um, and
`rows` and `columns` are whole numbers from 1, with 1024 active units at most.

Each device carries a role label (text on layer 200/0, which the kit does not use) for the
style checker. All coordinates are integer nm on the 5 nm grid.

## Style checker

The style checker applies the layout rules of the talk "ADC techniques for the nanoscale
era" (sections F based transistor design, Transistor layout rules, Well proximity) to any
cell of a GDS file:

```
python -m sanecells.style build/gds/pfet_device.gds            # the top cell
python -m sanecells.style block.gds neuron -v                   # a named cell, passing findings too
```

The cell is flattened and read in nm, whatever the file's database unit. A gate is poly over
diffusion. Gates on one diffusion with one gate net form a device, and a gate net is followed
from poly through the contacts and metals up to met5. A gate inside an n-well belongs to a
pfet, a gate outside every n-well to an nfet, and 1F is the kit's `lmin` of that device. A
role label on layer 200/0 names the device whose gate it lies on, or every device of the
diffusion it lies on. A device without a role label is checked as a matched one.

| Rule | A device passes when |
|---|---|
| f_lengths | every gate lies inside hvi and its length is 1F, 1.25F, 2F, 4F or 12F, the one of its role where it has a role label |
| two_fingers | it has two gates or more |
| one_direction | its gates run the way that most gates of the cell run (vertically on a tie) |
| dummy_poly | at each end of its diffusion, a poly stripe on field oxide spans the outer gate's width, and its far edge lies at most one gate pitch beyond the gate |
| diffusion_length | the diffusion reaches 0.57 um or more beyond each outer gate |
| well_distance | as a pair, mirror, cascode or bias device, or one without a role, it lies 2.0 um or more from every n-well edge |
| ties | a tap of its body type lies within 5.0 um of its diffusion, edge to edge; an n-tap must be in the device's own well |
| guard_ring | as a matched or bias device in a cell whose n-wells are tied to two nets or more, it lies inside a closed tap ring of its body type |

An end of a diffusion is a gate edge that no other gate faces across a source or drain, so a
U-shaped or C-shaped diffusion has more than two. The pitch at an end is the least centre
distance from its gate to a gate on the inner side that shares some of its width. A gate
with no such neighbour takes the gate length plus 0.645 um, the least pitch that the
diffusion length rule and poly.4 allow. The dummy stripe is poly on field oxide, over no
diffusion and no tap, across the whole width of the outer gate, and its far edge is the one
measured. The stripe may be part of a longer poly shape, such as another device's gate
column or gate bar.

The well and tie distances are measured from the whole diffusion that a device sits on, so a
device that shares its diffusion with another is held to the other's surroundings too.
Supply domains are the nets that tie n-wells, counted by connection, with the taps of one
well joined through the well. The names printed for them come from labels in the checked
cell alone.

Each violation is printed on a line that starts with `FAIL`, with its rule, the device,
the measured value, the limit and the place in um. The last line is the summary.

| Exit status | Meaning |
|---|---|
| 0 | no violation |
| 1 | one violation or more |
| 2 | the cell was not checked: a missing or unreadable file, a missing cell, several top cells and none named, an unknown role label, a role label on no device, two different role labels on one device, a gate partly inside an n-well, a database unit that is not positive, a coordinate between nm in a file with a finer unit, or a missing kit |

The rule cases are drawn by `tests/cases/style_cases.py` at test time, a passing case at
each rule's limit and a failing one just past it. Two planted faults in `tests/faults/`
(`well_edge_1um` and `dummy_poly_dropped`) are run by the faults check of
`signoff/primitives.toml`, which expects the checker to fail on each.
