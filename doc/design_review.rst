Design review of the column plan
================================

The plan was reviewed before design work by reviewers who had only the requirements and
the plan. Findings R1 to R9 come from that review. S1 to S3 come from a second reading of
the plan and the specification, in which nothing was simulated. Each finding names the
test or run that covers it. Figures are from the schematic; the run that made each one is
named in the README's table of results.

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
     - open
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
     - met in the hold bench (0.197 mV), open in calibration at fast_hot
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
     - open at fast_hot
   * - S1
     - The parasitic capacitance of hs is charged to the signal level, so a trim found at
       one supply leaves an offset at another.
     - medium
     - The parasitic of hs proved small. The switch that returns br to vref was the
       cause, because its channel charge reaches the island and grows with the supply,
       and it was shrunk to the size of the island switches.
     - ``supply_step`` bench: trims at 1.08 V and reads after a step to 1.32 V, held to
       2 mV as a row of the project's own.
     - fixed
   * - S2
     - Calibration can finish before the bias has started and keep a wrong code.
     - medium
     - The datasheet requires rst_n low for at least 20 us after the supply is valid.
     - ``cal_ramp`` bench, a make target because it is too long for CI: supply ramp,
       rst_n released 20 us later, held to 2 mV as a row of the project's own.
     - open
   * - S3
     - Whether ``line`` acts on its level or its edge was undefined, so a long line sync
       would read many lines.
     - medium
     - A line starts on a rising edge of ``line`` after a two-stage synchroniser; edges
       while busy are dropped, and a level held through reset is no edge.
     - ``logic`` bench: a one-cycle pulse, a 500-cycle pulse, a pulse spanning the end of
       busy and a level held through reset each read exactly one line or none.
     - fixed
