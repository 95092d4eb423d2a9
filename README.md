# poclay

poclay is a Tcl library of layout primitives for the IHP SG13G2 process, drawn in Magic, and the blocks the lab builds from it for its 6.75 to 7.25 GHz impulse-radio UWB energy-detection receiver: the first gain stage (LC tanks, a switched cap_cmim channel bank and a binary-weighted tail) and the sub-1 V bias reference beside it, both on 1.2 V core devices. Every cell is generated from a Tcl script, checked for DRC and LVS against the netlist its generator writes, and characterised after RC extraction over the corners of the specification.

## Setup

```
make signoff    # builds every layout and netlist from source, then signs off every configuration
make test       # the project's own tests (tests/run.tcl)
```

`make` alone builds build/gds/CELL.gds and build/spice/CELL.spice for every script in cells/. `.ci/run` installs the Debian packages it needs, runs the build, `make test` and `make signoff`, prints the time of each part and then signoff/pending. Set `PDK_ROOT` to the folder holding ihp-sg13g2; the Makefile exports `PDK=ihp-sg13g2` and `OMP_NUM_THREADS=1` for ngspice.

## Tools

| Tool | Version used | Job |
|---|---|---|
| Magic | 8.3.629 | layout generators, extraction |
| ngspice | 45 | benches |
| KLayout | 0.30.8 | the kit's DRC deck, inductor2 PCell |
| netgen | 1.5.321 | LVS |
| xschem | 3.4.7 | schematics and symbols |
| Icarus Verilog | 13.0 | control register testbench |
| Verilator | 5.046 | co-simulation through ngspice d_cosim |
| OpenVAF | OpenVAF-reloaded | Verilog-A models to OSDI |
| tclsh | 8.6.16 with tcllib 2.0 | flow scripts and tests |
| signoff | 1.6c | sign-off |

OpenVAF on this machine is the OpenVAF-reloaded fork, whose `--version` prints no number. Every other tool is the one named in the statement of work.

`signoff` is a tool the project needs and does not contain. `signoff run signoff/NAME.toml` judges a configuration, and only a last line of `SIGNOFF PASS` means the design is signed off. `SIGNOFF OPEN` means every failure is on the pending list (signoff/pending), so rows remain open.

## Layout

| Folder | Holds |
|---|---|
| poclay/ | the Tcl package: one file per primitive, placement, drawing and netlist helpers, rule values |
| cells/ | one script per signed-off cell |
| benches/ | the ngspice decks that signoff runs |
| flow/ | Tcl flow scripts |
| signoff/ | one configuration per design, the locked limits, the pending list |
| tests/ | the runner, own cases, planted faults |
| doc/ | design notes, primitives, design review |

Built files go to build/ and are never committed.
