# ifmux-forge

ifmux-forge turns a SPICE subcircuit of `sg13_lv_nmos` and `sg13_lv_pmos` devices into an IHP SG13G2
row cell: layout, LEF and a CDL netlist for LVS. The cells are multiplexers and logic gates built
with full-swing gate diffusion input (FS-GDI), and the tri-state cells that a multiplexed bus needs.
They are drawn in the kit's own row format (3.78 um rows on the 0.48 um `CoreSite`), so they abut
the kit's standard cells in any flip.

Each cell goes through these stages:

| Stage | What it does |
|---|---|
| read | parses `cells/NAME.cir` and refuses bad input with the file and line |
| fold | splits a device wider than its diffusion band into equal fingers on the grid, taking the next count up where the least count does not split it evenly |
| order | finds diffusion chains by Euler trails, pairs the PMOS and NMOS gate columns, and hands over every arrangement of least cost among a bounded count of alignments |
| place | turns an arrangement into gate and contact positions, looking every space up by rule name, and draws the gate contacts of split columns and the contact columns of the junctions |
| search | places each arrangement at its least width and routes the narrowest candidates in worker processes, widening one site at a time |
| route | joins the nets on GatPoly and Metal1, and on Metal2 where nothing routes without it at the same width in a pass-gate cell, or within two sites of the least width in any other cell; a turn on Metal2 costs a wire width of it, so Metal2 wires turn once where they can; other nets' Metal2 keeps its space to the Via1 landings on each chosen pin bar; then patches the corners where a net meets itself in a neck or notch and grows every island to its area rule |
| pins | gives each signal pin a Metal1 bar over two points of the 0.48 x 0.42 um access grid, and checks that a Via1 on each point keeps V1.b to the other nets' Via1 and that its Metal2 landing, in one orientation or the other, keeps Mn.b to their Metal2 |
| draw | writes the GDS through gdsfactory with the ihp-gdsfactory layer map, and the LEF and CDL |

Rule values come from `rules/sg13g2.toml`, which `ifmux-forge rules --from-kit` parses out of the
kit's KLayout DRC deck, and the rails, ties, well and implant edges come from
`templates/sg13g2_row.toml`, which `ifmux-forge template --from-kit` measures on four kit cells.
Both files are generated and committed; neither is edited by hand.

A column whose PMOS and NMOS gates are different nets (a split column, as in every pass pair) has
its poly cut between the bands, and Place draws a gate contact for each half. Where the channel
between the bands holds both pads, they sit one above the other. In a full-height channel of
0.73 um they do not, so each pad moves sideways until its corner clears the other half's strap,
and the neighbouring gate moves to 0.695 um with the kit's values. A half whose neighbour column
carries the same gate net can instead be joined to it by GatPoly beyond the band, so that only
the other half needs a contact in the channel. Every junction gets the contacts its band holds
under one Metal1 strap, except on the nets of pass devices (a diffusion input and what each device
on one reaches), which keep one contact and get the rest after routing wherever they fit.

The search is bounded by counts. The order stage keeps up to 4,000 chain options for each row and
aligns up to 20,000 pairs of them (ifx_gdimux2_1 has 108 by 108). Past that count it keeps the
smaller side whole where it can and cuts both sides to 141 otherwise, and it says on stderr where
it stopped. Up to 24 arrangements of least cost are placed with up to three layouts of their split
columns, and up to 16 of those at the least width are routed in parallel, eight negotiation passes
each. The two that left the fewest conflicting nets are carried on: with the spare room of the
cell's ends moved to a gap between gates or to either end, and then one and two sites wider,
beside the first two candidates whose own least width is that wide. The first of
these steps that routes wins, and within it the fewest Metal2 segments, the shortest Metal1 and
then the order stage's order, so a rebuild gives the same cell with any number of workers. A
routed placement whose pins fail their check counts as not routed, and the next one is taken. A cell
without diffusion inputs runs the same steps with Metal2 only when all of that fails. A pass-gate
cell (one with a diffusion input) accepts Metal2 where it saves area, so each of its widths is
tried with Metal2 before the next width. No junction off the pass nets ever gives up a contact,
even where that costs a site.

Every value derived from a rule is on the 5 nm grid. Half widths, margins and clearances are
rounded outward, so a table with M1.a = 0.165 draws 0.170 wires at a 0.350 pitch, and exact sizes
(contact and via cuts, gate lengths) keep their size.

### What synth refuses

Every refusal is one line and exit 1, in one of these forms:

| Form | For |
|---|---|
| `ifmux-forge: FILE:LINE: ...` | a line of an input file: a netlist, the catalogue, a rule table or a row template, a garbled TOML file included |
| `ifmux-forge: PATH: ...` | a file or folder as a whole: an input, an output folder, or the kit's LEF, GDS or deck folder; the kit's folder is `$PDK_ROOT/KIT`, also for a kit name this tool does not serve (`--from-kit nokit`) |
| `ifmux-forge: PDK_ROOT: ...` | the variable is unset or empty |

