# Brila

Brila is a Python library of layout primitives for RF and bias circuits on IHP SG13G2, and the 2.44 GHz transformer-feedback degenerated (TFD) LNA built from them. Every cell is drawn with klayout.db from the kit's SG13_dev PCells, netlisted by the same generator from the same parameters, and judged by `signoff` after extraction.

## 1. Getting started

Two commands do all the set-up on a fresh machine. The first installs the package, draws every cell, extracts the cells that are signed off on the project's own extractor, writes the first sizing of the LNA's input stage and prints the pair's figures at the typical corner. The second runs the tests and the sign-off of the primitives.

```
make
make check
```

`make check` is the test command that CI runs, through `.ci/run`, on a clean clone with an empty HOME. `.ci/run` first installs the apt and pip packages that the project uses, then runs `make check` and prints `signoff/pending`.

## 2. Tools and packages

The machine must provide the tools below. `.ci/run` stops with a message naming any tool that is missing.

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction, benches over corners and mismatch, planted faults |
| ngspice 45 | every bench, through `signoff` |
| Magic, Netgen, KLayout | extraction, LVS and DRC, called by `signoff` and by the own extractor |
| IHP SG13G2 in `$PDK_ROOT/ihp-sg13g2` | PCells, layer table, rule values, ITF and models, read at run time |

The Python packages are klayout, numpy, scipy, sympy, scikit-rf, jinja2 and pytest, all served by PyPI for Python 3.11, and `make install` installs them with the package.

Only the last line `SIGNOFF PASS` of a `signoff run` means that a configuration is signed off. `SIGNOFF OPEN` means that everything that failed stands on the pending list, `signoff/pending`, each with its reason.

## 3. Layout of the repository

The table lists where each part lives.

| Path | Contents |
|---|---|
| brila/tech.py | layers, rule values and metal stack, read from the kit |
| brila/pcell.py | SG13_dev PCell instances with string parameters |
| brila/place.py | ABBA, interleaved, common-centroid and 1:K mirror unit patterns with dummies and dummy rings |
| brila/gds.py | strict reading of one GDS file, shared by the checks and the extractor |
| brila/route.py | straps, trunks and via arrays sized from the kit's rules |
| brila/cells/ | one generator a cell: guard_ring, npn_pair, npn_array, hv_mirror, rppd_array, cmim_array, spiral, transformer |
| brila/windings.py | centre lines of drawn inductor windings, traced from their polygons |
| brila/magnetics.py | Greenhouse sum of partial inductances, winding resistance with skin effect and temperature |
| brila/lumped.py | instance parameters and winding capacitors of a traced spiral or transformer |
| brila/model_match.py | extracted l1, l2 and k of every inductor against the committed targets |
| brila/extract.py | own R and C extraction on top of the kit's device recognition |
| brila/rules/ | own layout measurements: LU.b, wide-line spacing, guard rings and dummies |
| brila/netcheck.py | net trace of a cell without devices, standing in for LVS on the lone ring |
| brila/design/tfd.py | Eq. 1 to 26 of the TFD paper, and a nodal model of the input stage with its noise |
| brila/design/tfd_example.py | the TFD paper's numbers recomputed |
| brila/design/feedback.py | capacitive and inductive feedback of the wide-band paper |
| brila/design/characterise.py, devices.py | npn13G2 device table from ngspice runs, and its reader |
| brila/design/size.py | first sizing of the input stage |
| brila/design/inductor_targets.toml | design values of l1, l2 and k for every drawn inductor |
| brila/design/transformers.py | table of drawn transformer candidates for the LNA |
| brila/measure/ | figures of the LNA benches: S-parameters, noise figure, IIP3, settling |
| spice/ | the LNA schematic and the inductor2 and inductor3 models |
| benches/ | ngspice decks that `signoff` runs |
| signoff/ | configurations, locked limits and the pending list |
| doc/ | design review table, the primitives' datasheet, the sizing study and the LNA schematic's record |
| tests/ | pytest, own cases, fixtures and planted faults |

## 4. Make targets

The table lists the targets of the Makefile.

| Target | Action |
|---|---|
| `make` | install, draw, extract, size, and print the pair bench at the typical corner |
| `make gds` | build/gds/CELL.gds and build/netlist/CELL.spice for every cell of brila/build.py, rewriting only the files whose content changed |
| `make extract` | build/extracted/CELL.spice for every npn13G2 cell, sg13_hv mirror, rppd and cap_cmim array, spiral and transformer |
| `make size` | build/size/tfd_lna.json, the sizing of the input stage on the drawn windings |
| `make study` | print the recomputed numbers of both papers and the bare device's noise |
| `make op-study` | the study cases of the LNA's operating point (brila/design/op_study.toml) at five corners, into build/study/results.csv |
| `make characterise` | rewrite the committed device table brila/design/npn13g2_nx10.csv |
| `make lna` | `signoff run signoff/tfd_lna.toml`, the LNA's rows on its schematic |
| `make check` | pytest, then the sign-off of the LNA and of the primitives |
| `make pending` | print the open items |
