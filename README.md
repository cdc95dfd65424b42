# fesgate

fesgate sizes, draws and signs off a pseudo-floating-gate amplifier (PFGA) on SKY130 at 1.2 V for
one spike-band channel of a neural-recording implant tile, pfga_spike, and its local-field-potential
(LFP) variant, pfga_lfp, which is sized from its spec alone and so far signed off at schematic
level. It is a Tcl 8.6 tool that writes xschem schematics, ngspice testbenches and Magic layouts
from a spec file and a sizing file.

    make          # sizing, views, layout, guard-ring and junction checks and signoff run of the spike amplifier
    make test     # unit tests, then the same build and signoff run, the datasheet against the committed one,
                  # and the LFP amplifier's sizing, views and schematic-level signoff run
    make update   # sizing and views rebuilt and copied into designs/NAME for a commit
                  # (SPEC=specs/lfp.tcl NAME=pfga_lfp for the LFP amplifier)
    make update-views  # the views of the committed sizing.tcl copied into designs/NAME, after an edit by hand

`signoff` is a tool the project needs and does not ship. Only a signoff run whose last line is
SIGNOFF PASS is signed off. What is not met or not built yet stands in signoff/pending, which CI
prints.

## Commands

| command | what it does |
|---|---|
| `bin/fesgate size specs/spike.tcl` | sizing steps 1 to 4: gm/ID tables per corner, the width of MN1 from the bias solved at every corner, the study of MN2's p-well junction that takes the deep n-well's tie, MN2 and the C_F units, the lengths of MN2, MN3 and MP2 and V_B from the f_L ceiling, then C_IN and a new ceiling from THD, with steps 3 and 4 repeated until they settle and step 2 again at the V_B taken, then the sweep of the inverter's length and W/L for noise, with steps 2 to 4 once more where it takes another inverter, written to build/NAME/size/sizing.tcl and sizing.md. Where designs/NAME holds no sizing.tcl, the starting sizes come from the spec and the step 1 tables by the rules of lib/start.tcl, which sizing.md gives with their figures under "Starting sizes", the netlists that steps 2 to 4 need are made in build/NAME/size/views, and a spec that no rule can serve is refused with one line naming its key. The noise sweep needs tt_27 and fs_85 and is left out, as sizing.md then says, for a spec without them |
| `bin/fesgate views specs/spike.tcl` | schematics, symbols, xschem netlists and testbenches from the committed sizing.tcl, in build/NAME/views/. pfga_core is drawn with wires, the inverter MP1 over MN1 in the middle and the buffer MN2 over MP2 with MN3 below it, so that the loop from out back to in can be followed. The top cell holds C_IN and C_F as one instance array each (CIN[19:0] and CF[1:0] for pfga_spike), which xschem netlists as one unit a line. The places are the tables at the head of lib/schematic.tcl. For a design at schematic level (`layout 0` in its spec, as specs/lfp.tcl), also build/NAME/NAME_pw2dn.spice, MN2's p-well junction estimated from sizing.tcl as the island that layout/core.tcl would draw, since there is no GDS to measure |
| `bin/fesgate layout specs/spike.tcl` | both cells in Magic from the committed sizing.tcl, GDS in build/NAME/, the top cell's LEF (Magic's `lef write`), which signoff's lef check judges, and build/NAME/NAME_pw2dn.spice, MN2's p-well junction measured on the GDS by layout/pwell.py (KLayout Python under $PYTHON_EXE) |
| `make check-ring` | the layout, then checks/guard_ring.py on build/NAME/NAME.gds (KLayout Python under $PYTHON_EXE): one closed loop of p+ tap with li1 and met1 on it, tied to vss, with every shape of net in inside its hole |
| `make check-junction` | the layout, then `bin/fesgate junction specs/spike.tcl`, which holds the p-well net, the tie and the island of build/NAME/NAME_pw2dn.spice to sizing.tcl (the island within 1 % of the one predicted from MN2's size) |
| `bin/startup specs/spike.tcl` | the startup testbench, which signoff runs at each corner on the RC-extracted netlist, with the pieces of node in joined: the bias solved from the two curves, a transient from both rails whose stop time comes from f_L at the closed loop's own operating point (two .op runs, the second with ground moved to node in, as in the op testbench), and err_mv, where the transient ends against the solved point |
| `bin/ac specs/spike.tcl [SIZING]` | the ac testbench, which signoff runs at each corner on the RC-extracted netlist: f_L, f_H and the midband gain from .ac of the top cell, and f_L predicted from the conductances at the solved bias point |
| designs/NAME/benches/noise.sp | the noise testbench: .noise of the top cell referred to the input source and integrated over the band, with MN2's p-well junction and its shot noise from the layout's include, and NEF from the supply current at the same bias point |
| `checks/thd_fft.py --tone 1000` | the thd testbench's post script: a numpy FFT of the waveform the testbench wrote, with the difference from its own THD |
| `bin/fesgate datasheet specs/spike.tcl` | build/NAME/datasheet/datasheet.md and plots/*.svg (gnuplot) from the last signoff run's spec/table.md, values.csv and bench outputs and from sizing.md: the pins, every row's least, typical and greatest value with its worst corner and margin, the schematics of pfga_core and NAME from designs/NAME as xschem exports them with `--svg`, and six plots, each naming the run that made it |
| `make check-datasheet` | the datasheet built from the last signoff run against designs/NAME/datasheet.md and plots/ (checks/datasheet.tcl). Words must match, and figures within a thousandth of the largest number on their line, because the extraction numbers the pieces of a net anew in each run and moves a simulation's last digits. `make update-datasheet` copies a new one in |
| `bin/fesgate model specs/spike.tcl` | the Verilog-A model of the top cell after the large-signal model of the PFGA paper (Section 6), build/NAME/model/NAME.va, with one .model card a signoff corner in NAME_model.inc and the fit and its residuals in fit.md. It extracts the layout with `signoff extract` and fits every card from DC runs of that netlist: the inverter's curve and output conductance, the exponential currents of MN2, MN3 and MP2 and the p-well junction into in, and the capacitances at the closed-loop point. `make update-model` copies the model and its cards into designs/NAME |
| `bin/model specs/spike.tcl` | the model testbench, which signoff runs at each corner: the model, compiled with openvaf, against the extracted netlist at the same corner in Vout, midband gain, f_L, f_H and THD at 1 kHz, and the ratio of their transient times |

MN2's body is its source, so its isolated p-well is part of node in, and the junction of that
p-well to the deep n-well leaks into in. Magic extracts no device for it. Every deck that simulates
node in therefore adds it. The op, thd and noise testbenches include build/NAME/NAME_pw2dn.spice, and
bin/ac and bin/startup put the same line into the top cell, so a bench cannot disagree with the
layout about the island or the net its deep n-well is tied to. The sizing decks add the island
that layout/core.tcl will draw, predicted from MN2's size, at three times the card's leakage. The
card of record is models/pw2dn.spice, the kit's generic isolated p-well card with rs = 0, which
signoff loads through [spice] include. models/pw2dn_pfet_20v0.spice holds the 20 V pfet's drain
card, the pessimistic bound that the sizing report also runs. The layout's include passes
pw2dn_leak to the junction as its leakage factor. models/pw2dn.spice gives it the default of 1, and
the corners tt_85_leak3 to sf_85_leak3 of signoff/pfga_spike.toml set it to 3, so that every row is
also judged at the five hot corners with the junction at three times its card, as the sizing holds
it. ngspice takes the last .param of a name, and signoff states a corner's parameters before
models/pw2dn.spice in the header that a command bench includes, so bin/ac and bin/startup state the
corner's value again after it. The planted fault pw_tie_vdd ties the deep n-well back to vdd in the
layout, and the bias row must fail on it at those corners. `make check-junction` (`fesgate
junction`, which holds the measured tie, island and leakage parameter to sizing.tcl) must name the
wrong tie as well.

The LFP amplifier (specs/lfp.tcl, signoff/pfga_lfp.toml) is at schematic level: its spec says
`layout 0`, so `make signoff SPEC=specs/lfp.tcl NAME=pfga_lfp` runs the sizing and the views and
then signoff, which measures every row on the schematic netlists (the item ROW/schematic) at the
eleven corners of the specification and the same capacitor and leakage corners as the spike
amplifier. Each binding row itself fails for want of a layout and stands in signoff/pending, so the
run ends SIGNOFF OPEN at best, and is not signed off; a ROW/schematic item that fails, or any other
check, ends it SIGNOFF FAIL, and `make test` with it. Its faults (cf_doubled_lfp, nmos_half_width_lfp,
stale_sizing_lfp, pw_tie_vdd_lfp, outer_root_lfp) name those schematic items.

The generators write under build/ only, and signoff signs off the files committed in
designs/NAME. Its rebuilt check holds each committed sizing file, view and testbench to the one
just built and names any file that differs, so a build that would change a committed file fails
CI. `make update` copies the built files over the committed ones. The planted fault stale_sizing
commits a width of MN1 that step 2 does not choose, and signoff must see the rebuilt check fail
on designs/pfga_spike/sizing.tcl. The planted fault ring_removed draws the top cell without its guard
ring, which neither LVS nor a testbench can see, and `make check-ring` must fail on it.

Simulations run one ngspice process of one thread at a time per worker, as many workers as there
are cores (`nproc`, with OMP_NUM_THREADS set aside) or as FESGATE_JOBS sets. Step 1 is one
process per corner, and step 2 two per corner, one for the inverter curves of every width and one
for the buffer curves. Step 3 is one process per hot corner for the V_B search of every candidate,
one per corner for the checks and, for the sizes taken, the ac testbench's own command
(bin/ac with the sizes as its second argument) at every corner, as many at once as there are
workers. Step 4 is two processes per hot corner for THD at V_B near the one taken, with the
capacitors nominal and low and the mismatch cases in each, two at the worst hot corner for the C_IN
and tone sweeps, and, for each count of C_F units, the V_B search and checks of step 3. The noise
sweep is one process per corner for the .op, .ac and .noise of every point, and THD at fs_85 in decks of
four points, and it draws each point's layout in Magic for its area. The junction
study runs the V_B search and checks of step 3 on every option, and THD at every hot corner in decks
of at most 20 cases. ngspice writes its notes to standard error, which is kept apart from the
figures (ngspice.err beside each deck). Every deck takes its corner's .param and .include lines from
the kit's combined library when it is written (`sim::model_lines`), since a .lib line makes ngspice
parse every section of that library, about 4 s a run. No deck loops over the points of a sweep in
ngspice's control language, which interprets a loop line by line: a whole vector is echoed on one
line (`echo vector NAME = $&VECTOR`, which lib/sim.tcl reads as NAME_0, NAME_1 and on), and the band
edges and the start-up's settling time are found by vector operations, which gave the same
figures digit for digit. The sizing's THD runs keep the thd testbench's grid of 400 points a cycle
but let the solver step up to a hundredth of a cycle, which moved THD by 1 % of itself or less and
took a third of the time; the testbench itself keeps its step. With both changes `fesgate size
specs/spike.tcl` took 247 s on 2 cores (taskset, with other jobs on other cores) against 540 s in
the 2-core CI run of commit b4b0a43, and wrote the same sizing.tcl.

`fesgate size` keeps each ngspice run under build/runs, keyed by a digest of its deck, its seed,
every file that the deck includes at any depth and the ngspice version, and reads it back when the
same digest comes again. A deck that the sizing runs twice (step 2 again at an unchanged V_B) runs
once, and a copy of the project that holds its build/, as signoff makes for a planted fault, runs
only the decks that its patch changes. A kept run whose outputs differ from its list of sizes and
digests is run again. The size command prints each step's wall time with its counts of ngspice
runs, kept runs read back and bench commands, and the unit test files run over the cores as
FESGATE_JOBS or nproc gives, one tclsh a file. `make bench` prints the process count and wall time of step 1 with one
worker and with all of them, and of step 2 with all of them.

## Tests and CI time

`make test` runs the unit tests (tests/all.tcl, the files over the cores), `fesgate size`, the
views, the layout, the model, the guard-ring and junction checks, `signoff run` and
`make check-datasheet` for pfga_spike, then `fesgate size`, the views and `signoff run` for
pfga_lfp at schematic level. make prints the time of the unit tests, of each `fesgate size` and of
each `signoff run`, and .ci/run the whole. `bash .ci/run` on a clean clone took these times (where
two figures stand, pfga_spike's comes first and pfga_lfp's second):

| machine | commit | unit tests | `fesgate size` | `signoff run` | .ci/run |
|---|---|---|---|---|---|
| 2 cores (`taskset -c 0,1`) | 008f419 | 118 s | 182 s, 162 s | 423 s, 218 s | 1171 s |
| 2 cores (`taskset -c 0,1`) | 0df7bd3 | 254 s | 532 s | 451 s | 1323 s |
| 2 cores (`taskset -c 0,1`) | 4e823e7 | 63 s | 514 s | 429 s | 1011 s |
| 8 cores | 4e823e7 | 27 s | 229 s | 266 s | 526 s |

Commit 4e823e7 came before the model, the datasheet and the starting rules, and 0df7bd3 before
pfga_lfp joined CI. The unit tests of 0df7bd3 and 008f419 include start-8.1, which sizes a
three-corner design from its spec alone. The 8-core run shared the machine with a job on up to
three other cores.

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
| Python | 3.11.7, with numpy 2.4.6 and klayout 0.30.12 |

The process kit is sky130A under PDK_ROOT. The netlists are made by `xschem -n -s -q -x` with the
kit's xschemrc. .ci/run installs the Debian packages it needs, numpy where python3 lacks it and
klayout where the Python of $PYTHON_EXE lacks it, and runs `make test` with an empty HOME.
