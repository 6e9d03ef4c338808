# The drawn Cf array: extracted capacitance, the code needed, the step and the spare

The TIA's feedback capacitor is Cf = (12 + code) x Cu, every unit one MIM cell (5.62 x 5.62 um,
66.6 / 76.7 / 57.3 fF at tt / slow / fast: `make passives`), 12 fixed units and 1 + 2 + 4 + 8
switched ones (cells/korvane_tia.spice), drawn as a common-centroid array in a ring of dummy
units (layout/korvane_tia.tcl). The specification asks the array to span the resistor and
capacitor spread at a step under 0.1 deg; this project adds at least one code of spare at each
end of the array at 27 C, where the production trim is made.

## What the extraction adds to Cf

From `signoff extract signoff/korvane_tia.toml korvane_tia` (build/extracted/korvane_tia.spice,
Magic, capacitance only), at tt, summing every capacitance between each part's plate net and fb:

| part | MIM units | MIM (fF) | extracted beside the MIMs (fF) | of which Magic's plate overlap (fF) | wiring (fF) |
|---|---|---|---|---|---|
| fixed (in to fb) | 12 | 799.0 | 68.2 | 38.9 | 29.4 |
| bit 0 (s0 to fb) | 1 | 66.6 | 5.6 | 3.2 | 2.4 |
| bit 1 (s1 to fb) | 2 | 133.2 | 7.9 | 6.5 | 1.4 |
| bit 2 (s2 to fb) | 4 | 266.3 | 18.8 | 13.0 | 5.8 |
| bit 3 (s3 to fb) | 8 | 532.7 | 32.3 | 25.9 | 6.4 |

The plate overlap is what Magic's extraction gives a lone unit cell beside its MIM device: 3.24 fF
(4.9% of the unit). It is the sky130A tech file's metal4-over-metal3 area and fringe capacitance
(`defaultoverlap allm4 metal4 allm3 metal3 84.03` aF/um2, with side overlaps of 70.52 and 42.64
aF/um) counted across the MIM's own area, where the MIM's top plate (the mimcap type, on its own
plane cap1 between metal3 and metal4) screens metal4 from metal3; the tech file defines no area or
overlap capacitance for the mimcap plane. With that overlap rule set to zero in a private copy of
the tech file, the same lone unit extracted with 0.26 fF beside it. The MIM device's model already
holds the plate-to-plate capacitance, so this overlap is counted twice: a fault of the extraction,
not of the design, kept in signoff/pending as the 'tool:' row mim_double_count. The design is
sized on the MIM and the wiring alone; every extracted figure in this project carries the double
count as signoff simulates it, and this page gives both.

The wiring is real: the top-plate lines run in the gaps between the array's rows beside the
bottom plates (fb), and the in line runs beside the fb line under the array. It is what moved the
unit from 5.77 to 5.62 um (doc/failures.md): the bit-0 unit's 2.4 fF of wiring (3.6%) set the
largest step.

## The code needed at 27 C and the step, per corner

The trim's AC pre-search (benches/code_needed.sp: the whole channel with the extracted op-amps and
TIAs, the chain lag at f0 from the motional current to outd for every code, quadrature clocks,
Cpad 10 pF) at 27 C with each corner's process, supply and resistor/capacitor spread, no
mismatch: `make cf_table`. 'needed' is the fractional code whose lag is 1.5 deg; 'largest step'
the largest lag step between neighbouring codes. 'needed less the overlap' removes Magic's double
count by arithmetic: 3.24 fF a unit on (12 + code) units, divided by the extracted step in fF at
that corner (the MIM at the corner plus the wiring).

<!-- BEGIN cf_table -->
<!-- END cf_table -->


## The code floor for the pad (stability)

The production trim never goes below floor_code(Cpad) (benches/korvane_meas.py FLOOR_TABLE):
the least code whose TIA loop margin is at least 52 deg (the specification's 50, and 2 deg for
mismatch: the margin's sigma over 30 samples was 0.5 to 0.7 deg in make mc). Made with
`make floor` (tia_loop at the fast corner, the one of least margin, Cpad 2 to 10 pF), on the
extracted cells; the 2 to 7 pF runs were made on the op-amp drawn with 156 fingers, the 8 to
10 pF runs on the one drawn with 36 (its margin at 10 pF, code 0, moved by 0.3 deg between the
two):

| Cpad (pF) | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|
| margin at code 0 (deg) | 70.5 | 67.1 | 64.0 | 61.1 | 58.6 | 56.2 | 54.4 | 52.5 | 50.8 |
| margin at code 1 (deg) | 72.2 | 69.2 | 66.4 | | | | 57.3 | 55.4 | 53.7 |
| floor | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 1 |

The margin rises with the code at every pad (code 15: 75.4 deg at 10 pF). With the floor at 1 for
10 pF, the slow corner's trim (which needs about code 1.4 on the extracted cells) keeps its
spare above the floor only at the bottom of its range; the trim bench runs at 10 pF, where that is
tightest.
