<!--
------------------------------------------------------------------------
README.md                         project overview, use and tools
------------------------------------------------------------------------
-->

# buklatch-tiles

buklatch-tiles is a Tcl library of Magic layout primitives, the package
`tiles`, for the 1.8 V devices of the SkyWater sky130A kit
(sky130_fd_pr__nfet_01v8, sky130_fd_pr__pfet_01v8 and
sky130_fd_pr__res_high_po). A flash comparator slice and a 5-bit flash
converter are to be built from it, followed by a residue DAC and a two-step
converter. The library contains `tiles::mos`, `tiles::pair`, `tiles::quad`,
`tiles::mirror`, `tiles::ladder`, `tiles::guard_ring`, `tiles::via_stack`,
`tiles::pin`, `tiles::wire` and the channel router `tiles::plan_channel`,
together with five test cells (prim_pair, prim_quad, prim_guard, prim_mirror
and prim_ladder) that are signed off in signoff/primitives.toml with
capacitance-imbalance, mirror-ratio and ladder-spread benches. The project's
own guard-ring check, tools/check_guard_rings, runs on every built layout. The
comparator slice is laid out from the library, with its input quad sized by
the mismatch package lib/mismatch, and signoff/comparator_slice.toml judges
every row of its specification on the extracted layout, with three planted
faults. The 5-bit flash converter (cells/flash_5bit) is 31 slices on the
folded 32-unit ladder, a bias diode and a clock buffer for each column, laid
out as one tile with fill from the slice's layout and the library. Its
thermometer-to-binary decoder is an XSPICE model, models/decoder.spice, used
by benches only. signoff/flash_5bit.toml judges the flash's linearity and
kickback on the extracted tile with the bench benches/flash.sp and the
post-processing benches/flash_linearity.py, with one planted fault.

## 1 Use

Both targets run from the project root.

```sh
make        # every layout and netlist, then signoff run on every configuration
make test   # the project's own tests, then the same sign-off
```

`make` draws every cell's layout in Magic and writes its GDS, writes its SPICE
netlist and runs `signoff run` on every configuration. `make test` runs the
project's own tests beside the sign-off of the primitives and the slice,
and the flash's sign-off after them. They check the primitives' errors and terminals
in a plain tclsh, route small channels, run Magic's full design rules over
37 variants of the primitives and small channels, run the benches with ngspice on netlists whose imbalance is known, compare
the slice bench's figures with hand figures and second simulations, check
the mismatch package against a Monte Carlo, check the flash netlist's ports,
slices, ladder order, bias and clock, drive the decoder model with the
vectors of tests/cases, test the flash timing probe's reading of its
figures, run the flash bench on netlists with a slice that never crosses,
one that crosses the wrong way, one whose reference is shifted by a
known 5 mV and four that force paths of the clocked confirmation, test benches/flash_linearity.py and benches/flash_characterise.py, test the guard-ring check on small layouts drawn for it, check the test runner's job count and named files, test the verdicts of `make bench-faults`, and test
benches/latch_share.py. The guard-ring
check then runs on every built layout (`make rings`), the flash tile
included, and after the sign-off
`make share` prints the part of the slice's offset that its latch adds
(doc/comparator_slice.rst, section 7). CI runs `bash .ci/run`, which installs what is
missing, prints signoff/pending and calls `make test`. `make bench-faults`,
outside CI, runs the flash bench's tests on copies of the tree whose bench
has one path broken by a patch in tests/bench_faults
(tools/bench_faults.tcl). It fails where the case that a patch names passes,
or where any other case fails on that copy. `make
characterise-flash`, also outside CI, runs the flash's characterisation on
the extracted tile (40 Monte Carlo samples, every transition on the clock,
the history after a full-scale cycle and the crossing corners of
signoff/flash_characterise.toml), prints its table and draws the datasheet's
plots into doc/ (doc/flash_5bit.rst, section 9). On a clean clone on the
8-core machine the whole target took 63 minutes, with at most 18.8 GB of
memory in use (section 9 of the datasheet). Build
output goes to build/ and is not committed.

## 2 Sign-off

`signoff` is a tool the project needs. It is found on PATH, and `signoff help`
describes it. A configuration counts as signed off only when the last line of
its run is SIGNOFF PASS. Open items of the specification are listed in
signoff/pending, which CI prints. The locked specification files
signoff/*.limits.toml are copies and are never edited. signoff/crossings.toml
holds the slice's crossing runs, which run outside CI. Both slice
configurations and the flash's add `set ngbehavior=spe` to signoff's ngspice
start-up file, so that the bench's dc sweep starts each point from the one
before (doc/comparator_slice.rst, section 5.2). A run of the extracted flash
holds about 3 GB, so `make` gives the flash's sign-off no more cores (`-j`, 3.3 GB each)
than leave 2 GB of the machine's memory free. The `-j` of each configuration
follows the core count, as the table below gives it. From four cores the
primitives and the slice run on two cores beside the flash, and on fewer
they run in turn.

| Cores | primitives, slice | flash                        | own tests, beside the slice |
|-------|-------------------|------------------------------|-----------------------------|
| 2     | `-j 2`            | `-j 2`, after the slice      | 2 runs at once, `nice -n 19` |
| 8     | `-j 2`            | `-j 6`, beside the slice     | 6 runs at once, before the flash |

## 3 Tools

The flow uses the tools below.

| Tool        | Found at                                             | Used for                                        |
|-------------|------------------------------------------------------|-------------------------------------------------|
| Magic       | `magic` on PATH, with the kit's sky130A.magicrc      | layouts and GDS, extraction in signoff          |
| netgen      | `netgen` on PATH                                     | LVS, run by signoff                             |
| ngspice     | `ngspice` on PATH                                    | benches, run by signoff on one thread           |
| KLayout     | `klayout` on PATH, Python module through $PYTHON_EXE | DRC deck in signoff, the guard-ring check       |
| tclsh 8.6   | `tclsh` on PATH, with tcltest                        | schematic generators and the own tests          |
| sky130A kit | $PDK_ROOT, set by the machine                        | models, magicrc, DRC and LVS setup              |
| signoff     | `signoff` on PATH                                    | sign-off of every configuration                 |

`$PYTHON_EXE tools/picture GDS PNG [WIDTH]`, with the KLayout module, draws a
built layout with the kit's layer colours; doc/flash_5bit.png is its view of
the flash tile.

The magicrc lies at $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc.

## 4 Layout

The repository is laid out as follows.

| Path         | Contents                                                            |
|--------------|---------------------------------------------------------------------|
| lib/tiles    | layout primitive package `tiles`                                    |
| lib/cellgen  | package `cellgen`, parameter files and SPICE schematics of cells    |
| lib/mismatch | package `mismatch`, mismatch-area sizing and the kit's A_VT table   |
| cells/NAME   | params.tcl, schematic.tcl and layout.tcl of each cell               |
| benches      | ngspice testbenches, characterise/ for the A_VT table, probes/      |
| models       | XSPICE decoder of the flash                                         |
| signoff      | configurations, locked limits copies, pending                       |
| tools        | Magic driver, the guard-ring check, the quad sizing, plan hashes, layout pictures |
| tests        | own tests (tcltest and Python), inputs in cases/, faults in faults/ and bench_faults/ |
| doc          | datasheets and the design review (reStructuredText)                 |

The datasheets are doc/tiles.rst (the primitive library, its errors and test
cells), doc/mismatch.rst (the sizing package), doc/comparator_slice.rst
(the slice), doc/decoder.rst (the decoder model) and doc/flash_5bit.rst
(the flash). The architecture gives
the plan for the blocks that follow.
