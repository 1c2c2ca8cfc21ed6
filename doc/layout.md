# Core layout under a threshold gradient

This note gives the runs that compare the common-centroid core layout with the layouts it replaced, under a linear threshold gradient, and the runs that found the x and y nodes' unequal coupling to the LO lines. The README's Layout section describes the arrangement itself.

## Design

The quad's four switches are each drawn in two halves of 15 fingers. The halves of each switch sit point-symmetric about the centre of the quad array, one in each row, so all four switches share that centre as their centroid. The transconductors' 12 units of 4 fingers are mirrored about the axis, so xgm_p and xgm_n share their centroid too. The layout of commit b67491a placed both x switches (px, nx) left of the axis and both y switches (py, ny) right of it, and its transconductor row read p n p n p n | p n p n p n.

| group | b67491a | 1e50bdc |
|---|---|---|
| quad, px and py (sharing d_p) | 19.9 µm apart in x | same centroid |
| quad, nx and ny (sharing d_n) | 19.9 µm apart in x | same centroid |
| transconductors, p and n | 3.34 µm apart in x | same centroid |
| injectors, x and y | 0.922 µm apart in y | 0.922 µm apart in y |

The offsets are those that `python3 layout/core.py` prints. For b67491a they come from its layout/core.py with the unit record of 1e50bdc added to the Row class, which leaves the drawing unchanged.

## Gradient runs

layout/gradient.py reads the merged core netlist and build/layout/units.json, and writes a core in which every placed MOS unit is an instance of its own, with its share of the fingers, the width and the junction areas. Each unit's threshold moves by 1 mV per 10 µm of its channel centroid's distance from the quad array's centre, once along x and once along y. The kit's MOS subcircuit fixes delvto at zero, so the shift is a DC source in series with the unit's gate, which lowers an NMOS gate and raises a PMOS gate by the shift. A case without a gradient splits the units alike. The dummies keep their merged instances.

The script runs the decks of the feedthrough and gain benches (benches/feedthrough.sp and benches/gain.sp) at tt, 1.2 V and 27 °C, with the kit's typical models, the bias, lo_buffer, if_buffer and mixer schematics from cells/, and the gradient core. It reads the window from 60 to 110 ns. Run it with `make gradient` after `make layout`, or as

```
python3 layout/gradient.py --name NAME [--units FILE] [--merged FILE] [--cases none,x,y]
    [--benches feedthrough,gain] [--groups GROUP,...] [--origin GROUP]
```

The netlists, decks and raw files go to build/gradient/NAME and are not kept in the project. The before run read the units and the merged netlist of commit b67491a's layout, drawn and extracted with `make layout` in a copy of that commit. The after run is `python3 layout/gradient.py --name after` on commit 1e50bdc.

The feedthrough stimulus has the LO alone, at 0 dBm. The IF DC offset is the mean of if_p − if_n, and the lines are peak amplitudes of if_p − if_n, with the LO drive of 0.447 V as the dBc reference.

| layout | gradient | IF DC offset | shift from the gradient | LO line at the IF | 2 f_LO line at the IF | 2 f_LO line across x-y |
|---|---|---|---|---|---|---|
| b67491a | none | +0.106 mV | | 5.54 µV, −98.1 dBc | 1.47 µV, −109.7 dBc | 19.6 µV |
| b67491a | x | −0.999 mV | −1.105 mV | 24.9 µV, −85.1 dBc | 7.85 µV, −95.1 dBc | 112 µV |
| b67491a | y | +0.219 mV | +0.114 mV | 5.56 µV | 1.49 µV | 19.7 µV |
| 1e50bdc | none | −0.040 mV | | 6.73 µV, −96.5 dBc | 1.76 µV, −108.1 dBc | 23.8 µV |
| 1e50bdc | x | −0.040 mV | 0.000 mV | 6.75 µV | 1.76 µV | 23.8 µV |
| 1e50bdc | y | +0.074 mV | +0.114 mV | 6.72 µV | 1.78 µV | 24.0 µV |

The gain stimulus adds −30 dBm at 2.42 GHz and gave the same offsets within 3 µV, at +0.108, −0.999 and +0.222 mV on b67491a and −0.037, −0.037 and +0.076 mV on 1e50bdc.

