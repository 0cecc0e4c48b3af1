Design review of the column plan
================================

The plan was reviewed before design work by reviewers who had only the requirements and
the plan. Findings R1 to R9 come from that review. S1 to S3 come from a second reading of
the plan and the specification, in which nothing was simulated. Findings numbered F come
from simulation runs of the schematic across corners and crossings. Findings numbered V come
from an independent review of the changed OTA, reader, half-step network, cmp flip-flop and
pixel select against the specification. Findings numbered W come from a review of the
landed column (a CI run, runs at further crossings, the netlists and logs read as a designer
would), and N1 to N5 from the review of the plan beyond the specification. Each finding names the
test or run that covers it.
Figures are from the schematic, with the drawn sampler extracted where a whole-column bench
made them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 22 8

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - A 0.13 um row select saturates near the reset level and clamps the column, so the
       pixel gain falls to 0.2 to 0.5.
     - high
     - Long-channel, low-threshold select at least as wide as the follower, in triode.
     - ``pixel`` bench (d(col)/d(sn) at both ends of the swing, three corners); ``line``
       and ``inl`` rows.
     - met
   * - R2
     - Minimum-length transmission gates on nodes between 0.35 and 0.75 V are 20 to
       90 kOhm at slow_cold and put a pole in the loop.
     - high
     - Long-channel, low-threshold transmission gates under 2 kOhm at slow_cold.
     - ``switches`` bench (on-resistance sweep at slow_cold); ``loop`` and ``settle`` at
       slow_cold.
     - met
   * - R3
     - Three cycles a bit cannot resolve half a trim step after an opposite decision.
     - high
     - One equalized cycle at the start of every bit. Four cycles a bit left the
       downward decision at 301 to 355 ns, so a bit now has five cycles.
     - ``compare`` bench at slow_cold (time to a valid cmp after an opposite decision);
       ``cal`` rows.
     - met: 77 ns at slow_cold against 350 ns in the CI run (F3, F4)
   * - R4
     - The first line after calibration has no reset sample.
     - high
     - Calibration ends like a line, with reset released and a fresh shr; valid only after
       a fresh shr.
     - ``logic`` bench asserts that every valid follows an shr taken since the last reset
       release; ``cal`` reads the first line after ready at every corner.
     - met
   * - R5
     - The floating summing node leaks during the search at 85 C.
     - medium
     - az is a T switch with its middle node at vref while open.
     - ``hold`` bench at fast_hot (drift of x over the search); ``cal`` at fast_hot.
     - met: 0.190 mV in the hold bench and 0.32 mV after trim at fast_hot in the CI run (F3)
   * - R6
     - Reset switch leakage bends the photoresponse at fast_hot.
     - medium
     - Thick-oxide reset switch; linearity judged against the measured sense-node
       difference.
     - ``pixel`` bench (reset leakage at fast_hot); ``inl`` at fast_hot.
     - met
   * - R7
     - Whole-column runs with the controller in transistors overrun CI.
     - medium
     - Controller event-driven through d_cosim in the whole-column benches, one
       calibration in transistors at tt.
     - Every bench prints ``cpu_s``; ``cal_gates`` at tt.
     - met
   * - R8
     - Summing-node reset noise was under-budgeted.
     - low
     - 1.5 pF hold and feedback capacitors.
     - ``noise`` bench prints each term beside the total.
     - met, stretch row open
   * - R9
     - The least trim step sits at the smallest MIM and the comparator threshold adds to
       the residual.
     - low
     - 8 bits of about 0.57 mV at the output.
     - ``cal`` prints the final code and the trimmed offset in every run.
     - open, see F3
   * - S1
     - The parasitic capacitance of hs is charged to the signal level, so a trim found at
       one supply leaves an offset at another.
     - medium
     - On the schematic the parasitic of hs proved small, and the switch that returns br
       to vref was the cause, because its channel charge reaches the island and grows with
       the supply. It was shrunk to the size of the island switches. The drawn sampler
       brought the case back: hs carries 43.6 fF to fixed nodes onto x at transfer against
       6.5 fF from hr to br, and the bench read -5.19 mV. A 36.8 fF capacitor from hr to br
       in the sampler now matches the two loads.
     - ``supply_step`` bench: trims at 1.08 V and reads after a step to 1.32 V, held to
       2 mV as a row of the project's own; extraction of the sampler for the loads.
     - fixed: +1.11 mV at slow_cold with the sampler extracted
   * - S2
     - Calibration can finish before the bias has started and keep a wrong code.
     - medium
     - The datasheet requires rst_n low for at least 20 us after the supply is valid.
     - ``cal_ramp`` bench, a make target because it is too long for CI: supply ramp,
       rst_n released 20 us later, held to 2 mV as a row of the project's own.
     - met as a record: 0.048 mV at tt, code 130, in 246.8 CPU s, once the bench photodiode
       lost the current step that stalled the ramp
   * - S3
     - Whether ``line`` acts on its level or its edge was undefined, so a long line sync
       would read many lines.
     - medium
     - A line starts on a rising edge of ``line`` after a two-stage synchroniser; edges
       while busy are dropped, and a level held through reset is no edge.
     - ``logic`` bench: a one-cycle pulse, a 500-cycle pulse, a pulse spanning the end of
       busy and a level held through reset each read exactly one line or none.
     - fixed
   * - F1
     - The worst readout noise (437 uV at slow_cold and 85 C) came from an operating point
       that ngspice reached only by its transient fallback, and the whole-column benches fell
       back too. Where it did converge, the 1 TOhm path on the floating summing node held
       the OTA at a rail, so the 115 uV readout term at tt was no figure either.
     - high
     - ``noise`` closes the summing node through 100 MOhm (noisy=0), and the column
       benches tie both hold plates to vref through 1 TOhm (noisy=0). Noise at 85 C, all
       terms with a biased OTA: 417 / 420 / 418 uV at tt / slow_cold / fast_hot, readout
       term 297 to 322 uV (schematic, ``signoff sim`` of ``noise``).
     - ``noise`` at the three corners and at ss 1.08 V 85 C, ff 1.08 V -20 C and ff 1.08 V
       85 C, with no fallback in any log. ``line``, ``inl`` and ``cal`` at three corners,
       ``settle`` and ``supply_step`` at slow_cold, also without it.
     - fixed; the aim of 405 uV is missed, because the OTA's readout and reset terms alone
       give about 390 uV
   * - F2
     - Linearity read 0.47 to 0.62 % on a 33-level ramp. The NMOS row select between the
       follower and the column ran near weak inversion at the reset level and bent the gain
       (0.81 there against 0.85 at the signal end).
     - high
     - NMOS select (W=200u L=1u, weak inversion) between vdd and the follower's drain, so
       the column follows the follower's source. Gain 0.839 to 0.843 at the reset end and
       0.847 to 0.850 at the signal end. ``inl`` has 17 levels, 1/32 of full scale apart in
       the first and last eighths, and reads 0.058 / 0.054 / 0.120 % at tt / slow_cold /
       fast_hot (sampler extracted, the rest schematic, ``signoff sim`` of ``inl``).
     - ``pixel`` bench at three corners; ``inl`` at three corners.
     - fixed
   * - F3
     - The trimmed offset is systematic at fast_hot: +2.63 mV nominal and +1.35 to
       +2.85 mV in every mismatch sample. The NAND reader switched 0.15 to 0.25 V above the
       closed-loop zero with an open-loop gain of 60 dB, the search residual lay up to one
       step on one side, and x drifts during the search.
     - high
     - Cascoded OTA at 75 to 84 dB, auto-zeroed reader that switches at out's az level,
       driver matched to the mirror load so that eq leaves out near that level, and a
       half-step offset of compare mode so that the residual lies within half a step
       either way.
     - ``ota`` gain at least 70 dB and ``compare`` decision point within a quarter step,
       both own rows at three corners; ``cal`` at three corners and mismatch samples at
       fast_hot. Schematic (tt, slow_cold, fast_hot): gain 80.8, 83.8 and 75.3 dB;
       decision point +0.125, -0.375 steps and no figure; trimmed offset -0.06, -0.36
       and +0.70 mV; three mismatch samples at fast_hot +0.20 to +1.33 mV.
     - fixed: gain 73.6 dB worst; decision point +0.125, -0.125 and -0.125 steps; offset
       0.05, 0.18 and 0.32 mV, and 0.02 to 0.72 mV in 30 mismatch samples, with residuals
       from -0.76 to +1.11 steps on both sides (CI run, sampler extracted). The one-sided
       residual came from the hold load mismatch (S1) and the fast_hot decision point from
       the half-step network and the Miller switch (notes on the compare-mode decision).
   * - F4
     - ``cmp`` entered the trial, plate and code flip-flops through eight gates without a
       synchroniser, so an unresolved ``cmp`` at a bit edge could split them. The
       single-threshold bridge hid it from every bench.
     - high
     - ``cmp`` enters one flip-flop on the falling edge in the last cycle of a bit and
       every decision reads that flop. A bit keeps five cycles, calibration 52 cycles.
     - ``logic`` bench: a calibration with ``cmp`` moving on every clock edge checks plates
       against the kept code, 0 failures and 0 unknown outputs on RTL and gates; a test
       requires that ``cmp`` reach exactly one flip-flop of the synthesised netlist; the
       ``cmp`` bridge has a dead band in every whole-column bench.
     - fixed
   * - F5
     - Block benches biased the OTA from an ideal 1 uA, so it ran at the typical current
       at every corner while the bias block gives 0.6 to 1.5 times that.
     - medium
     - ``ota``, ``loop``, ``compare`` and ``hold`` include the bias block with its filter.
     - ``loop`` at three corners (CI run, schematic): worst phase margin 75.1 deg at
       fast_hot, 80.5 at tt, 87.5 at slow_cold; ``settle`` at slow_cold 170 ns with the
       sampler extracted.
     - fixed
   * - F6
     - The reset sample closed 0.5 us after the reset was released, so full scale took sn
       about 0.40 V below its reset level and the column below the range of the switch
       checks. A fixed photocurrent gave a swing that moved with the corner.
     - medium
     - The line holds the reset until shr closes (0.3 us before the reset sample ends).
       Full scale in the benches comes from a probe of the corner's sense-node capacitance
       and dark current, and reads 300.3 to 301.7 mV at the signal sample (``line``,
       schematic). The column spans 0.285 to 0.904 V.
     - ``logic`` bench (0 failures); ``line`` at three corners; ``bootswitch`` over 0.25
       to 1.05 V (at most 1010 Ohm, 1.38 V stress); ``switches`` at slow_cold (1423 Ohm).
     - fixed
   * - F7
     - With ss transistors at 1.08 V and 85 C and bcs passives the readout noise read
       452 uV once its operating point converged (457 uV with the fallback).
     - medium
     - A 1.5 pF column capacitor in ``col_sink`` and a twice-wider nbias filter capacitor
       bring the follower term from 144 to 103 uV. The crossing reads 440 uV (schematic).
     - ``noise`` row of ``signoff/crossings.toml`` at that crossing, ff at 1.08 V (-20 and
       85 C) and ff at 1.32 V and 85 C with wcs passives; ``startup`` (8.1 us at
       slow_cold).
     - fixed: 426 uV at that crossing in the CI run, 24 uV of margin
   * - F8
     - Three slow_cold mismatch samples of ``cal`` timed out after the operating point
       failed, and ``cal_gates`` started from ``uic`` with rst_n released at 2.05 us, before
       the bias had settled (3.6 to 4.7 us), which the datasheet does not allow.
     - medium
     - The floating hold plates get the DC paths of F1, so ``cal`` starts from a converged
       operating point. ``cal_gates`` now holds rst_n low for 20 us, with the clock started
       1 us before it rises, and moved with the supply-ramp run to ``make records``.
     - ``cal`` at slow_cold with 10 samples in CI; ``make records`` (``cal_gates``,
       ``cal_ramp``), whose results are kept in the records of runs outside CI.
     - ``cal`` finishes at every corner and sample in CI; ``cal_gates`` met (0.011 mV at tt
       in 58.6 CPU minutes); ``cal_ramp`` met (0.048 mV at tt in 246.8 CPU s)
   * - V1
     - The OTA's first stage was doubled with its input pair 80u/1u for noise. The gate
       current of the inverting input onto the floating summing node doubled with its area
       (160 pA at fast_hot), and ``hold`` read 0.239 mV against 0.2 mV.
     - high
     - Input pair 40u/0.5u, 20 um2 of gate on x, at twice the first cut's current.
       ``hold`` reads 0.189 mV at fast_hot, ``noise`` 395 / 402 / 395 uV at tt /
       slow_cold / fast_hot (schematic, ``signoff sim``).
     - ``hold`` at fast_hot; ``noise`` at three corners; ``cal`` with mismatch samples.
     - fixed
   * - V2
     - The half-step network's middle node was reset by a thin-oxide NMOS whose 0.2 nA off
       current at fast_hot drained the half step within 4 us, so the late bits were
       one-sided again. Its plate also started to move before the reset had opened.
     - high
     - Thick-oxide reset (sg13_hv_nmos) and the plate switched by cal delayed through two
       inverters. ``cal`` reads 0.92 / 0.49 / 0.14 mV at tt / slow_cold / fast_hot
       (residual -1.42, -0.75 and -0.21 steps).
     - ``cal`` at three corners; ``compare`` decision point. A bench that holds compare
       mode for 4 us and reads the half step at its start and end was not built.
     - fixed in the circuit; its own bench open
   * - V3
     - The ``ota`` bench closed its DC loop through 1 GOhm, which also carried the input
       gate current, so at fast_hot out rested at 0.39 V instead of 0.55 V and the gain
       was measured near the az level.
     - low
     - The loop closes through 10 MOhm (noisy=0), and the gain is printed only when out
       lies within 10 mV of 0.55 V. out rests at 0.549 to 0.550 V.
     - ``ota`` at three corners; a copy with the shift moved to 0.3 V prints no gain.
     - fixed
   * - N1
     - A switch that takes a CF unit off the summing node adds its gate current to x, and
       three of them would take the drift of x in compare mode at fast_hot from 0.190 to
       about 0.4 mV.
     - high
     - Every CF unit's plate on x is wired to x. Only the other plate moves, between out and
       vref. No new device touches x. Compare mode puts every unit on vref in every mode, so
       the drift does not depend on the gain.
     - ``hold`` at fast_hot (``summing_node_hold``), with 100 fF of wire on x.
     - met: 0.185 mV
   * - N2
     - The ``line`` bench runs the controller event-driven, so its 154 uA at tt had none of
       the controller's current at 10 MHz.
     - high
     - The supply row reads the bench ``supply``: the transistors' mean current plus the
       Liberty power of the routed controller with the run's own switching activity and
       SPEF. The first figure, 207.3 uA, missed the row. A clock tree of sg13g2_buf_2 in
       place of sg13g2_buf_8 and the binary state code bring it to 191.5 uA (38.8 uA in
       the controller). With the gain mode's five flops and the noise work, which spent no
       current, it reads 195.0 uA (43.0 uA in the controller).
     - ``supply`` at tt (``supply_current``); ``tests/test_supply.py``.
     - met
   * - N3
     - At gains 2 and 4 one or two units would bridge the az switch, and the idle units on x
       would grow the noise frozen there.
     - high
     - Every unit's plate is on out while az is high in every mode. The idle units move to
       vref on the falling edge with xfer, once az is open (note on the CF unit switch
       charge). The ``noise`` bench counts everything on x to fixed nodes in the island
       term and reads the readout at each gain. With all units on out in az, the charge
       frozen on x and its share at the pixel node do not change with the gain.
     - ``loop`` with transfer copies at gains 2 and 4 (the locked stability row reads the
       worst of all four); ``noise`` at each gain (own rows).
     - met: 68.6 deg worst (az, fast_hot), 93.8 deg worst at gains 2 and 4; 248 and 221 uV
       worst at gains 2 and 4
   * - N4
     - The half step on x is a ratio against the floating node half_mid, and each fF of
       route there moves the decision point by about 0.035 steps.
     - medium
     - Drawn, half_mid carries 5.9 fF (4.3 fF to vss), so the network's second vss unit
       was taken out and the wiring stands for it. The drawn amplifier first moved the
       decision point by about 1.5 steps, through the slow xfer_b that let br tie x to
       vref at transfer; xfer's inverter was widened, and the bench's copies now have the
       column's own drivers (note "Compare decision point with the drawn amplifier").
     - ``compare_decision_point`` at every corner with the sampler, cds_amp and trim
       array extracted; ``half_step`` on the drawn cds_amp (``signoff/cds_amp.toml``).
     - met: +0.125 / -0.125 / +0.125 steps (CI run on 690117f); half step 0.556 / 0.562 /
       0.545 steps of the schematic's trim unit
   * - N5
     - The noise budget had no room for the corners, and the schematic carried 15 fF on x
       where a shielded route through the arrays extracts over 100 fF.
     - medium
     - x carries 100 fF in every bench, from a floorplan of the CF and trim arrays
       (``sizing/summing_node_wire.py``, 101.5 fF). The noise sizes were set at the worst
       crossing (note on the readout noise to the stretch target).
     - ``noise`` at three corners and in ``signoff/crossings.toml`` at four crossings, with
       a stretch row there.
     - met at 300 uV: 298 uV worst (ss, 1.08 V, 85 C, fast passives); the aim of 270 uV
       is missed
   * - W1
     - The column benches simulated Yosys's netlist while the flow routed its own synthesis
       of the RTL, so the slack figures were of another design.
     - medium
     - The flow routes the project's synthesis (``SYNTH_NETLIST_FILES``), and the benches,
       the logic bench and the records simulate the routed netlist. The ``flow`` bench fails
       unless its routed netlist equals the simulated one.
     - ``flow`` in CI; ``logic`` on the routed gates.
     - fixed
   * - W2
     - rst_n was released into the state flops without a synchroniser, behind a false path
       that also dropped recovery and removal.
     - medium
     - A two-flop reset synchroniser (asynchronous assert, release on the clock). Only its
       two flops keep the false path. Calibration takes 54 cycles.
     - ``flow`` (recovery 48.9 ns and removal 0.25 ns worst); ``cal`` (``calibration_cycles``);
       ``logic``.
     - fixed
   * - W3
     - ``cal`` with mismatch at ss, 1.08 V, 85 C and wcs passives: samples 770003 and 770005
       failed every operating-point method and ran past 30 minutes from the transient start.
     - medium
     - The bench photodiode's reverse current stepped by 37 pA (170 pA at 85 C) at 3 n Vt,
       where ngspice starts the kit junction's breakdown term. Its junction is now the
       kit's diodes without that term plus a smooth source of the same current. The
       summing node x is held at vref by ``.ic`` while the operating point is solved.
     - ``make records-crossing`` (five samples, all converged by the first method, at most
       0.586 mV after trim).
     - fixed
   * - W4
     - ``cal_ramp`` never finished (stopped at 13, 21, 60 and 90 CPU minutes).
     - medium
     - The run stalled at 1.026 us on the same photodiode step, with the supply at 0.615 V.
       Fixed with W3.
     - ``make records`` (``cal_ramp``).
     - fixed: 0.048 mV at tt
   * - W5
     - The sigma of the offset before trim rose from 4.45 to 7.61 mV with the hold matching
       capacitor and the half-step network, without a cause.
     - low
     - The added capacitor moved the order of the mismatch draws. 40 samples of each
       version read the same sigma (7.11 and 7.13 mV at the output), and the OTA's input
       pair makes the whole spread. The trim covers 10.2 to 11.5 sigma at every corner.
     - ``make records-offset-spread`` (100 samples a corner, one failed run recorded).
     - no circuit change
   * - W6
     - A column with its two upper trim bits swapped passed every row, because mismatch
       never set bit 6 or cleared bit 7.
     - medium
     - Bench ``cal_range``: a bench charge of 100 trim steps either way on x, stepped with
       xfer, as an own row at tt. A copy with the bits swapped fails it with 22.4 and
       25.3 mV.
     - ``cal_range`` (``offset_after_trim_range_ends``).
     - met: 0.15 and 0.12 mV
   * - W7
     - Removing the az T switch's middle-node reset ``xazr`` moved neither ``hold`` nor
       the offset at fast_hot.
     - low
     - Kept. With out at the low rail and no ``xazr`` the middle node falls to 40 mV and x
       drifts -0.09 instead of +0.16 mV over 4 us, and ``cal`` at fast_hot ends one code
       lower.
     - ``hold`` at fast_hot; the runs are in the note on the middle-node reset.
     - kept with its case named
   * - W8
     - The ``sampler`` bench was never run, because no row read it.
     - low
     - Own row ``hold_droop``: a held sample within 0.5 mV over 100 us at every corner.
     - ``sampler`` at three corners.
     - met: -0.081 mV worst
   * - W9
     - ``model/bench.py`` and ``model/records.py`` imported each other, and the model's
       parameter reader counted names, so a repeated line could hide a missing one.
     - low
     - The shared full-scale functions moved into ``model/bench.py``. The reader counts
       each name and stops on a missing, repeated or unknown one.
     - ``tests/test_model_bench.py`` with a file that lacks one name and repeats another.
     - fixed
   * - W10
     - The settling figure of 199 ns did not name gain 1, the only gain that settles within
       250 ns. A bench comment understated the dark current's shot noise on sn.
     - low
     - Gain 1 named, and the false figure withdrawn.
     - none, documents only
     - fixed
