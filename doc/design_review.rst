Design review findings
======================

We keep here every failing case found in review of the plan, with its severity, the fix or the
reason for none, and the test or run that covers it. R1 to R10 come from "Design review of the
fesgate plan". S1 to S3 come from "Cases from a second review of the plan", which was found by
reading alone. W1 and W2 come from the review of the first block and its bias solver. Where a
part is not built yet, the row says which part will carry the test, and the case stands in
signoff/pending.

The runs named S2, S3 and W1 are decks in doc/runs, run with ``ngspice -b`` from that folder.

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 46

   * - Case
     - Severity
     - Fix
     - Covered by
   * - R1
     - high
     - MP2 is long (2 um in the starting sizes). Sizing step 3 lengthens MP2, and MN2 if needed,
       until its channel current is at most a tenth of MN3's at every corner.
     - The bias row, measured on the extracted netlist at all eleven corners by signoff. The
       sizing test of the 0.1 ratio comes with sizing step 3, which is not built yet.
   * - R2
     - high
     - Start-up time is a stretch row and constrains no sizing step. The startup testbench stops
       after a count of time constants from the predicted f_L. V_B stays a fixed voltage.
     - The startup testbench (bin/startup, run by signoff at every corner on the RC-extracted
       netlist, with the pieces of node in joined as W1 says) stops after 200 time constants of
       its own predicted f_L. In the signoff run of
       the committed sizes with parasitics "rc", startup_match was met at all eleven corners, at
       most 0.63 mV at tt_m20, and the stretch row startup_time missed with 1168 ms at ss_m20,
       which stands in signoff/pending. The rival replica bias is not built yet.
   * - R3
     - high
     - The thd testbench measures its own corner's gain first and sets the source for 100 to
       105 mVpp before the THD run.
     - Not built yet. thd_level stands in signoff/pending until the thd testbench is written.
   * - R4
     - high
     - Sizing step 4 feeds its f_L ceiling back into step 3, at most three times.
     - Not built yet. The starting sizes give an estimated f_L of about 5 kHz at ff_85
       (designs/pfga_spike/sizing.md), and f_low stands in signoff/pending.
   * - R5
     - high
     - One ngspice process per corner and step, with sweeps looped inside .control.
     - ``make bench`` prints the ngspice process count and wall time of sizing step 1 with one
       worker and with all of them. Steps 2 to 4 are not built yet, so the whole sizing budget is
       not measured.
   * - R6
     - high
     - The LFP specification has the band 20 Hz to 300 Hz.
     - The locked pfga_lfp limits. The LFP design is not built yet and stands in signoff/pending.
   * - R7
     - medium
     - The LFP variant is laid out with the same generator after its schematic-level issue.
     - Not built yet. A signoff run of pfga_lfp with its layout will cover it.
   * - R8
     - medium
     - f_L is predicted from small-signal conductances at the solved point, with in and out
       forced and node in as the circuit's reference (see W1), since 1 mV DC steps cannot
       resolve them on an RC-extracted netlist.
     - The startup testbench already predicts f_L this way to set its stop time (146.9 Hz at
       tt_27 and 4.0 kHz at ff_85 in the signoff run of the committed sizes). Test vtc-10 holds
       its small-signal conductances to central differences of 0.1 mV in DC runs at tt_27 and
       fs_m20 within 1 %; they agreed to five digits in the run of this change. The comparison
       with .ac, f_low_prediction, stands in signoff/pending until the ac testbench exists.
   * - R9
     - medium
     - sizing.md will predict the shift of a halved MN1 at each corner against the bias margin.
       The design is never weakened to catch the fault.
     - sizing.md lists, from sizing step 2, the shift of a halved MN1 at each corner against its
       margin: +19.5 to +42.1 mV against 75.1 to 148.5 mV, so the design absorbs it. The fault
       nmos_half_width is planted in every signoff run. In the run of the committed sizes with
       parasitics "rc" it moved the worst bias from 75.0 to 105.6 mV at fs_m20 and was not
       caught, and it stands in signoff/pending as a listed miss.
   * - R10
     - medium
     - Every deck runs with gmin=1e-15 through signoff's [spice] options. Where gmin/10 moves the
       bias by 1 mV or more, gmin is lowered for all testbenches.
     - gmin=1e-15 is set in signoff/pfga_spike.toml and used by the op runs. tests/gmin.test runs
       the schematic-level bias at all eleven corners with gmin at 1e-15 and 1e-16 and fails a
       corner that moves by 1 mV or more. It also checks that gmin at 1e-12 moves the ss_m20 bias
       by more than 100 mV, so that the option is seen to take hold. With the starting sizes the
       largest shift in that test was 0.29 mV, at fs_m20.
   * - S1
     - high
     - The op testbench cannot see the capacitors, since they are open at DC, so a capacitor
       crossing run on op alone always passes. The crossings must run ac and thd as well, and
       step 4 must choose C_IN so that both pass there. No run was made for this case, because
       the .op result does not depend on any capacitor value.
     - Not built yet. The rule stands in the step 4 and crossing rows of signoff/pending.
   * - S2
     - high
     - MN3 is in weak inversion, so a threshold shift moves its current, f_L and THD
       exponentially. In mn3_gate_shift.sp a gate 15 mV above 0.12 V raised the MN3 current at
       ff_85 from 0.270 nA to 0.390 nA, 1.45 times, as the case states. ac and thd must run with
       mismatch samples at the worst hot corner, and step 4 must meet f_L and THD at 3 sigma.
     - Not built yet. The rule stands in the step 4 and mismatch rows of signoff/pending.
   * - S3
     - high
     - Vout follows V_B, so taking the lowest V_B in step 3 pushes the bias to its limit. In
       vb_moves_bias.sp, with the starting sizes at schematic level, Vout at sf_85 fell from
       534 mV to 494 mV and 455 mV as V_B went from 0.12 V to 0.08 V and 0.04 V, close to
       1 mV for each mV. Step 3 must take the highest V_B that meets the f_L ceiling and weak
       inversion, re-solve MN1's width there and finish on the centred bias.
     - Not built yet. The rule stands in the step 3 row of signoff/pending.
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
       V_B of 0.12 V, 0.02 V (tests/cases/sizing_vb_low.tcl) and 0 V, where MN3 is off and the
       point is A and B of step 2, and holds each to a closed-loop .op within 5 mV. In the run
       of this change the largest difference was 0.158 mV (Vout at ss_m20, V_B = 0). vtc-9 does
       the same on the RC-extracted fixture at tt_27 and fs_m20: 0.003 mV from the .op of the
       joined netlist and from the op testbench, against 5.1 mV in Vout at fs_m20 from a plain
       .op with the wiring of in kept. In the signoff run of the committed sizes the op
       testbench and the startup testbench's solved point agree within 0.005 mV in Vout at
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
     - The planted fault stale_sizing commits mn1_w = 4.0, which step 2 does not choose, and
       reruns ``make size``. In the signoff run of this change it was caught by the rebuilt
       check with "designs/pfga_spike/sizing.tcl: differs from build/pfga_spike/size/sizing.tcl".
       Test sizing-2.3 shows that ``fesgate views`` leaves the design folder as it was.
