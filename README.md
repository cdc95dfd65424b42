# fesgate

fesgate sizes, draws and signs off a pseudo-floating-gate amplifier (PFGA) on SKY130 at 1.2 V for
one spike-band channel of a neural-recording implant tile. A local-field-potential variant follows.
It is a Tcl 8.6 tool that writes xschem schematics, ngspice testbenches and Magic layouts from a
spec file and a sizing file.

    make          # views, layout and signoff run of the spike amplifier
    make test     # unit tests, then the same build and signoff run

`signoff` is a tool the project needs and does not ship. Only a signoff run whose last line is
SIGNOFF PASS is signed off. What is not met or not built yet stands in signoff/pending, which CI
prints.

## Commands

| command | what it does |
|---|---|
| `bin/fesgate views specs/spike.tcl` | schematics, symbols, xschem netlists and testbenches in designs/NAME/ |
| `bin/fesgate layout specs/spike.tcl` | both cells in Magic, GDS in build/NAME/ |
| `bin/fesgate size specs/spike.tcl` | sizing steps 1 and 2: gm/ID tables per corner, and the width of MN1 from the bias solved at every corner, written to sizing.md and sizing.tcl; steps 3 and 4 are not built yet |
| `bin/startup specs/spike.tcl` | the startup testbench, which signoff runs at each corner on the extracted netlist |
| `bin/fesgate model`, `datasheet`, `crosscheck` | not built yet |

Simulations run one ngspice process per corner with one thread each, as many at once as `nproc`
gives or FESGATE_JOBS sets. `make bench` prints the process count and wall time of step 1 with one
worker and with all of them, and of step 2 with all of them.

## Tools

The versions found on the build machine:

| tool | version |
|---|---|
| xschem | 3.4.7 |
| ngspice | 45 |
| Magic | 8.3.629 |
| netgen | 1.5.321 |
| KLayout | 0.30.8 |
| Tcl | 8.6.16 |

The process kit is sky130A under PDK_ROOT. The netlists are made by `xschem -n -s -q -x` with the
kit's xschemrc. .ci/run installs the Debian packages it needs and runs `make test` with an empty
HOME.