A run of several netlists prints one such line for each cell that fails. SIGINT stops a run with
`ifmux-forge: interrupted` and exit 130, and SIGTERM with `ifmux-forge: terminated` and exit 143.

| Input | Refused when |
|---|---|
| any input file | it is not a plain file (a folder, a FIFO or a device) |
| rule table | a value is not a finite number or is negative, or a rule the layout reads is missing, zero, off the grid or above 10 um (or um2); the grid is not a whole number of nanometres |
| row template | a height, width or pitch is not positive, an overhang is negative, or a length is off the grid or above 100 um |
| netlist | a line outside the comments holds a character other than printable ASCII and tab; SPICE separates tokens with spaces and tabs alone, and lines end at a newline (a byte-order mark at the start is dropped) |
| netlist | a subcircuit name is not an ASCII letter or `_` followed by letters, digits and `_`; a device name is not X followed by those; a node name holds anything but ASCII letters, digits and `_ . [ ] < >`, or is `0`, SPICE's ground; a name is longer than 64 characters |
| netlist | l is below Gat.a, a finger is narrower than Act.a, w or l is off the grid, or a value is not a plain SPICE number (digits, an exponent and at most one scale suffix such as u or meg) |
| netlist | w times m is above 20 um, ng times m is above 16, or l is above 1 um (the kit's largest cell, sg13g2_buf_16, has w = 17.92u and ng = 16) |
| netlist and row template | w times m needs more than 16 fingers of the template's diffusion band, or no count up to 16 splits it into equal fingers on the grid; with the committed template the widest device is 18.16 um for PMOS (16 fingers of 1.135 um) and 12.16 um for NMOS (16 of 0.76 um) |
| netlist | it lists more than 24 devices (the largest planned cell, ifx_gdimux4_1, has 22), folds into more than 64 fingers (the kit's sg13g2_sdfrbp_2 has 50), or has two gate lengths |
| netlist | a device's drain and source are one net, its channel joins VDD and VSS, or its gate is on a supply |
| netlist | an inner net reaches only gates, or only one device terminal |
| netlist | a net, or a group of nets joined by channels, reaches no gate and no port, so nothing reads it (an inverter whose output goes nowhere) |
| netlist and catalogue | the output is a supply or a diffusion input or reaches no source or drain, or a net meets only inputs and supplies across its channels |
| netlist | a column's PMOS and NMOS gates are different nets and the channel between their bands can't hold a contact for each |
| catalogue | the file is not UTF-8 TOML, a field has the wrong type, an output, diffusion pin or inner node does not fit the netlist, the kit neighbour is no cell of the kit's LEF, or two entries' sources share a file name and the netlist's path does not tell them apart; an inner node must reach a contact, not only a stack |
| catalogue | `function` or `three_state` does not parse as a Liberty function, or names a pin that is not an input port of the netlist (the output and the supplies are not inputs) |
| rule table given to `synth` as a `Rules` object | anything `Rules.load` refuses in a file, with the same message |
| a run of several netlists | a cell is given twice |
| `--out` | it or one of its `gds`, `lef` and `cdl` folders can't be made or written in |

Control characters in a refusal are written as escapes, so it stays one plain line. A multi-cell
run reads and checks every netlist, up to folding, before it routes any, writes each cell as soon
as it routes, and reports every one that fails. The checks that need a placement (the split-column
channel and the inner-node contacts) come at the start of each cell's search. The output folders
are made only when the first cell is written, so a refused netlist leaves nothing under `--out`.
Each cell's GDS, LEF and CDL are written under hidden temporary names and renamed together, so an
error, SIGINT or SIGTERM leaves all three files of a cell or none, and the cells written before it
stay. The folders that a run made and left empty are removed when it ends.

## Cells

| Cell | Function | Diffusion inputs | Kit neighbour |
|---|---|---|---|
| ifx_einvn_1 | Z = !A, off while TE_B is high | none | sg13g2_einvn_2 |
| ifx_fsf1_1 | Y = !A & B | A | sg13g2_nor2b_1 |
| ifx_fsf2_1 | Y = !A \| B | A | sg13g2_nand2b_1 |
| ifx_gdimux2_1 | X = S ? A1 : A0 | A0, A1 | sg13g2_mux2_1 |
| ifx_ebufn_2 | Z = A, off while TE_B is high | none | sg13g2_ebufn_2 |

`cells/catalogue.toml` holds each cell's function, three-state condition, diffusion pins, inner
nodes and kit neighbour. The plan's other cells are listed in `signoff/pending` until they are
drawn. The function and the three-state condition are written in Liberty's function syntax: pins
named as the netlist names its nodes, starting with a letter or `_` (a bus bit such as `D[0]`
included), the constants `0` and `1`, `!` and a trailing `'` for NOT, `^` for XOR, `&`, `*` or a
space for AND, `|` or `+` for OR, and parentheses, binding in that order. A small parser of our own
reads them (`src/ifmux_forge/function.py`), because liberty-parser reads whole Liberty files and not
a bare expression.

## Use

Two commands do everything on a fresh machine:

```
make          # Python 3.12 environment, every cell built, extracted and characterised, the block routed
make check    # unit tests, a rebuild from source, characterisation and the library sign-off
```

`make cells` builds every cell of the catalogue into `build/gds`, `build/lef` and `build/cdl`, one
cell at a time with its placements routed on every core, and prints each cell's sites, area
against its kit neighbour, placements tried, any contacts given up, every Metal2 segment, and the
gaps between the gate stripes of each stack with the least GatPoly space across it. It rebuilds
only the stale cells: those whose views are missing, or whose netlist, catalogue entry, rule table,
row template, environment lock or layout code hashes otherwise than when they were built
(`scripts/stale_cells`, which keeps the hashes under `build/stamps/`). A planted fault then
rebuilds only the cells it touches.
`make cases` does the same for the synthesiser's own pass-gate cases in `tests/cases/` (a
transmission-gate pair, the GDI multiplexer core and a folded output stage) into `build/cases`,
and runs drc, lvs, lef and abutment on them with `signoff/cases.toml`. The cases are test inputs
and never library cells. The synthesis figures document keeps the figures of both.

A new user goes through the steps one at a time with these commands. The rule table is parsed
from the kit's deck, one cell is built, its views are written (the cell is extracted and
characterised on the way), and then the library is characterised and the block routed:

