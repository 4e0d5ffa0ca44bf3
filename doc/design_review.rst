Second review of the plan: cases that held
==========================================

Cases of issue 7 ("Cases from a second review of the plan"), each checked against the plan
(architecture sections 2.1, 2.3, 5.2, 6) and, where a built cell bears on it, a simulation. The
first review's findings and the tests that cover them are in ``docs/review.md``.

.. list-table::
   :header-rows: 1

   * - case
     - held for the plan?
     - what shows it
     - status
     - own row (signoff/sh_pair.toml)
   * - 1: OTA offset in the held values; held runs without mismatch
     - yes
     - dp_n as drawn has an offset sigma of 2.25 mV (300 samples, run D of
       docs/dp-hand-calc.md), so the input pair alone gives about 7 mV at 3 sigma against a
       3 mV row; the OTA and the held bench are not built, so the held error itself is not
       simulated yet
     - still open, listed
     - held_error_i_mismatch, held_error_q_mismatch
   * - 2: FRAME marks I sample 0 but the Q value of the previous frame
     - yes
     - read from the plan's read instants: y_Q(0) is read at the end of phi1 of period 1, when
       FRAME (high in period 0) is low; no circuit exists to simulate
     - not built yet, listed
     - frame_slip

Case 1. The flip-around I stage passes the OTA's input offset to its output once; the Q
charge-transfer stage passes Vos (1 + Cs/Ch), twice that with Cs = Ch. The locked held rows run
at the six corners without mismatch, where the offset is near zero, so they cannot see it. The
project adds the same 3 mV rows over 30 fixed-seed mismatch samples. Rule for ota_core and
sh_pair: store the offset at the OTA's inputs (I refreshed in phi1, Q in phi2r), or size the
input pair and loads to a 3-sigma offset under 1.5 mV, which would take about 20 times dp_n's
gate area.

Case 2. With FRAME high during period 0, the I output read at the end of phi2 of period 0 is
y_I(0), but the Q output read at that edge is y_Q(3) of the previous frame; a decimator aligning
both on FRAME pairs Q one sample late. Rule for the controller and the benches: the controller's
description names the CLK edge that reads each output and the I and Q samples that FRAME marks
there, and the spectrum bench aligns its samples on FRAME alone. The own row frame_slip counts
the samples between that alignment and y_Q(n) of the architecture's table; it must be zero.
