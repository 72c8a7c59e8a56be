Second review of the plan: cases
================================

The cases of the second review of the plan (filed as an issue, found by reading; nothing was
simulated by the reviewer). Each case that held for the plan is entered here in short, with what the
project does about it and its state. States: fixed, already handled, not built yet (the rule is in
the plan below and the case is on ``signoff/pending``), still open (listed), wrong.

.. list-table::
   :header-rows: 1
   :widths: 4 30 40 12

   * - #
     - case, in short
     - what the project does
     - state
   * - 1
     - Lock stays high while the loop slips at a large frequency error: with the reference stepped
       from 100 to 80 MHz the detector sees a beat, its decisions average to zero, both lock tests
       pass, and the sequencer, which restarts only on loss of lock, never reaches CAL_FAIL.
     - Rule for lock_detect and seq (not built yet): lock also needs the divider count of a short
       reference window (freq_count) within a tolerance of its target; a miss drops lock and restarts
       the band search, so a reference too slow for any band ends in CAL_FAIL. The logic bench's case
       is a reference step from 100 to 80 MHz while locked, not only a slow reference from reset.
     - not built yet (pending ``review2_lock_on_count``)
   * - 2
     - The transistor loop run passes with the integral path's sign inverted: the tracking gear moves
       the code by under one LSB in 150 cycles, which the proportional path hides inside the 5 ps
       settling band.
     - A project row, ``integral_sign`` (bench ``sign``: ``model/run.py sign``): two transistor-loop
       runs at tt in the acquisition gear (Ki = 2^-2), the code preset 8 LSB above and below the
       estimated locked code, 70 reference cycles each. With the right sign both codes walk to the
       lock point between them and the 16 LSB gap closes; with the detector's sense inverted against
       the RTL's they part. Limit: at least 75 % of the gap closed. In the whole run
       (``make test`` on a clean clone, tt, divide by 32) the up run walked from 141.1 to 125.1 and
       the down run held near 124.6: 85.9 % of the gap closed, so the sign is right; but the run
       stopped on its own exactness check (the code left the window of the reduced fine bank,
       because the loop locks about 12 LSB below the open-loop estimate), so the row has no figure
       yet and is listed. The planted bug that inverts the sense is not run yet (pending
       ``integral_sign_fault``).
     - still open (row ``integral_sign`` listed on ``signoff/pending``)
   * - 3
     - Temperature drift in normal use spends the two band hops and ends in CAL_FAIL, because the
       plan never clears the hop count.
     - Rule for the integral path's band hop (not built in this issue: integral.sv has no hop yet):
       the hop count clears once lock has been regained and held for 1024 logic cycles (20 us), so the
       limit of two hops applies to one acquisition. Its logic-bench case drifts the VCO table back and
       forth across a band edge more than three times while locked and expects no CAL_FAIL.
     - not built yet (pending ``review2_hop_count_clear``)
   * - 4
     - The monitor count read over APB can be wildly wrong at 4095/4096: the binary word crosses into
       pclk through per-bit synchronisers, so a read during the update can mix old and new bits
       (0x0000 or 0x1FFF from a locked loop).
     - Rule for regs (not built yet): each result is held steady in clk_log and sent with a toggle;
       the pclk side copies the whole word only after the synchronised toggle arrives (the
       architecture's toggle handshake, used for reads too). The crossing is listed with that scheme.
     - not built yet (pending ``review2_count_read_handshake``)