```
ifmux-forge rules --from-kit
ifmux-forge synth cells/gdimux2_1.cir --rules rules/sg13g2.toml --out build/
ifmux-forge views gdimux2_1
make lib CORNERS="typ slow" && make block
```

The same cell from Python:

```python
from ifmux_forge import Rules, synth

cell = synth("cells/gdimux2_1.cir", Rules.from_kit())
cell.write_gds("build/gdimux2_1.gds")
cell.write_lef("build/gdimux2_1.lef")
print(cell.figures()["width_sites"], cell.figures()["metal2_segments"])
```

`Rules.from_kit()` parses the kit's deck as the rules command does, and `Rules.load(path)` reads a
table. `synth` also takes the path of a rule table as `rules`. Left out, the rule table, the row template
and the catalogue are the project's own, found from the package's source folder whatever the working
folder is. Errors are `ifmux_forge.errors.ForgeError` exceptions naming the file and line.

Builds write only under `build/`. `make update` alone copies the built LEF, Liberty, Verilog and
datasheets into `lef/`, `lib/`, `verilog/` and `doc/datasheets/`, and sign-off compares each
committed LEF, Liberty and Verilog file with the one just built.

### Characterisation and views

`make lib CORNERS="typ slow"` characterises every cell of `signoff/ifx.toml` on the netlist that
`signoff extract` last wrote to `build/extracted/`, with the kit's ngspice models, at the corners of
the limits file whose names start with the words given (both by default). It writes
`build/lib/ifx_typ_1p20V_25C.lib` and `build/lib/ifx_slow_1p08V_125C.lib`, a record of each cell
and corner under `build/char/`, and then the Verilog models under `build/verilog/` and the
datasheets under `build/doc/`. The decks run on one ngspice thread each, one worker process a core,
each worker in its own folder under `build/char/runs/`. The methods, corners and conditions are in
the specification document.

```
ifmux-forge views gdimux2_1
```

writes one cell's views. It needs the cell's layout and LEF from `synth`, extracts the cell with
`signoff extract` where its netlist is missing or older than the layout, characterises it where its
record of a corner is missing or older than the netlist, and then rewrites the Liberty of each
corner from every record there, the cell's Verilog and its datasheet. Each Verilog model takes its
`specify` delays from the typical Liberty, at the fourth input transition and the fourth load of
each table, and its logic from the catalogue's function. A datasheet is written once both corners
are characterised.

### The routed block

