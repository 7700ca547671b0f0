# powrix

powrix sizes, draws and signs off the RF-to-DC front end of a millimetre-sized implant: a 144 MHz
full-wave active rectifier (`rect144`) on the 3.3 V devices of IHP SG13G2. One typed model of the
sized circuit writes the SPICE netlists, the layouts (GDS) and the abstracts (LEF) of every cell.

## Use

```
make              # builds the tool, sizes rect144 and emits its views
make size         # powrix size rect144: sized.json and the predictions, from the tables
make tables       # device tables into build/tables (signoff compares them with tables/)
make size-tables  # the tables that powrix size reads beside the committed ones, into build/tables
make extracted    # Magic's netlists of swn and swp, with the fingers of each device merged
make check-rings  # the guard-ring check of the emitted swn and swp
make test         # listed misses, unit tests, emit, make check-rings, then signoff run signoff/rect144.toml
make misses       # the failing cases of doc/misses.md, printed without failing
```

`make check-rings` runs `scripts/check_rings.py` in `klayout -zz` on the GDS that `make emit` wrote.
Every NMOS gate must lie inside a closed ptap ring, and every PMOS gate inside a closed ntap ring in
its own n-well with a closed ptap ring around that well. It prints a line for each ring and fails
with "no guard ring", naming the devices left outside (doc/rings.md).

`make test` passes when the last line of the sign-off is `SIGNOFF PASS` or `SIGNOFF OPEN`. Only
`SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every check that failed is listed in
`signoff/pending`, which `make test` prints after the run.

## What it needs

| tool | for |
|---|---|
| Rust (cargo) | the tool itself |
| KLayout (`klayout`) | the kit's device PCells and the ring check, run as `klayout -zz` |
| ihp-sg13g2 under `$PDK_ROOT` | models, PCells, rule decks |
| `signoff` | the project's sign-off: DRC, LVS, extraction, LEF, benches and faults |
| Magic, Netgen, ngspice | called by signoff; ngspice also by `powrix tables` |
| Icarus Verilog (`iverilog`) | the controller of the steady and coldstart benches (`benches/steady_ctrl.v`), run by ngspice through `d_cosim` and compiled by `make emit` and by the tests |
| Python 3 | the coldstart bench (`benches/coldstart.py`), the tests in `tests/cases/` (size's stand-in scripts, the benches, the controller, the fault netlists, the held-code run), the plot of `doc/size.md` and the code search of `tests/cases/control/settle.py` |

`.ci/run` is the CI script. It checks these tools and calls `make test`.

## Where the outputs land

| path | what |
|---|---|
| `build/tables/ihp-sg13g2/temp_85/`, `temp_m20/` | tables of ss at 85 degC and ff at -20 degC, which `powrix size` reads beside the committed ones (not committed) |
| `build/tables/ihp-sg13g2/finger_20/`, `temp_85/finger_20/`, `temp_m20/finger_20/` | tables of tt at 27 degC, ss at 85 degC and ff at -20 degC in the switches' 20 um fingers (`make size-tables`, not committed) |
| `tables/ihp-sg13g2/<device>.csv` | committed device tables (gm/ID, ID/W, ft, Cgg/W, Cjd/W, gds/ID, Ron*W) |
| `build/tables/ihp-sg13g2/<device>.csv` | the same tables rebuilt by `make test`, which signoff holds equal to the committed ones |
| `build/rect144/sized.json` | the sized circuit and the predictions of `powrix size` at each CI corner |
| `build/rect144/predicted.spice` | the predictions as `.param` lines, which every bench includes (`[spice] include`) |
| `build/rect144/steady_ctrl`, `coldstart_ctrl` | the compiled controllers of the steady and loadstep benches and of the coldstart bench, which read their start codes from pins that the decks drive |
| `build/rect144/size_points.csv` | PCE and VCE at each corner for every point that `powrix size` searched |
| `build/rect144/<cell>.spice` | netlist of each cell |
| `build/rect144/<cell>.gds`, `<cell>.lef` | layout and abstract of each cell |
| `build/extracted/<cell>.spice` | Magic's netlist of each switch cell, one instance a finger |
| `build/rect144/<cell>.merged.spice` | the netlist that signoff judges, with the fingers of each device merged |
| `build/signoff/rect144/report.json` | the sign-off report, with each tool's script and log |
| `build/signoff.out` | what the last `make test` printed from signoff |

The cells drawn so far are `swn` (the cross-coupled NMOS pair) and `swp` (one high-side PMOS
switch). `drv` (the tapered chain that drives one swp gate), the control's cells `bias`, `cmp`,
`dly` and `flag`, the `decap` (twelve cap_cmim units, 100 pF) and the top cell `rect144`, which
instantiates them all, are emitted as netlists and have no layout yet, so signoff holds their
schematics.
Everything the plan holds that is not built yet is a row of `signoff/pending`.

| note | what it holds |
|---|---|
| doc/design_review.rst | the findings of the plan's review with the test or run that covers each |
| doc/size.md | the model of `powrix size`, its choice of swn, swp and drv, and its comparison with the stand-in |
| doc/control.md | the control's cells (bias, cmp, dly, flag), what `powrix size` chooses for them, their benches at the CI corners and the codes in a run of the block |
| doc/rect144.md | the block, its pins and straps, the benches' controller, the steady and coldstart benches and the rows at the CI corners and the 8 samples |
| doc/runcost.md | the simulation cost of the steady bench on a stand-in of the block, and the finger width |
| doc/sw.md | the sw bench and its second computations |
| doc/rings.md | the guard rings, their check and its fault |
| doc/misses.md | the test cases that fail today and stay in |

## Commands

```
powrix tables --kit ihp-sg13g2 --dev sg13_hv_nmos,sg13_hv_pmos   # device tables into tables/
powrix tables --dev sg13_hv_pmos --corners ss --temps 85 --out build/tables
                                                 # the same at another temperature, into temp_85/
powrix tables --dev sg13_hv_pmos --corners tt --finger-um 20 --out build/tables
                                                 # in 10 fingers of 20 um, into finger_20/
powrix size rect144 --spec specs/rect144.toml    # the power path and the control from the tables at the CI corners
powrix emit rect144 --spice --gds --lef build/   # views of every cell from build/rect144/sized.json
powrix verify                                    # not built yet; it names its row in signoff/pending
powrix merge build/extracted/swn.spice -o build/rect144/swn.merged.spice
                                                 # one instance a device in Magic's netlist (make extracted)
```
