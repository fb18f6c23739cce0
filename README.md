# ifmux-forge

ifmux-forge turns a SPICE subcircuit of `sg13_lv_nmos` and `sg13_lv_pmos` devices into an IHP SG13G2
row cell: layout, LEF and a CDL netlist for LVS. The cells are multiplexers and logic gates built
with full-swing gate diffusion input (FS-GDI), and the tri-state cells that a multiplexed bus needs.
They are drawn in the kit's own row format (3.78 um rows on the 0.48 um `CoreSite`), so they abut
the kit's standard cells in any flip.

Each cell goes through these stages in one process:

| Stage | What it does |
|---|---|
| read | parses `cells/NAME.cir` and refuses bad input with the file and line |
| fold | splits a device wider than its diffusion band into equal fingers |
| order | finds diffusion chains by Euler trails and pairs the PMOS and NMOS gate columns |
| place | turns the columns into gate and contact positions, looking every space up by rule name |
| route | joins the nets on GatPoly and Metal1, and on Metal2 only where no placement routes without it, then patches the corners where a net meets itself in a neck or notch and grows every island to its area rule |
| pins | gives each signal pin a Metal1 bar over two points of the 0.48 x 0.42 um access grid |
| draw | writes the GDS through gdsfactory with the ihp-gdsfactory layer map, and the LEF and CDL |

Rule values come from `rules/sg13g2.toml`, which `ifmux-forge rules --from-kit` parses out of the
kit's KLayout DRC deck, and the rails, ties, well and implant edges come from
`templates/sg13g2_row.toml`, which `ifmux-forge template --from-kit` measures on four kit cells.
Both files are generated and committed; neither is edited by hand.

Every value derived from a rule is on the 5 nm grid. Half widths, margins and clearances are
rounded outward, so a table with M1.a = 0.165 draws 0.170 wires at a 0.350 pitch, and exact sizes
(contact and via cuts, gate lengths) keep their size.

### What synth refuses

Every refusal is one `ifmux-forge: FILE[:LINE]: ...` line and exit 1, found before any routing.

| Input | Refused when |
|---|---|
| rule table | a value is not a finite number or is negative, or a rule the layout reads is missing, zero or off the grid |
| row template | a height, width or pitch is not positive, an overhang is negative, or a length is off the grid |
| netlist | l is below Gat.a, a finger is narrower than Act.a, w or l is off the grid, or a value is not a plain SPICE number (digits, an exponent and at most one scale suffix such as u or meg) |
| netlist | w times m is above 20 um, ng times m or the folded finger count is above 16, or l is above 1 um (the kit's largest cell, sg13g2_buf_16, has w = 17.92u and ng = 16) |
| netlist | an inner net reaches only gates, or only one device terminal |
| catalogue | the file is not UTF-8 TOML, a field has the wrong type, or an output, diffusion pin or inner node does not fit the netlist; an inner node must reach a contact, not only a stack |
| `--out` | it or one of its `gds`, `lef` and `cdl` folders can't be a writable folder |

A multi-cell run writes every cell that routes and reports every one that fails. Each cell's GDS,
LEF and CDL are written under hidden temporary names and renamed together, so an error or Ctrl-C
leaves all three files of a cell or none.

## Cells

| Cell | Function | Diffusion inputs | Kit neighbour |
|---|---|---|---|
| ifx_einvn_1 | Z = !A, off while TE_B is high | none | sg13g2_einvn_2 |
| ifx_fsf1_1 | Y = !A & B | A | sg13g2_nor2b_1 |

`cells/catalogue.toml` holds each cell's function, three-state condition, diffusion pins, inner
nodes and kit neighbour. The plan's other cells are listed in `signoff/pending` until they are drawn.

## Use

Two commands do everything on a fresh machine:

```
make          # Python 3.12 environment, every cell built under build/, netlists extracted
make check    # unit tests, a rebuild from source, and the library sign-off
```

`make cells` builds every cell of the catalogue in one process into `build/gds`, `build/lef` and
`build/cdl`. One cell can be built alone:

```
ifmux-forge synth cells/fsf1_1.cir --rules rules/sg13g2.toml --out build/
```

The same from Python:

```python
from ifmux_forge import Rules, synth

cell = synth("cells/fsf1_1.cir", Rules.load("rules/sg13g2.toml"))
cell.write_gds("build/fsf1_1.gds")
```

`synth` also takes the path of a rule table as `rules`. Left out, the rule table, the row template
and the catalogue are the project's own, found from the package's source folder whatever the working
folder is. Errors are `ifmux_forge.errors.ForgeError` exceptions naming the file and line.

Builds write only under `build/`. `make update` alone copies the built LEF into `lef/`, and
sign-off compares the committed copy with the one just built.

## Tools

The environment is made with `python3.12` from pyenv (the Makefile sets `PYENV_VERSION=3.12.1`)
and filled by uv with gdsfactory 9.51, gplugins, pdk-schema, scikit-rf, liberty-parser, pytest
and `ihp-gdsfactory==2.0.1` without its dependencies. Every package was served at the version
asked for. The IHP SG13G2 kit must be under `$PDK_ROOT`. The variable `PDK` may name another kit,
so the draw stage activates the IHP PDK object itself.

The project needs the `signoff` command, which judges what the flow builds: DRC and LVS in the
kit's decks, parasitic extraction, LEF, abutment, originality and, as they arrive, Liberty, logic,
arcs and the specification rows. `make check` runs `signoff run signoff/ifx.toml` whole. Only a
last line of `SIGNOFF PASS` means the library is signed off. Items that are not met yet are listed
with their reasons in `signoff/pending`, which CI prints.