`make block` places and routes the library's test block with the OpenROAD flow from `$FLOW_HOME`,
under `build/block/` (only `make cellmix` so far; the demonstrator's two variants will join it).
`block/cellmix/cellmix.v` places every row cell twice, with its inputs on input pins and its output
on an output pin. Two buses are each driven by an ifx_einvn_1 and an ifx_ebufn_2 whose enables are
a select input and its inverse, made by a kit inverter, so one driver is on at any time. The flow
reads our LEF, GDS and typical Liberty from `build/`, routes on the kit's track pitches
(`scripts/kit_tracks.tcl`: Metal2 every 0.48 um, Metal1 and Metal3 every 0.42 um), fills the rows
with fill cells alone because the kit's decap cells break M1.b, and takes its seed and core count
from the configuration. Our cells are marked dont_touch, so no buffer is put in front of them. The
pin shapes of the final GDS are then copied to the kit's pin datatype where the flow left them on
datatype 16 (`scripts/copy_pin_datatype.py`; this platform already writes datatype 2, so it copies
none today). `signoff run` judges the result as the library's routed block: every cell as drawn,
DRC and LVS.

### Benches

`signoff run` runs the benches of `signoff/ifx.toml` on the extracted cells at both corners. Each
`swing_NAME` bench (`python -m ifmux_forge.benches.swing ifx_NAME`) applies every input vector
from the opposite level of the output and of each inner node, and prints `inner_swing_pct` and
`out_swing_pct`, which the specification rows judge. Run on its own from the project folder, the
same module prints both figures at every corner from the netlists under `build/extracted/`.
The `side_NAME` benches time each gate-input arc of a cell with diffusion inputs against the same
arc with those inputs on an `sg13g2_inv_1`, whose extracted netlist `make extract` writes too.
`make side` runs them at both corners into `build/side/`, and `make lib` runs it first so that the
datasheets carry the figures. `make compare` puts the kit neighbours through the same
characterisation, writes the comparison document, and then rewrites the datasheets
(`ifmux-forge lib --views-only`) with a section on the kit neighbour. The views also include a
picture of each layout, `build/doc/ifx_NAME.png`, drawn by `klayout -zz` in the kit's layer colours
and never committed. The committed datasheets are those of `make compare` followed by `make update`.

`make pin-access` asks OpenROAD's detailed router for an access point on every signal pin of the
built cells, on the platform's Metal2 to Metal5 tracks, before a block exists to route them. Its
script places each cell at every offset to the tracks, flipped and not (112 instances a cell), runs
`pin_access` on one thread, and then does the same for the kit cells that the catalogue names as
neighbours, as a control. It exits 1 when a pin has no access point and 2 when it can't run or the
control fails. Run on the committed views of 5fe2087, it found access on every pin except pin A
of ifx_ebufn_2, whose Metal1 bar lay under and beside the cell's own TE_B Metal2. The unit tests
run it on copies of those views in `tests/cases/pin_access`, with the tracks of
`scripts/kit_tracks.tcl`, and expect that one pin to fail and the other 15 to pass.

Since d7b8e06 the router keeps other nets' Metal2 off the Via1 landings of each pin. On the views of
that commit every pin of the five cells has access points at all 112 placements, but at four
placements of ifx_ebufn_2 (rows 3 and 6 of the plan, in both orientations) the router finds no
combination of them for the cell's three pins (`DRT-0085`), and the script stops there. Those
tracks are the platform's own, with Metal2 every 0.42 um in x and Metal1 and Metal3 every 0.48 um
in y. With `TRACKS_TCL=scripts/kit_tracks.tcl`, the pitches of the kit's tech LEF that cellmix is
planned with (Metal2 every 0.48 um in x, Metal1 and Metal3 every 0.42 um in y), every pin of the
five cells and of the control passes.

## Tools

The environment is made with `python3.12` from pyenv (the Makefile sets `PYENV_VERSION=3.12.1`)
and filled by uv from `requirements.lock`, which pins every package of gdsfactory 9.51, gplugins,
pdk-schema, scikit-rf, liberty-parser and pytest to one version, and then with
`ihp-gdsfactory==2.0.1` without its dependencies. uv compiles the environment's bytecode as it
installs, because this machine sets `PYTHONDONTWRITEBYTECODE` and every process would otherwise
compile gdsfactory afresh. The lock is compiled from `requirements.in` by
the uv command named in its header, so a rebuilt environment holds the same versions on any
machine. Every package was served at the version asked for. The IHP SG13G2 kit must be under
`$PDK_ROOT`. The variable `PDK` may name another kit, so the draw stage activates the IHP PDK
object itself.

`make pin-access` needs `openroad` and the OpenROAD flow's IHP SG13G2 platform, whose track file
it reads from `$FLOW_HOME/platforms/ihp-sg13g2/make_tracks.tcl` (or `TRACKS_TCL`).

Characterisation needs `ngspice` (45 here) with the kit's PSP model library, which each run folder
loads through its own `.spiceinit`. The Liberty files are read back with liberty-parser.

The project needs the `signoff` command, which judges what the flow builds: DRC and LVS in the
kit's decks, parasitic extraction, LEF, abutment, originality, Liberty, logic and arcs, and, as they
arrive, the specification rows. `make check` runs `signoff run signoff/ifx.toml` whole. Only a
last line of `SIGNOFF PASS` means the library is signed off. Items that are not met yet are listed
with their reasons in `signoff/pending`, which CI prints.
