Design review findings
======================

We keep here every failing case found in review of the plan, with its severity, the fix or the
reason for none, and the test or run that covers it. R1 to R10 come from "Design review of the
fesgate plan". S1 to S3 come from "Cases from a second review of the plan", which was found by
reading alone. W1 and W2 come from the review of the first block and its bias solver. T1 to T4
come from the second round of "Design review of the fesgate plan", on steps 3 and 4, the noise
sizing, the buffer curve and RC extraction. U1 to U6 come from its third round, on node in's
whole current budget. V1 to V4 come from its fourth round, on the landed design against its
faults and budgets. Its fifth round, on the stimulator and the bias block of the next release,
reuses the letter W, so its cases stand here as 5W1 to 5W6, and X1 to X3 come from its sixth
round, on the stimulator's steps. Y1 to Y5 come from its seventh round, on the bias block's
specification and the four steps that build it. Where a part is not built yet, the row says which part will
carry the test, and the case stands in signoff/pending.

The runs named in S2, S3, W1, R4 and U2 are decks in doc/runs, run with ``ngspice -b`` from that folder,
and the .tcl runs there are run with ``tclsh`` from the project's root, except
in_out_coupling.tcl, a Magic script whose first lines give its command.

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 46

   * - Case
     - Severity
     - Fix
     - Covered by
   * - R1
     - high
     - Sizing step 3 checks, for every candidate at its V_B and at every corner, that MP2's
       channel current is at most a tenth of MN3's, and takes the shortest MP2 that passes. No
       MP2 up to the longest lvt length of 20 um passes at fs_85 with one unit of C_F, so MP2 is
       20 um long. A larger C_F lowers the share, but with MN2 and MN3 alike it raises V_B and THD
       with it, so the miss stands in signoff/pending.
     - The step 3 check table in designs/pfga_spike/sizing.md, from ``fesgate size``: MP2 carries
       2.51 times MN3's current at fs_85 at the sizes taken. The step 4 count scan there gives
       0.087 with 8 units of C_F and 0.021 with 16, and doc/runs/thd_larger_cf.tcl gives a worst
       case THD of 1.05 % and 1.53 % at those counts. tests/step3.test holds the shares
       (step3-4.1, 4.2) and the choice of the shortest passing MP2 (step3-5.2). The bias row was met
       at all eleven corners in the signoff run of the guard-ring change with parasitics "rc", at
       most 128.4 mV at sf_m20.
   * - R2
     - high
     - Start-up time is a stretch row and constrains no sizing step. The startup testbench stops
       after a count of time constants from the predicted f_L. V_B stays a fixed voltage.
     - The startup testbench (bin/startup, run by signoff at every corner on the RC-extracted
       netlist, with the pieces of node in joined as W1 says) stops after 200 time constants of
       its own predicted f_L, 1583 s of simulated time at ss_m20 with the step 3 sizes. In the
       signoff run of the guard-ring change with parasitics "rc", startup_match was met at all
       eleven corners and the crossings, at most 2.05 mV at ss_m20_cap_high, and the stretch row
       startup_time missed with 132958 ms there, which stands in signoff/pending. The rival replica bias is not built
       yet.
   * - R3
     - high
     - The thd testbench measures its own corner's gain first and sets the source for 100 to
       105 mVpp before the THD run.
     - The thd testbench (designs/pfga_spike/benches/thd.sp) runs a pass at 1 mV, then scales the
       source by the output it gave, up to three passes, until the fundamental lies within 100 to
       105 mVpp. In the signoff run of the guard-ring change with parasitics "rc" thd_level lay between
       102.39 and 102.52 mVpp at all eleven corners and the capacitor crossings. tests/thd.test
       holds a low-gain amplifier of 12 dB to the window (thd-3.1), one that compresses into the
       window on its third pass (thd-3.2), and one that saturates below 100 mVpp to a level under
       100, so that thd_level fails (thd-3.3).
   * - R4
     - high
     - Sizing step 3 takes the highest V_B at which f_L meets a ceiling at every hot corner, the
       worst of them counting. Step 4 runs THD at the test level at every hot corner and at V_B
       from two grid steps below the one taken to two above, with the capacitors nominal and low
       and MN3 and MN2 at 3 sigma, and feeds back as the ceiling the worst hot f_L of the highest
       V_B whose worst case is at most 0.8 %. Steps 3 and 4 repeat, at most three times, until
       the ceiling and C_F come back unchanged, and sizing.md lists each pass. The first
       inverter, 1 um long, distorted by itself at fs_85, and the inverter is now 8 um long.
     - The step 4 tables in designs/pfga_spike/sizing.md, from ``fesgate size``: the worst case
       was 0.719 % at V_B = 0.01 V and 0.927 % at 0.02 V, so the ceiling is 53 Hz, and from the
       60 Hz start the loop settled on its second pass. doc/runs/thd_against_fl.sp and
       thd_against_fl_ff.sp, at the step 3 sizes of the last change, show THD in proportion to
       f_L. doc/runs/thd_inverter_length.tcl shows THD at fs_85 of 1.474 % with the inverter
       1 um long and 0.569 % at 8 um. tests/step4.test holds the ceiling at the margin and just
       past it in either order of V_B (step4-4.1) and the case where no V_B meets it (step4-4.2).
       In the signoff run of the guard-ring change with parasitics "rc" the thd row was met at
       all eleven corners and the crossings, at most 0.549 % at fs_85 and 0.557 % at
       fs_85_cap_low, and f_low at most 49.4 Hz at ff_85.
   * - R5
     - high
     - One ngspice process per corner and step, with sweeps looped inside .control.
     - ``make bench`` prints the ngspice process count and wall time of sizing step 1 with one
       worker and with all of them, and of step 2 with all of them. Steps 3 and 4 are not timed
       there. From the committed sizes, with one pass of steps 3 and 4, a whole ``fesgate size``
       took 16.5 minutes on 2 cores in CI while step 3's final ac runs went one corner after
       another, and 5.0 minutes on 6 cores once they ran at once.
   * - R6
     - high
     - The LFP specification has the band 20 Hz to 300 Hz.
     - The locked pfga_lfp limits, judged by signoff/pfga_lfp.toml on the schematic of
       designs/pfga_lfp at 21 corners. In the 2-core CI run on commit 008f419, f_H was at
       least 42.2 kHz (sf_m20_cap_high) and f_L at most 6.58 Hz (sf_85_cap_low), with
       every other binding row met on the schematic; the rows stand in signoff/pending for want of
       the layout.
   * - R7
     - medium
     - The LFP variant is laid out with the same generator after its schematic-level issue.
     - Not built yet: designs/pfga_lfp is at schematic level (layout 0 in specs/lfp.tcl), and
       the row fesgate:lfp of signoff/pending names the missing layout. A signoff run of pfga_lfp
       with its layout will cover it.
   * - R8
     - medium
     - f_L is predicted from small-signal conductances at the solved point, with in and out
       forced and node in as the circuit's reference (see W1), since 1 mV DC steps cannot
       resolve them on an RC-extracted netlist.
     - The ac testbench (bin/ac) compares the prediction with .ac at every corner on the
       RC-extracted netlist in the row f_low_prediction. In the signoff run of the guard-ring change
       the ratio lay between 1.027 and 1.155. tests/ac.test compares, at tt_27 on the schematic,
       the .ac f_L and f_H with g_m(MN2) / (2 pi C_F) and (g_m(MN1) + g_m(MP1)) C_F /
       (2 pi C_IN C_L) within a factor of 1.3, and the prediction with .ac within 2 %. Test
       vtc-10 holds the small-signal conductances to central differences of DC runs within 1 %.
   * - R9
     - medium
     - sizing.md predicts the shift of a weaker MN1 at each corner against the bias margin.
       The design is never weakened to catch the fault.
     - sizing.md lists, from sizing step 2, the shift of MN1 at twice its length at each corner
       against its margin: at fs_85 +53.7 mV against 53.7 mV, and the other corners well inside.
       The fault nmos_half_width is planted in every signoff run. In the run of the guard-ring
       change with parasitics "rc" it moved the bias at fs_85 to 150.02 mV, past the 150 mV limit by 0.02 mV,
       so it is caught, but by a hair. The LFP amplifier's nmos_half_width_lfp halves MN1's width
       instead, since its doubled length of 32 um lies past the lvt bins. In the faults check of the
       2-core CI run on commit 65143d5, on the schematic, it moved the bias at fs_85 to 150.81 mV,
       again a thin catch.
   * - R10
     - medium
     - Every deck runs with the gmin of sim::gmin, which signoff/pfga_spike.toml repeats. At the
       step 3 and step 4 sizes gmin/10 moved the bias by up to 61 mV and 254 mV from 1e-15, so
       gmin is 1e-18 for every testbench.
     - tests/gmin.test runs the schematic-level bias at all eleven corners at gmin and gmin/10
       and fails a corner that moves by 1 mV or more. In the run of the step 4 sizes the largest
       shift was 0.079 mV at fs_m20, against 253.9 mV at ss_m20 and 13.0 mV at fs_m20 from 1e-15
       to 1e-16. It also checks that gmin at 1e-12 moves the ss_m20 bias by more than 100 mV,
       so that the option is seen to take hold, and that the gmin of signoff/pfga_spike.toml is
       that of the project's own decks.
   * - S1
     - high
     - The op testbench cannot see the capacitors, since they are open at DC, so a capacitor
       crossing run on op alone always passes. The crossings must run ac and thd as well, and
       step 4 must choose C_IN so that both pass there. No run was made for this case, because
       the .op result does not depend on any capacitor value.
     - signoff/pfga_spike.toml adds five crossing corners, ss, fs and sf at -20 C with the
       capacitors high and fs and sf at 85 C with them low, and every row runs there, ac and thd
       included. Step 4 holds THD with the capacitors at their low corner at every hot corner. In
       the signoff run of the guard-ring change with parasitics "rc" every binding row was met at
       all five, with the lowest f_H of 34.5 kHz at sf_m20_cap_high and the highest THD of
       0.557 % at fs_85_cap_low.
   * - S2
     - high
     - MN3 is in weak inversion, so a threshold shift moves its current, f_L and THD
       exponentially. In mn3_gate_shift.sp a gate 15 mV above 0.12 V raised the MN3 current at
       ff_85 from 0.270 nA to 0.390 nA, 1.45 times, as the case states. ac and thd must run with
       mismatch samples at the worst hot corner, and step 4 must meet f_L and THD at 3 sigma.
     - Step 4 sets MN3's threshold 3 sigma low and MN2's 3 sigma either way in its THD search
       (sigma 2.98 mV each from the kit's parameters). signoff/pfga_spike.toml adds the rows
       f_low_mismatch (ac.fl_hz over 20 mismatch samples at ff_85) and thd_mismatch (thd.thd_pct
       over 20 samples at each of sf_85 and fs_85). In the signoff run of the guard-ring change
       with parasitics "rc" f_L reached 52.5 Hz, and THD 0.545 % at sf_85 and 0.581 % at fs_85,
       all met.
   * - S3
     - high
     - Vout follows V_B, so taking the lowest V_B in step 3 pushes the bias to its limit. In
       vb_moves_bias.sp, with the starting sizes at schematic level, Vout at sf_85 fell from
       534 mV to 494 mV and 455 mV as V_B went from 0.12 V to 0.08 V and 0.04 V, close to
       1 mV for each mV. Step 3 takes the highest V_B that meets the f_L ceiling and weak
       inversion, and step 2 then runs again at that V_B.
     - tests/step3.test holds the highest V_B (step3-3.1 to 3.3) and the choice among candidates
       (step3-5.1 to 5.5). ``fesgate size`` runs step 2, step 3 and step 2 again, and its output
       equals the committed sizes, which signoff's rebuilt check holds. With V_B at 0.02 V, step
       2 narrows MN1 to 0.5 um, and the bias row was met at all eleven corners in the signoff run
       of the step 3 sizes, at most 118.5 mV at sf_m20 against 75 mV at V_B = 0.12 V before.
   * - W1
     - high
     - The buffer curve is taken where the current into a forced node in crosses zero, with out
       forced too, so that nothing at in has to converge. At the schematic level the DC sweep
       that forced out and read in had stepped back by 0.65 mV at fs_m20, and the open-loop
       points A and B of sizing step 2 were refused at tt_m20 and ss_m20. Node in is the
       circuit's reference in these decks, because the kit's models join the body of MN2, which
       is node in, through body resistors (rbodymod = 1): read with in near 1 V, the current
       scatters by about 1e-17 A, and read at 0 V it is smooth. On the RC-extracted netlist the
       wiring resistors of 0.01 to 1 ohm between the pieces of node in carry round-off of about
       1e-14 A into a .op or a transient with in near 0.5 V. The startup testbench therefore
       joins the pieces of in, and the op testbench runs a second .op with ground moved to the
       level of in.
     - tests/vtc.test: vtc-5 solves the schematic-level amplifier at all eleven corners and at
       the design's V_B of 0.01 V, at 0.11 V (tests/cases/sizing_vb_high.tcl) and at 0 V, where
       MN3 is off and the point is A and B of step 2, and holds each to a closed-loop .op within
       5 mV. In the run of the step 4 sizes the largest difference was 0.025 mV (Vout at
       tt_85, V_B = 0.11 V). vtc-9 does the same on the RC-extracted fixture of the starting sizes
       at tt_27 and fs_m20, with gmin at 1e-18: at most 0.005 mV from the .op of the joined
       netlist and 0.042 mV from the op testbench, against 35.6 mV in Vout at fs_m20 from a
       plain .op with the wiring of in kept. In the signoff run of the starting sizes the op
       testbench and the startup testbench's solved point agreed within 0.005 mV in Vout at
       tt_27, tt_m20, ss_m20, fs_m20, ff_85 and sf_85. buffer_current_resolution.sp shows the body-resistor scatter at fs_m20: third
       differences of the current over 0.5 mV steps of 7.3e-17 A with in at 1.05 V, and
       8.5e-19 A with in as the reference. sizing.md lists A and B at every corner.
   * - W2
     - high
     - ``make test`` ran ``fesgate size``, which rewrote designs/pfga_spike/sizing.tcl in place,
       and ``fesgate views`` copied its views over the committed ones, so CI signed off sizes
       that no commit held, and the rebuilt check compared each netlist with itself. Both
       commands now write under build/ only. signoff's rebuilt check holds sizing.tcl,
       sizing.md, the schematics, symbols, netlists and testbenches in designs/pfga_spike to the
       files just built, and ``make update`` copies them over.
     - The planted fault stale_sizing commits a width of MN1 that step 2 does not choose (1.5 um
       since the noise change) and reruns ``make size``. In the signoff run of the guard-ring
       change and in CI on the noise change it was caught by the rebuilt check, which names
       designs/pfga_spike/sizing.tcl.
       Test sizing-2.3 shows that ``fesgate views`` leaves the design folder as it was.

   * - T1
     - high
     - Sizing step 3 checks at every corner, cold ones too, that the junction currents at node
       in (drain of MN3, drain of MN2 to its p-well, source of MP2) are at most a tenth of MN3's
       current. At gmin 1e-15 those currents were gmin times the junction voltage at the cold
       corners, so gmin is 1e-18 (R10). Step 4 will take the smallest C_IN that meets the
       margin, since a larger C_F lets MN3 carry more current for the same f_L.
     - The step 3 check table in designs/pfga_spike/sizing.md: at most 0.028 below 85 C (tt_27),
       but up to 1.63 at the hot corners (fs_85), where the junctions leak about 0.3 pA each. Step 4
       takes the smallest C_F that keeps the share at most 0.1 below 85 C, one unit, and its count
       scan lowers the hot share to 0.078 only at 16 units. The hot-corner miss stands in
       signoff/pending. The p-well to deep n-well junction of MN2 is not in the schematic netlist
       and is not counted.
   * - T2
     - high
     - MN2 and MN3 are sized together at one length, so that Vout - Vin keeps close to V_B, and
       MP2 is checked after every candidate at every corner and lengthened (R1).
     - The step 3 candidate table in designs/pfga_spike/sizing.md, from ``fesgate size``, for
       MN2 and MN3 at 0.5 to 8 um and MP2 at 2 to 20 um. Only MN2 and MN3 at 8 um with MP2 at
       20 um meet the 60 Hz ceiling, at V_B up to 0.02 V. At those sizes MP2 carries 1.87 times
       MN3's current at fs_85, which stands in signoff/pending.
       tests/step3.test holds that the candidate cores change MN2, MN3 and MP2 alone
       (step3-1.1).
   * - T3
     - medium
     - g_fb and g_in come from a small-signal run at the forced point, and the DC sweeps run on
       the extracted netlist with the pieces of node in joined.
     - f_low_prediction on the "rc" netlist at all eleven corners, between 1.027 and 1.155 in
       the signoff run of the guard-ring change, with f_L down to 0.0135 Hz at ss_m20_cap_high. The vtc tests of
       W1.
   * - T4
     - medium
     - The noise sweep runs after steps 2 to 4 converge and sets MP1 and the inverter's length,
       with MN1 at a fixed share of MP1's W/L, so that the sweep does not follow the width that
       step 2 last took. It gates each point on the gain and f_H at every corner, the supply
       current within 0.8 of its row, THD at fs_85 within step 4's 0.8 %, and the area of the
       point's drawn layout, and takes the lowest noise at tt_27. Where that is another MP1 or
       length, steps 2 to 4 run once more and step 2 sets MN1's width.
     - The section "The inverter for noise" of designs/pfga_spike/sizing.md, from
       ``fesgate size``: of 24 points, MP1 at 16.8/8.0 um was taken with 3.78 uVrms at tt_27 in
       the sweep. From the sizes of the junction change the sweep took it, steps 2 to 4 ran once
       more and step 2 set MN1 at 6.0/8.0 um. A second ``fesgate size`` from those sizes took the
       same point and changed nothing. tests/noise.test holds each gate at and just past its
       limit (noise-6.2, 6.3), the choice in both orders (noise-6.5), NEF against a hand
       calculation and the noise testbench's own lines in ngspice (noise-2.1, 2.3), the
       inverter's thermal floor by hand against the simulated thermal part (noise-3.1, 0.92 of
       the hand figure) and the p-well junction's shot noise at 300 Hz at fs_85 (noise-4.1,
       within 2 %, and 4.2). In the signoff run of the noise change with parasitics "rc", the
       noise row was 3.59 uVrms at tt_27 and at most 4.95 uVrms at ff_85 against 10, and every
       binding row held at the eleven corners and five crossings.
   * - U1
     - high
     - Every deck that simulates node in adds the junction of MN2's isolated p-well to the deep
       n-well. The signoff benches take it from the layout's own measurement, and the sizing
       decks from the island that layout/core.tcl will draw. The junction study in sizing takes
       the tie of the deep n-well and MN2 with the junction in every deck.
     - The signoff run of the junction change with parasitics "rc": the op, thd, ac and startup
       decks hold the pw2dn junction from build/pfga_spike/pfga_spike_pw2dn.spice at every corner,
       and every binding row was met at the eleven corners and the five crossings, the bias at most
       96.97 mV at fs_85, THD at most 0.608 % at sf_85_cap_low and f_L at most 53.25 Hz there. The
       junction study table in designs/pfga_spike/sizing.md gives each option at the card of record,
       three times it and the pfet_20v0 card.
   * - U2
     - high
     - models/pw2dn.spice carries the kit's generic card with rs = 0, and signoff loads it through
       [spice] include.
     - tests/pw2dn.test holds its reverse current to the kit's own subcircuit within 1 % at 27 C
       and 85 C (4.450e-16 and 7.894e-13 A for the island of 33.5 um2 and 27.9 um), to a hand
       calculation at 85 C within 5 %, and checks that the current flows from vdd into node in.
       On the schematic at tt_27 with the deep n-well at out, doc/runs/junction_card_kit.sp, with
       the kit's card, failed gmin and source stepping and gave Vout = 109.8 mV, and
       doc/runs/junction_card_own.sp, with pw2dn, gave 600.7 mV.
   * - U3
     - high
     - `fesgate layout` runs layout/pwell.py on the GDS, which measures the isolated p-well and
       traces the net of its deep n-well into build/NAME/NAME_pw2dn.spice. The op and thd
       testbenches include it by path, and bin/ac and bin/startup put its line into the top cell.
     - tests/pwell.test (a known island, no deep n-well, the ring on vdd and on out, an
       unlabelled ring, two islands, garbled and empty files). The planted fault pw_tie_vdd ties
       the deep n-well back to vdd in layout/core.tcl. In the signoff run of the junction change
       the bias row still held with it, at most 94.65 mV at fs_85, because the design's V_B lets
       MN3 carry more than the junction's reverse current at the card of record. It stands in
       signoff/pending as a listed miss. ``make check-junction`` holds the include's tie and
       island to sizing.tcl, and the fault pw_tie_vdd_checked must see it name the wrong tie
       (tests/junction.test, junction-8.1 to 8.6).
   * - U4
     - high
     - The generic card is the card of record. The sizing decks hold the junction at three times
       its js and jsw, and the junction study runs each option with the card of record, three
       times it and the pfet_20v0 card, then scans the leakage of the option taken.
     - The junction study in designs/pfga_spike/sizing.md, from ``fesgate size``. With the deep
       n-well at out, two units of C_F and V_B = 0.050 V, THD first fails at ten times the card of
       record (1.175 %, passing at five times) and f_L at a hundred (236.7 Hz at thirty), and the
       pfet_20v0 card gives a worst case THD of 0.953 %.
       tests/cure.test holds the margin, the row picks and the first failures.
   * - U5
     - high
     - Tied to out, the junction is counted by its current at the solved Vout - Vin and by its
       conductance, and step 4 and the junction study try MN3's and MN2's mismatch in both
       directions.
     - The budget table of step 3 in designs/pfga_spike/sizing.md, with the p-well junction's
       current and conductance at every corner, and step 4's worst case table, which adds MN3's
       threshold 3 sigma high with the capacitors low, eight cases at each hot corner and V_B.
   * - U6
     - medium
     - The decks include the layout's junction file by path, and step 3 predicts the island
       from the geometry of layout/core.tcl.
     - tests/junction.test holds the prediction to the KLayout measurement within 0.5 % at
       MN2's size and at 0.42/2 um (33.496 um2 and 27.860 um measured at 0.42/8 um), and the
       rebuilt check holds the committed benches to the ones built.
   * - V1
     - high
     - bin/startup takes the transient's stop time from f_L at the closed loop's own operating
       point, found by two .op runs with ground moved to node in as in the op testbench, and
       forces its conductance deck there, never at the solved point that err_mv checks. The
       transient therefore runs whatever the solver says.
     - The outer_root fault on spec:startup_match, caught in the 2-core CI run on commit 41f315a
       with 17,606 mV at tt_m20 and 11 of 21 corners past 20 mV. tests/startup.test startup-8.2
       (a solved point outside the supply on an ideal cell in tests/cases/startup gives a
       finished transient, exit status 0 and err_mv of 17,630 mV), startup-8.3 and 8.4 (a failed
       transient still exits non-zero), startup-6.1 to 6.8 (the conductances at the loop point,
       and a loop point outside the supply or missing as errors) and startup-7.1 (the loop's Vout
       within 0.1 mV of the op testbench on the RC netlist at tt_m20).
   * - V2
     - high
     - The layout's include passes the corner parameter pw2dn_leak to MN2's p-well junction
       (default 1 in models/pw2dn.spice), and signoff/pfga_spike.toml crosses the five 85 C
       corners with it at 3 (tt_85_leak3 to sf_85_leak3). bin/ac and bin/startup state the
       corner's value again after signoff's header, because ngspice takes the last .param of a
       name. ``make check-junction`` names an include whose leakage is a fixed number.
     - The pw_tie_vdd fault on spec:bias, caught in the same run with 293.7 mV at ss_85_leak3.
       With the tie to out, every row held at the five new corners in that run: the bias at 4.7
       to 78.5 mV and THD at most 0.349 % (sf_85_leak3). tests/junction.test junction-9.4 runs
       the short deck that shows which .param stands (the corner's value only where it follows
       models/pw2dn.spice), junction-9.1 to 9.3 the restated header, and junction-8.7 and 3.9 an
       include with a fixed or garbled leakage.
   * - V3
     - high
     - The unit test files run over the cores (tests/all.tcl, FESGATE_JOBS or nproc), each
       ngspice run of ``fesgate size`` is kept under build/runs, keyed by a digest of its deck, of
       every file that the deck includes and of the ngspice version, and read back when that
       digest recurs, so the stale_sizing fault's ``make size`` in its copy reruns only the decks
       that its patch changes; a deck that the sizing runs twice at one corner runs once. The size
       command prints each step's wall time and ngspice count to its log, and ``make`` prints the
       time of the unit tests, of ``fesgate size`` and of ``signoff run``.
     - tests/sim.test sim-6.1 to 6.12 (a reused run byte-equal to a fresh one; a changed deck,
       included file, nested included file and ngspice version each run again; a missing,
       truncated or altered output is run again and never read; a failed run is not kept; two
       equal jobs run once). The times of ``taskset -c 0,1 bash .ci/run`` on a clean clone stand
       in the README's test section with the commit they were measured on.
   * - V3, both designs
     - high
     - With the LFP amplifier sized and judged too, CI would not have fitted 30 minutes on 2
       cores. ngspice interprets its control language line by line, and the loops that echoed each
       point of a sweep or walked a gain curve to its -3 dB points took 93 % of step 3's search
       decks and two thirds of step 2's. A vector is now echoed whole on one line, which
       lib/sim.tcl reads as one figure a point, and the band edges and the start-up's settling time
       are found by vector operations; the figures came out digit for digit, and the spike's
       sizing.tcl and model were unchanged. The sizing's THD runs let the solver step a hundredth of
       a cycle on the testbench's grid, against the testbench's 1/400.
     - tests/sim.test sim-1.11 and 1.12 (a vector line read as points; a garbled, nan or empty
       vector fails) and sim-2.3 (the vector line against an echo of each point, digit for digit);
       tests/sizing.test sizing-4.1 and 4.2 (band edges against a hand-worked band-pass, and the
       side without an edge); tests/thd.test thd-1.3 (the THD runs' steps); tests/step4.test
       step4-7.1 (step 4's THD within 1 % of the thd testbench at sf_85). The times of
       ``taskset -c 0,1 bash .ci/run`` with both designs stand in the README's test section.
   * - V4
     - medium
     - ``sim::model_lines`` in lib/sim.tcl returns a corner's .param and .include lines, read from
       the kit's combined library each time a deck is written, and every deck that lib/ writes
       uses it; no .lib line of the kit's library is left in lib/.
     - tests/sim.test sim-5.1 and 5.2 (the .op of the core through the .lib line and through the
       lines equal to 10 digits at tt_27, and at sf_m20 with the capacitors high), sim-5.3 (no
       .lib line), sim-5.4 to 5.8 (a section that the library lacks, one never closed, a foreign
       line, a missing library, a wrong capacitor corner and a section without the nominal
       capacitor file each fail, naming the file and the section).
   * - 5W1
     - high
     - The stimulator's reference lives in the vddh domain: bias8 sinks 25 nA per stimulator
       through a g5v0d10v5 device and the stimulator mirrors it up from vddh.
     - Not built yet: the stimulator's full_scale row at the eleven corners from 25 nA (its first
       part) and the tile's stim_gain row with bias8's netlist (the bias block) will cover it. The
       rows fesgate:stim and fesgate:bias8 of signoff/pending name the missing blocks.
   * - 5W2
     - high
     - 25 nA per stimulator, 200 nA for eight from bias8, multiplied up only while the
       stimulator is enabled, a counted lead of clocks ahead of the cathodic phase.
     - Not built yet: bias8's supply_current row and the stimulator's idle_current and rise_time
       rows will cover it (fesgate:stim and fesgate:bias8 in signoff/pending).
   * - 5W3
     - high
     - bias8's upward V_B error at the hot corners is budgeted against THD, V_B must not rise with
       temperature, and a channel crossing takes bias8's V_B 3 sigma high at the worst hot corner.
     - Not built yet: bias8's vb_error row and that crossing will cover it (fesgate:bias8).
   * - 5W4
     - medium
     - The cut of the anodic phase is judged on phase_mismatch, and both stimulator testbenches
       read one control file with the clock stated.
     - Not built yet: the fault on phase_mismatch in the stimulator's pulse testbench (its second
       part) will cover it (fesgate:stim).
   * - 5W5
     - medium
     - bias8's start-up testbench ramps vdd from 0 V in the transient, with no .op at full supply
       and no .ic or .nodeset on the block.
     - Not built yet: bias8's start-up fault and a test that its copy stays at zero at every
       corner will cover it (fesgate:bias8).
   * - 5W6
     - medium
     - The bias block's study gives the trade between the f_L spread and the bias row per corner.
     - Not built yet: the study's table and the f_low_spread stretch row of the bias block will
       cover it (fesgate:bias8).
   * - X1
     - high
     - The tile bench holds the gain i_fs / iref (3,875 within 3 %), bias8 gets an iref accuracy
       row of its own, and the enable's lead is sized at the lowest iref that bias8 delivers.
     - Not built yet: the tile's stim_gain row and bias8's iref row will cover it (fesgate:stim
       and fesgate:bias8).
   * - X2
     - high
     - The locked full_scale_mc row holds every one of 40 samples at tt_27 within 3 %, step 5 of
       the stimulator's sizing sizes the mirror's gate area for a sigma near 1 %, and the
       enable's lead follows that mirror's wake-up.
     - Not built yet: full_scale_mc and the rise_time row at the slowest corner will cover it
       (fesgate:stim).
   * - X3
     - medium
     - Step 5 of the stimulator's sizing cascodes the mirror's copy or holds its V_SD at the
       diode's, and the cascode's bias node counts in the wake-up time.
     - Not built yet: full_scale at the eleven corners will cover it (fesgate:stim).
   * - Y1
     - high
     - The locked row powerup_level holds each iref at the end of bias8's power-up transient within
       20 to 30 nA, and startup_us is printed only when every end current lies there.
     - Not built yet: powerup_level and the fault that removes the start-up circuit will cover it
       (fesgate:bias8).
   * - Y2
     - high
     - Every channel instance of a tile deck carries its own line of MN2's p-well junction, and
       bias8's signoff file carries the amplifier's gmin and junction card, with the channel rows
       also at the five hot corners with the junction at three times its card.
     - Not built yet: a test that counts the junction lines of the tile decks, and the channel rows
       at those corners, will cover it (fesgate:bias8).
   * - Y3
     - high
     - The tile's ac and thd decks hold one extracted channel with the other seven as their load on
       vb, and only the op and crosstalk decks hold all eight.
     - Not built yet: the 2-core CI time of the bias block's issues against the Budgets will cover
       it (fesgate:bias8).
   * - Y4
     - medium
     - bias8's sinks and their diode are cascoded alike, the cascode's gate bias is shown inside
       1.2 V at fs_m20, and the bench holds the sinks' drains at 3.5 and 4.7 V.
     - Not built yet: the iref and iref_mc rows at both drain voltages will cover it
       (fesgate:bias8).
   * - Y5
     - medium
     - vb_hot_mc judges the mean of V_B over 40 samples plus three sigmas against the 68 mV
       limit, and vb_hot holds the nominal at the nine 85 C corners.
     - Not built yet: the vb_hot and vb_hot_mc rows, locked in the bias block's specification,
       will cover it (fesgate:bias8).
   * - make
     - high
     - ``make`` on a fresh clone ran signoff before the sizing that the rebuilt check reads, and
       ended SIGNOFF FAIL. The signoff target now runs the sizing, views, layout, guard-ring check
       and junction check first.
     - ``make`` on a fresh clone with no lock of the specification beside it, run before the
       closing note of the junction change.
