Design review
=============

The plan was reviewed before design work by readers who had only the requirements and the
plan, each working concrete cases through it. The table keeps every finding, what was changed,
and the test or run that covers it. Where that test belongs to a part that is not built yet, the
row says so, and the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - EARLY taken as tap 16 sampled on tap 15 never asserts, so LOCK can set with tap 16 up
       to 292 ps early at 1.6 GHz.
     - high
     - EARLY is tap 17 (load cell) sampled on tap 0, high for D < 16T/17. The lock window is
       -T/17 to +T/15.
     - ``make sampler-bench`` (tap 16 swept over T +- T/2). The logic case at D = 0.9T comes
       with the logic.
   * - R2
     - A PFD of kit flops overlaps UP and DN for 62 ps at tt and up to 90 ps at ss, which is
       3 to 4.5 ps of static error at 5 % pump mismatch.
     - high
     - Transistor-level PFD flops with a reset path under 30 ps at ss.
     - ``make pfd-bench`` (least UP/DN width per corner); ``static_error`` row of the loop bench.
   * - R3
     - With the window at 0.20 to 0.43 V the pump leaves saturation at ss, and DN loses 6 % at
       VLO.
     - high
     - The window is set by the pump's saturated range at ss, about 0.42 VDD to 0.58 VDD.
     - ``make cp-bench`` (I_up - I_dn and clamp error against VC at tt and ss). Loop runs at ss
       with the band forced to each window end come with the corners.
   * - R4
     - The PFD on raw taps and the sampler clocks on P0 load cell 16 and phase 0 15 to 19 %
       more than the others.
     - medium
     - Every tap drives the next cell, one phase buffer and one detector buffer. The detector
       buffers of tap 0 and tap 16 carry equal loads, with dummy pins.
     - ``spice/line.spice`` and ``spice/dll_core.spice`` by construction. The spacing bench is
       not built yet.
   * - R5
     - EN released 0 to 78 ps after tap 0 at D = 9T/8 pairs the wrong edges and sends 547 ps DN
       pulses.
     - high
     - EN is retimed in the PFD on a falling input edge, and the model starts from the same
       pairing.
     - ``make en-release-bench`` (release swept over one period at D = 7T/8 and 9T/8). The
       agreement rows come with the model.
   * - R6
     - For 8T/3 < D < 3T the old code raised BLKUP and BLKDN together and froze VC.
     - high
     - BLKUP = not(S4 + S6) not S8 not S12, BLKDN = S4 + S6 + S8 not S12. The search reads S4,
       S6 or S8 as too slow.
     - ``make sampler-bench`` (D = 2.8T). The logic case with a band-4 probe at 2.1T comes with
       the logic.
   * - R7
     - The bandwidth budget ignored sampling and the spread of the bias resistor: 77 MHz at
       1.0 GHz.
     - high
     - Budget on the sampled loop, Icp s / (2 pi C_LF) from 15.5 to 50 MHz.
     - ``make bias-bench`` prints Icp/C_LF over corners. The bandwidth rows come with the model.
   * - R8
     - 136 real kit flops make the line and spacing benches cost 175 to 440 CPU-minutes.
     - medium
     - One real flop and a fitted capacitor for the other seven per phase buffer; the whole
       loop uses the fitted capacitor alone.
     - ``benches/buffers.py`` fit; the README's run-time table. The full-flop line target is
       not built yet.
   * - R9
     - With 2-fin switches and 3-fin buffer inputs the worst spacing of 160 draws is 4.3 to
       5.0 ps.
     - medium
     - Starving devices of 36 fins or more, switching devices 6, phase-buffer inputs 8.
     - Sizes in ``cells/delay_cell.sch`` and ``cells/phase_buffer.sch``. The spacing bench is
       not built yet.
   * - R10
     - Range rows taken at VLO and VHI ignore the comparators' offset, so a part can move past
       band 0 in range.
     - medium
     - The usable window is VLO to VHI pulled in by the comparators' 3 sigma offset plus
       kickback.
     - ``make vc-window-bench`` (estimate from the input-pair fins); the line bench measures at
       the pulled-in ends. The comparator mismatch run is not built yet.
   * - R11
     - The floor current rises with temperature, so the slow end of the range is worst at ff and
       105 C.
     - medium
     - Range rows at 0 and 105 C at every corner.
     - ``line`` bench at both temperatures (signoff runs it so).
   * - R12
     - 16-fin pump mirrors at gm/I = 10 /V give 7.5 % sigma of current, 2.25 ps sigma of static
       error.
     - medium
     - Mirrors sized for matching.
     - Sizes in ``cells/cp.sch``. The model's static error over 10 seeds comes with the model.
   * - S1
     - At 45 % duty S4 rises only at D = 2.2T while S8 falls at 2T, so a band at 2.0T to 2.2T
       reads as fast enough and BLKUP blocks UP.
     - high
     - Q6 is sampled on Q0 as well, and S4 + S6 is used wherever S4 was. The logic requires it
       low for LOCK.
     - ``make sampler-bench`` at 45 and 55 % duty, D = 2.0T to 2.2T. Search cases at 45 and
       55 % duty come with the logic.
   * - S2
     - A 250 MHz reference leaves the range code at 00 after a search that ends in band 7; the
       search restarts for ever and SEARCH_FAIL never rises.
     - high
     - A code still 00 after a search that ended in band 7 sets SEARCH_FAIL instead of
       restarting, whatever drift_en is.
     - The logic bench's 250 MHz case, which comes with the logic.
   * - S3
     - No bench starts the bias from zero current, yet the lock-time budget assumes 0.64 us.
     - medium
     - A start-up bench from the zero-current state at every corner and crossing; the model
       will take the settling time and fail past the logic's wait.
     - ``make bias-bench`` (start-up). Feeding it to the model comes with the model.