Along x the common-centroid core leaves no offset and no 2 f_LO line from the gradient, where the old one gave 1.1 mV and five times its 2 f_LO line. Along y both layouts give the same +0.114 mV. The quad, the transconductors and the limiters have no offset in y in either layout, so the likeliest source is the injector pair, whose x and y units stand 0.922 µm apart in y. Its 45 fingers in units of 5 make nine units a device, which two rows cannot share evenly. The runs of the next section put the gradient on each group alone.

Without a gradient the new layout carries a smaller IF DC offset than the old one, and its LO line stands 1.7 dB higher. doc/failures.md records how a first version of the new quad raised that line by 16 dB, and what brought it back.

## Injectors, loads and limiters

The runs above left +0.114 mV of IF offset under the y gradient. layout/gradient.py takes `--groups` to put the gradient on some matched groups only and `--origin` to refer it to another group's centre. Each run below is `python3 layout/gradient.py --name NAME --cases y --benches feedthrough --groups GROUP --origin ORIGIN` at tt, on the units and the merged netlist of commit ae4a8b0, which holds the layout of 1e50bdc. That merged netlist keeps the kit's gate-to-contact estimate (commit 491a2c5), which the runs above did not have, so its offsets differ from their 1e50bdc rows by a few µV.

| gradient in y on | referred to | IF DC offset | shift from the gradient |
|---|---|---|---|
| none | | −0.0362 mV | |
| every group | quad | +0.0756 mV | +0.1118 mV |
| quad | quad | −0.0362 mV | 0.0000 mV |
| transconductors | quad | −0.0362 mV | 0.0000 mV |
| limiters | quad | −0.0362 mV | 0.0000 mV |
| injectors | quad | +0.0745 mV | +0.1107 mV |
| injectors | injectors | +0.0783 mV | +0.1145 mV |

The injector pair alone gives the whole shift. Referred to its own centre, where its units see only the ±0.046 mV that their 0.922 µm separation makes, it gives the same shift, so the 6 mV that the pair shares with the quad's centre plays no part.

The injectors are therefore drawn again. Each device's 45 fingers make an odd number of units for any unit size, so no symmetry of two rows maps a device onto itself, and two rows of nine cannot give both devices one centroid. The 18 units of 5 fingers now stand in two rows of slots at one pitch, with a dummy tied to vdd in the middle slot of each row. The bottom row reads x y y x y d x x y x y and the top row x y y x d y x x y. Each device has five units in the bottom row and four in the top row, and in each row its units' distances from the axis add up to zero, so x and y share their centroid exactly. Each device keeps w = 225 µm, l = 0.5 µm and ng = 45, and the array's NWell ring grows from 54 to 64.2 µm in width inside.

Each load resistor is split into two parallel halves of 2 µm by 6.5 µm, placed x y y x about the axis, which gives both loads one centroid. LVS merges the halves as the kit's netgen setup adds the widths of parallel rppd resistors. In the kit's model each half is 3 nm wider than drawn, so the pair is 0.15% lower in value than one resistor 4 µm wide. The limiters are single fingers of 2 µm, so they cannot be split without changing the device. They stay mirrored about the axis but now sit 1.81 µm apart instead of 8.81 µm.

| group | ae4a8b0 | 7413b29 |
|---|---|---|
| injectors, x and y | 0.922 µm apart in y | same centroid |
| loads, x and y | 7.0 µm apart in x | same centroid |
| limiters, x and y | 8.81 µm apart in x | 1.81 µm apart in x |

The offsets are those that `python3 layout/core.py` prints. tests/test_centroids.py holds the quad, transconductor, injector and load offsets within 1 nm, for the cells' switch and for switches of 100 and 120 µm, and prints the limiters'.

The same gradient runs on commit ae4a8b0 and on commit 7413b29, which holds the layout described here (`python3 layout/gradient.py --name NAME --units FILE --merged FILE`, both stimuli, tt), gave these figures with the feedthrough stimulus. The gain stimulus gave offsets 2 to 3 µV more positive and the same shifts within 1 µV.

| layout | gradient | IF DC offset | shift from the gradient | LO line at the IF | 2 f_LO line at the IF |
|---|---|---|---|---|---|
| ae4a8b0 | none | −0.0362 mV | | 5.78 µV | 1.53 µV |
| ae4a8b0 | x | −0.0362 mV | 0.0000 mV | 5.80 µV | 1.53 µV |
| ae4a8b0 | y | +0.0756 mV | +0.1118 mV | 5.77 µV | 1.55 µV |
| 7413b29 | none | −0.0373 mV | | 2.81 µV | 1.36 µV |
| 7413b29 | x | −0.0391 mV | −0.0018 mV | 2.86 µV | 1.36 µV |
| 7413b29 | y | −0.0371 mV | +0.0002 mV | 2.82 µV | 1.36 µV |

