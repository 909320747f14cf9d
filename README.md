# snelatch-sizer

We size, generate, lay out and sign off `sar_comparator`, the dynamic latched comparator of the 8-bit SAR back end of a 12-bit 40 MS/s calorimeter digitizer, on SKY130 at 1.14 to 1.20 V. The design and its plan are described in `doc/`, the specification is the locked copy in `signoff/*.limits.toml`, and `signoff/pending` lists every row, cell and fault that is not met or not built yet.

## Set-up

On a fresh machine, from the root of a clone:

```
make
make test
```

`make` creates the venv, builds the device tables, writes the netlist from the sizes file, draws the layout and runs `signoff run signoff/sar_comparator.toml`. `make test` builds everything that `make` builds, then runs pytest and `signoff run`.

## Tools

The project needs these tools on the machine. `.ci/run` checks for them and installs the Debian packages it uses.

| tool | used for |
|---|---|
| `signoff` | sign-off of DRC, LVS, extraction and the specification |
| ngspice 45 | every simulation, in batch mode |
| Magic, with the kit's `sky130A.magicrc` | device generators, layout and GDS |
| netgen, KLayout | called by `signoff` |
| Python 3.11 | the `snelatch` package, with Hdl21 7.0.0 in `.venv/` |
| sky130A under `$PDK_ROOT` | models and technology files |

`signoff` is the project's sign-off. Its last line is the verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Netlists and simulation

Hdl21 (`hdl21` and `sky130-hdl21` 7.0.0) writes every netlist, and we run ngspice ourselves in batch mode with our own decks. Hdl21's own simulation interface is not used, because `vlsirtools` 7.0.0 cannot read the raw files of ngspice 45: it stops with "Invalid flags" on the `Command:` line of the raw header. Where the venv is absent, `snelatch.netlist` falls back to plain SPICE templates that write the same devices, and a test holds the two equal device by device.

Each transistor is written as one finger with a multiplier (`m` and `mult`), because the kit's ngspice models can give far too little drive for `nf` above 1 (`studies/fingers`).

## Device tables

`make tables` sweeps the seven devices in batch ngspice at the five corners and three temperatures, fits their mismatch from the kit's `_mm` sections, and writes NumPy archives to `build/tables/` and plots to `build/plots/`. `snelatch.devices.tables` looks the values up and refuses any point outside a table. The method, the results and the run cost are in *Device tables* in `doc/`. `JOBS` sets how many ngspice runs go at once (one thread each), and the plots need matplotlib, which the venv installs.

## Layout

`make layout` draws the block with Magic's device generators through `snelatch.layout` and writes the GDS to `build/gds/` and the LEF to `build/lef/`, of which `views/sar_comparator.lef` is the committed copy. `python3 -m snelatch.layout.estimate build/netlist/sar_comparator.spice` gives each net's route length on each metal and its wiring capacitance without Magic, from the shape table `snelatch/layout/shapes.json`, which `python3 -m snelatch.layout.shapes FILE` regenerates from Magic. The layout, its extracted figures and the estimate's comparison with the extraction are in *SAR comparator design notes*, section *Layout*.