The y gradient now moves the IF offset by 0.2 µV. The x gradient moves it by 1.8 µV, although every group but the limiters has no offset in x. Which part of the x gradient's effect comes from the limiters and which from the second-order terms of the wider injector rows was not separated.

## Coupling of x and y to the LO lines

Mirrored about the axis, the quad and its lines map onto themselves with x and y swapped and gate_p and gate_n kept, so x and y should couple alike to each LO line. The LO that reaches the IF through the wiring grows with the difference (C(x, gate_p) − C(x, gate_n)) − (C(y, gate_p) − C(y, gate_n)). Each variant below was drawn in a copy of the tree and extracted with `signoff extract signoff/core.toml core -D merged=`, and the capacitors are read from build/extracted/core.spice.

| variant | x to gate_p | x to gate_n | y to gate_p | y to gate_n | difference |
|---|---|---|---|---|---|
| ae4a8b0 | 2.749 fF | 2.803 fF | 2.870 fF | 2.707 fF | −0.217 fF |
| injectors, loads and limiters redrawn | 2.747 fF | 2.779 fF | 2.850 fF | 2.706 fF | −0.176 fF |
| and the LO pairs' gate lines on each other's metal | 2.744 fF | 2.785 fF | 2.665 fF | 2.893 fF | +0.186 fF |
| and both lines of each LO pair running to both sides | 2.747 fF | 2.779 fF | 2.850 fF | 2.706 fF | −0.176 fF |
| and every quad drain strap lengthened by one finger pitch | 2.782 fF | 2.816 fF | 2.885 fF | 2.743 fF | −0.176 fF |
| and x under y on Metal2 where the bottom row's lines cross, 7413b29 | 2.793 fF | 2.778 fF | 2.804 fF | 2.707 fF | −0.083 fF |

The imbalance follows the metals of the LO pair under the bottom quad row, where gate_p is the Metal2 line and gate_n the Metal3 line. y couples more to the Metal2 line and x more to the Metal3 line. The ends of the LO lines and the ends of the drain straps play no part. Part of it is the crossing of x and y on the axis in the bottom row. The net that takes Metal2 there gains about 0.046 fF to gate_p, the nearer line of the pair. The rest of the imbalance is −0.129 fF. With y on Metal2, as in ae4a8b0, the crossing added to it, and commit 7413b29 puts x on Metal2, so that the crossing takes 0.046 fF off it instead. The remaining 0.072 fF, by which x couples more to gate_n than y does, was not traced to a shape.

With nominal devices `signoff sim signoff/mixer.toml feedthrough --corner tt --samples 0` gave these LO lines at the IF. The middle row is the layout with the injectors, loads and limiters redrawn but the crossing still as in ae4a8b0, drawn and extracted with `make layout` before the crossing was changed.

| layout | LO line at the IF | IF DC offset |
|---|---|---|
| ae4a8b0 | 5.85 µV, −97.7 dBc | −0.036 mV |
| injectors, loads and limiters redrawn | 4.90 µV, −99.2 dBc | −0.036 mV |
| 7413b29 | 2.86 µV, −103.9 dBc | −0.037 mV |

## 120 µm switches

The quad's switches were then widened to 120 µm in 60 fingers, each still drawn in two point-symmetric halves, and the core grew to 16,302 µm². `make gradient` on commit b278c39 gave these figures at tt, with the feedthrough stimulus read from 30 to 40 ns, as its bench now reads it.

| gradient | IF DC offset | shift from the gradient | LO line at the IF | 2 f_LO line at the IF |
|---|---|---|---|---|
| none | −0.0245 mV | | 1.435 µV | 0.668 µV |
| x | −0.0263 mV | −0.0018 mV | 1.481 µV | 0.668 µV |
| y | −0.0244 mV | +0.0001 mV | 1.440 µV | 0.666 µV |

In its extraction x couples 4.937 fF to gate_p and 5.016 fF to gate_n, and y 4.948 fF and 4.944 fF, which leaves the same −0.083 fF of imbalance as commit 7413b29.
