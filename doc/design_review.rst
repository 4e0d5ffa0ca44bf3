Design review of the I/Q sample-and-hold pair
=============================================

Every finding against the plan of ``sh_pair`` and its OTA is in the table below. Findings 1-21
are those of the plan's review, "Design review of the architecture": findings 1-8 from its
section "First round", 9-11 from "The S/H change", 12-14 from "Corrections from a second
simulation", 15-17 from "The S/Hs simulated from the plan's words" and 18-21 from "The changed
section 2.3". The S/H change reworked the fixes of findings 1 and 4, and the table gives each
fix as the plan now stands. Cases 1 and 2 come from a later review of the plan. Cases 3-21 were
found while the cells were built: cases 3-8 with the primitives, case 9 with the A-DQS model,
cases 10-15 with the OTA's schematic, cases 18-21 with its layout, cases 22-26 with the
logic cells and the controller, and case 27 with the OTA clocked by the controller. Case 16 is
the study of finding 14 on the OTA's schematic, and case 17 that of an offset outlier.

No S/H circuit exists yet, so the numbers in the failing cases of findings 1-11 and 18-21 are
the reviews' hand estimates, and those of findings 12-17 come from the review's own
simulations. The numbers of cases 3-26 are simulated or computed by the model. The cells signed
off so far are the primitives in ``signoff/primitives.toml`` (the input pairs dp_n and dp_p, the
cascode mirrors cm_n and cm_p, the capacitor arrays cap_array_sh and cap_cmfb, the sampling
switch tg and the resistors res_bias) and the OTA in ``signoff/ota.toml`` (ota, ota_core, bias_ws
and their device groups, laid out and simulated on their extracted netlist), and the logic cells
in ``signoff/logic.toml``. The controller meets its rows on its schematic in
``signoff/controller.toml``, and its layout is still to come.

The coverage column names the test or run that covers a finding today. Where there is none, it
names the step of the architecture's order of work (section 8) that brings one and the rows of
``signoff/pending`` that keep the finding open until then. ``make test`` fails when a
``signoff run`` exits non-zero, and signoff returns OPEN with exit 0 only while every failing
item is listed in ``signoff/pending``.

Severity is graded on three levels. A high finding lets a specification row pass on a block
that does not meet it, or makes a row impossible to meet as planned. A medium finding breaks
the flow (CI past its time limit) or leaves a check that the specification names unrun, while
the rows themselves stay sound. A low finding is an estimate of the plan that is off without
putting a row at risk.

.. list-table::
   :header-rows: 1
   :widths: 14 30 7 27 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Coverage
   * - 1. Flip-around I S/H moves the OTA's input common mode
     - With the inputs at VCMI (about 1.25 V) and VOCM about 1.7 V, the I OTA's inputs sit about
       0.45 V high in phi2 and the input pair leaves saturation. The OTA passes its own rows,
       but held_error_i, the spectrum rows and thd fail.
     - high
     - The input signals and every idle plate sit at VOCM, so the OTAs' inputs stay at VOCM in
       every phase. The first fix kept VCMI as a bottom-plate reference, and the S/H change
       removed it.
     - None yet. At step 7 ``held`` and ``spectrum`` drive the inputs at VOCM, and an own
       figure shows the held values with the input common mode off by +-100 mV. Open as
       sh_pair:spec:held_error_i, sh_pair:spec:spectrum_match, sh_pair:spec:image_cancel,
       plan/sh_pair:held_cm; the OTA's own row gain_cm_offset is
       met on the extracted netlist at every corner (run sign-off of ``docs/ota.md``). At tt, the dp_n and dp_p gm moves
       under 1 % with the gates at 1.65 V in place of 1.25 V (run E of ``docs/dp-hand-calc.md``).
   * - 2. Identical I and Q stimuli hide an I/Q swap or a wrong decode
     - With xI = xQ, a decoder in which each S/H samples only its own input, or one with I and Q
       exchanged, gives 0.00 dB line error and images at numerical zero. Every row passes on a
       block that does no A-DQS.
     - high
     - ``held`` drives +500 mV on I and -500 mV on Q and counts sign errors (own row, max 0).
       ``spectrum`` adds a quadrature tone at tt.
     - ``tests/test_adqs.py``: with the quadrature tone the comparison fails I and Q swapped
       (331 dB, +331 dBc), each S/H on its own input (6.02 dB, +1.5 dBc) and a sign flipped at
       n = 1, and a test keeps the real-tone case that cannot tell the own-input decoder
       (``docs/adqs-study.md``). The circuit's benches come at step 7; the sign_errors row is in
       ``signoff/sh_pair.toml``. Open as sh_pair:spec:sign_errors, sh_pair:spec:spectrum_match
       and sh_pair:spec:image_cancel.
   * - 3. OTA ``ac`` bench froze the SC-CMFB node
     - The output common mode is then open-loop at DC with a gain of about 3,000-40,000 from the
       tail gate. An error of 0.1 mV in the frozen value puts the outputs 0.3-4 V off with
       devices in triode, and gain, UGF and phase margin are read at a meaningless point.
     - high
     - The ``ac`` bench closes the common-mode loop at DC with an ideal replica into CMFB_TP
       through 1 GH. A clocked ``cmfb`` transient shows that the real SC CMFB reaches the same
       point.
     - ``benches/ac.sp.j2`` closes the loop as planned, and its own row vocm_err holds the
       output common mode within 5 mV (-0.11 mV worst on the schematic). The ``cmfb`` transient
       lets the SC CMFB alone settle the common mode from 100 mV off: its own rows read
       1.07 mV and -0.01 mV at worst (``docs/ota-design.md``). The three rows are
       met on the extracted netlist at every corner (run sign-off of ``docs/ota.md``).
   * - 4. Full-delay Q stage undefined (no Ch reset, no read instant, not ratio-free)
     - Without a Ch reset the stage integrates, y(n) = y(n-1) + (Cs/Ch) x(n), and 500 mV DC
       rails in two samples. Reading y_Q(n+1) as y_Q(n) raises the cancelled lines to about
       -1 dBc.
     - high
     - y_I(n) is read at the end of phi2 of period n and y_Q(n) at the end of phi1 of period
       n+1. The first fix was a Cs-to-Ch charge transfer with a reset phase. The S/H change
       replaced it by the reference's ratio-free Q stage, which needs no reset, so the
       extra_cap_unit fault is now expected to stay uncaught (a few microvolts by hand for one
       more unit).
     - The reader ``adqs.read_held`` takes y_I(n) at the end of phi2 of period n and y_Q(n) at
       the end of phi1 of period n+1, and a staircase test fails a read at any other edge
       (``tests/test_adqs.py``). The ideal S/H pair, read the same way, matches the model
       within 2e-6 dB. The ``held`` bench of step 7 uses the reader, open as
       sh_pair:spec:held_error_q, sh_pair:spec:spectrum_match and sh_pair:spec:image_cancel.
       extra_cap_unit is built and its held-value shift measured with the layout at step 8,
       open as sh_pair:faults:extra_cap_unit.
   * - 5. Verification time did not fit
     - As first written (12-frame reads, 64-sample THD, 4-frame settling), the extracted pair
       needed about 465 simulated us, about 2.4 h on 2 cores.
     - medium
     - Records are cut to the coherent minimum and every run starts from a stored settled
       state. The current is read inside the spectrum run, and the budget is kept as us times
       runs.
     - None yet. docs/budget.md is measured on the schematic pair at step 7 and on the
       extracted pair at step 8, with the run named. No pending row, because a budget is not a
       row.
   * - 6. Supply current could read zero
     - The mean current from all supply pins, VSS among them, sums to about zero by KCL, so
       0.00x mA passes 1.5 mA. IREF from an ideal source is never counted.
     - high
     - idd_ma is the current into VDDA plus VDDD, with IREF fed from VDDA.
     - None yet. A test of the idd_ma code, in which a known 1.2 mA load reads +1.2 mA, comes
       with the ``current`` bench at step 7. Open as sh_pair:spec:supply_current.
   * - 7. Phase margin could pass an unstable OTA
     - With a wrapped vp(), -190 deg at the UGF reads +170 deg and gives a margin of 350 deg. An
       inverted output label reads about 240 deg at every corner.
     - high
     - The margin is 180 deg plus the phase at the UGF, unwrapped from a first point at the
       DC phase (finding 12), and ``ac`` fails on more than one 0 dB crossing.
     - ``tests/test_ota_figures.py``: -190 deg at the UGF reads -10 deg, an inverted output
       reads the same margin, two crossings and no crossing fail. At tt the margin with the
       CMFB in phi2 agrees with the small step's overshoot estimate within 20 %
       (``tests/test_ota.py``, 12 %). The row is met on the extracted netlist at every corner (run sign-off of ``docs/ota.md``).
   * - 8. KLayout's LVS deck, named by the specification, never gated
     - signoff does LVS with Magic and netgen only, so a GDS that the kit's KLayout deck rejects
       (hv MOS or cap_cmim recognition) would be signed off.
     - medium
     - ``make lvs-klayout`` runs the kit's deck on each block's GDS against its schematic in
       ``make test``. A mismatch caused by the deck itself becomes a pending row whose reason
       starts with 'tool:'.
     - ``make lvs-klayout`` in ``make test``: all six primitives match. The deck purges devices
       whose terminals all sit on one net from the layout only, so the netlist view leaves them
       out too, and it drops ports that reach no device on both sides. Those dummies and ports
       are compared by signoff's LVS alone. The ota and sh_pair layouts get the same run at
       steps 5 and 8, open as review/lvs_klayout:blocks.
   * - Case 1. OTA offset in the held values, held rows not run under mismatch
     - dp_n as drawn has an offset sigma of 2.25 mV (run D), about 7 mV at 3 sigma for the
       input pair alone against the 3 mV held rows. The locked held rows run at the corners
       without mismatch, where the offset is zero, so they cannot see it.
     - high
     - The ratio-free S/Hs cancel the offset. The I OTA is a unity-gain buffer in phi1, so Cs
       stores Vin - Vos and the offset cancels within 1/(A beta). Q holds Vos Cin (1/Ch - 1/Cs),
       zero to first order with Cs = Ch. The own rows held_error_i_mismatch and
       held_error_q_mismatch hold both outputs to 3 mV over 30 fixed-seed samples.
     - The whole OTA had an offset sigma of 3.25 mV over 30 samples at tt on its first
       schematic (``docs/ota-design.md``), and has 2.49 mV on its extracted netlist, the stretch
       row offset (run sign-off of ``docs/ota.md``). The two held rows are in
       ``signoff/sh_pair.toml`` and run with the ``held`` bench of step 7. Open as
       sh_pair:spec:held_error_i_mismatch and sh_pair:spec:held_error_q_mismatch.
   * - Case 2. FRAME marks I sample 0 but the previous frame's Q value
     - FRAME is high in period 0, when y_I(0) is read. y_Q(0) is read at the end of phi1 of
       period 1 with FRAME low, and the Q value read inside period 0 is y_Q(3) of the previous
       frame. A decimator that aligns both streams on FRAME takes Q one sample late.
     - high
     - The controller's description names the CLK edge that reads each output and the I and Q
       samples that FRAME marks there. The spectrum bench takes its alignment from FRAME alone,
       and the own row frame_slip (max 0 samples) counts the slip.
     - None yet. frame_slip is in ``signoff/sh_pair.toml`` and needs the controller (step 6)
       and the spectrum bench (step 7). Open as sh_pair:spec:frame_slip.
   * - 9. Q's hold exchanged Ch's plates
     - Baseband, -500 mV on Q. Plate b sits at VOCM + 250 mV in phi2 with 20 fF of switch
       diffusion, via and route, then lands on the virtual ground in phi1 and puts 5 fC into
       Ch. The held value is -510 mV, 10 mV over the 3 mV row, before the charge of the last
       switch to open.
     - high
     - Ch keeps its plates. Plate a samples at VOCM and goes to the OTA input, plate b samples
       the output, and the inversion comes from crossing the halves. phi2e then gives true
       bottom-plate sampling.
     - None yet. The parasitics exist only after extraction, so the extracted ``held`` bench of
       step 8 covers it. Open as sh_pair:spec:held_error_q and
       sh_pair:spec:held_error_q_mismatch.
   * - 10. Held runs under mismatch not budgeted, CI past 60 minutes
     - The 30-sample held runs added 108 us and took the pair's benches to 271 us. At 36 s per
       simulated us that is about 81 min on 2 cores before layout, DRC, LVS and extraction,
       against the 60 minutes that CI allows.
     - medium
     - Each mode starts from its own stored state, the held mismatch runs are in forward mode
       only and the quadrature stimulus runs at tt only. The planned total is about 126 us, or
       38 min on 2 cores.
     - None yet. docs/budget.md is measured at steps 7 and 8, with the run named. No pending
       row, because a budget is not a row.
   * - 11 (minor). Slew rate set into the lighter load
     - Q also steps from phi1 to phi2 into 2.3 pF. An OTA that just meets 50 V/us into 1.3 pF
       slews at 28 V/us there, 18-26 ns of slewing where the budget assumed 5 ns.
     - low
     - At least 50 V/us a side into 2.3 pF at ss_hot, a tail of at least 0.23 mA. The settling
       budget now has 7-10 ns of slewing and about 17 tau.
     - The own row slew holds the ``step`` bench's figure: 54.3 V/us at ss_hot on the
       schematic, with a tail of 0.321 mA there, and the slew rate at tt agrees with
       I_tail / (2 C) within 10 % (``tests/test_ota.py``). The row is met on the extracted netlist at every corner (run sign-off of ``docs/ota.md``).
   * - 12. Phase margin taken against the phase at 10 Hz, not against DC
     - The dominant pole sits at 310-410 Hz, so the phase at 10 Hz is already 1.4-1.9 deg behind
       DC. At ss_hot the plan's first definition gave 85.7 deg where 180 deg plus the phase at
       the UGF gives 84.3 deg.
     - high
     - The ac sweep starts at 0.01 Hz. A three-point DC sweep gives the sign of the gain at DC,
       hence the DC phase, and the run fails when the first ac point lies more than 0.1 deg
       from it or 1 dB from the DC gain. The phase is unwrapped from there.
     - ``test_ac_margin_is_taken_against_dc`` and ``test_ac_first_point_must_sit_at_the_dc_phase``
       in ``tests/test_ota_figures.py`` (a 400 Hz pole: a sweep from 0.69 Hz passes and one from
       0.71 Hz fails). The ac bench at every corner, run ac of ``docs/ota-design.md``: 84.28 deg
       at ss_hot with the CMFB in phi2, as the review found. The row is
       met on the extracted netlist at every corner (run sign-off of ``docs/ota.md``).
   * - 13. The ac bench held the CMFB's capacitors in phi2 only
     - With them in phi1, the I OTA's state while it buffers, the UGF rises 3-5 % and the margin
       falls about 2 deg, to 82.1 deg at ss_hot.
     - high
     - The ac bench holds two OTAs, one in each switch state, and reports the worse state for
       every row. It also prints each state's UGF and margin.
     - ``test_ac_takes_the_worse_state`` in ``tests/test_ota_figures.py`` (each figure worse in
       either state) and ``test_ngspice_ac_files_against_formulas`` (a behavioural deck, either
       state slower). ``test_ugf_of_each_switch_state`` in ``tests/test_ota.py`` holds the
       sense of the states. Run ac: phi1 gives the lower margin and phi2 the lower UGF at every
       corner and crossing. Both rows are met on the extracted netlist at every corner (run sign-off of ``docs/ota.md``).
   * - 14. The common mode was only held to its mean
     - At ss_hot, with CMFB_TP on its capacitors alone, the output common mode wandered by up to
       61 mV in 150 ns, and by +-40 mV after a 10 fC kick. The cmfb bench reports the mean of
       its last period, which hides a wander.
     - medium
     - Own rows: the common-mode loop's phase margin in each switch state (at least 45 deg) and
       the peak-to-peak common mode over the cmfb bench's last period (at most 10 mV), at every
       corner.
     - The ``cmloop`` bench and the ``cmfb`` bench's cm_pp_mv, at every corner: on the
       schematic the margin is 77.8 deg at worst and the ripple 6.61 mV (``docs/ota-design.md``).
       The cause is in case 16. Both rows are met on the extracted netlist at every corner (run sign-off of ``docs/ota.md``).
   * - 15. Q's hold connection was ambiguous
     - Read as Ch+ from INN to OUTQN, the hold is positive feedback. At tt the stage latches at
       +3.19 V differential, the wrong sign, an error of 2.69 V.
     - high
     - Section 2.3 of the plan states the polarity rule and names every node: Ch+ from INP to
       OUTQN, Ch- from INN to OUTQP.
     - None yet. The held bench's sign_errors row and the quadrature spectrum come at step 7,
       open as sh_pair:spec:sign_errors and sh_pair:spec:spectrum_match.
   * - 16. The I stage never said which OTA input Cs+ sits on
     - Cs+ on INP forces its bottom plate to OUTIN for stability, which inverts y_I against the
       sampling table.
     - high
     - Cs+ from INN to OUTIP and Cs- from INP to OUTIN, in both phases.
     - None yet. sign_errors and the spectrum's kept lines at step 7, open as
       sh_pair:spec:sign_errors and sh_pair:spec:spectrum_match.
   * - 17. Q's charge injection was covered only for the VOCM switches
     - The output-side switches open with the OTA-input switches, and the Q stage's OTA inputs
       are never reset. Cs's output switch alone gives 2.2 mV and Ch's plate b switch alone
       2.2 mV. Together they give 0.44 mV at tt by cancellation, and 1.22 mV with 1 ns clock
       edges.
     - high
     - Each capacitor's OTA-input switch opens on the early phase (0.03 mV at tt and 0.44 mV at
       ss_hot in the review's simulation), and the held rows also run with 1 ns edges.
     - None yet. The held bench at step 7 with mismatch, open as sh_pair:spec:held_error_q,
       sh_pair:spec:held_error_q_mismatch and plan/sh_pair:held_edges.
   * - 18. The OTA's open-loop margin was taken as the I stage's margin in phi1
     - The tie switch sits inside the unity-gain loop with Cs and Cin on its OTA-input side. A
       5 kOhm tie at ss_hot puts a pole near 53 MHz, the crossover moves to 68 MHz and the
       margin drops to about 22 deg, about 12 mV of ringing at the sampling instant.
     - medium
     - An own row holds the loop gain of every phase's closed loop to 45 deg with the real
       switches and capacitors at ss_hot, and the tie switch is sized for it.
     - None yet. The loop-gain bench of the S/H schematic at step 7, open as
       plan/sh_pair:loop_gain_pm.
   * - 19. The time budget left out runs that the plan requires
     - psrr takes 1.4 us, not 1.0, and the 1 ns-edge and mode-stepping held runs were missing.
       The total was 148 us, 44 min on 2 cores at 450 devices and 59 min at 600.
     - medium
     - Section 6 of the plan re-tabulates the budget with one frame read in the held runs
       (131 us) and states the levers in order for 600 devices.
     - None yet. docs/budget.md is measured at steps 7 and 8. No pending row, because a budget
       is not a row.
   * - 20. The row with 1 ns clock edges could not slow any switch edge
     - The controller inside sh_pair regenerates every phase, so a 1 ns CLK ramp moves only the
       first gate's switching point and the row repeats the nominal case.
     - low
     - The row runs the two stages alone from bench phase sources with 1 ns edges, and the
       controller must keep every switch-gate edge within 1 ns.
     - The controller's edge row holds every phase, enable and FRAME edge within 1 ns into the
       stated loads on the schematic at every corner (``docs/controller.md``), open on the
       layout as controller:spec:edge. held_edges at step 7, open as plan/sh_pair:held_edges.
   * - 21. FRAME was promised and not defined
     - FRAME high through period 0 marks y_I(0) at the end of phi2, but y_Q(-1) at the end of
       phi1 of period 0, and it is low at y_Q(0)'s read instant, so a reader slips Q by one
       sample.
     - low
     - FRAME rises at the start of phi2 of period 0 and falls at the end of phi1 of period 1,
       and frame_slip checks both read instants.
     - The controller's frame row holds FRAME at every read instant of the forward and backward
       frames on the schematic at every corner (``docs/controller.md``), open on the layout as
       controller:spec:frame. frame_slip in the spectrum bench (step 7), open as
       sh_pair:spec:frame_slip.
   * - Case 3. Coupling between the stages' capacitors in the array
     - In the extracted cap_array_sh, each top plate couples 2.5 to 3 fF to other capacitors'
       bottom plates, with a differential part of up to 0.75 fF from one stage's bottom-plate
       pair into another's top-plate pair. That is about 0.75 mV of held error per volt of
       differential swing on the aggressor, against the 3 mV held rows.
     - medium
     - None in the array yet. Every track runs between VSS shields and every capacitor has the
       same wiring length, but the fringe from a top plate to its neighbouring units remains.
       If the extracted held bench shows the error, the units of one stage are grouped or a
       shield ring is drawn between units.
     - The couplings in ``docs/cap-hand-calc.md``. The extracted ``held`` bench of step 8, open
       as sh_pair:spec:held_error_i and sh_pair:spec:held_error_q.
   * - Case 4. Coupling across the open sampling switch
     - The extracted tg holds 1.34 fF between A and B. With B on an OTA input and A on a node
       that moves by 1 V, 1.34 fF against 1 pF puts about 1.3 mV onto the held value.
     - medium
     - None in the switch, whose size is set by its on-resistance and charge. The coupling is
       part of the extracted S/H, and the held bench measures what it does to the held values.
     - ``docs/tg-hand-calc.md`` gives the coupling. The extracted ``held`` bench of step 8,
       open as sh_pair:spec:held_error_i and sh_pair:spec:held_error_q.
   * - Case 5. tg's charge injection passes extracted and fails on the schematic
     - At ss_hot the schematic gives 1.508 fC on 1 pF at the turn-off edge, over the own 1.5 fC
       row, while the extracted tg gives 0.58 fC. The kit's schematic devices carry
       ``pre_layout=1``, which adds overlap and fringe capacitance that the extracted devices
       do not carry.
     - low
     - None. The rows judge the extracted netlist. A schematic-level S/H (step 7) will read
       switch charge pessimistically, which errs on the safe side.
     - Runs A and B of ``docs/tg-hand-calc.md``.
   * - Case 6. Mirror headroom rests on a bias that does not exist yet
     - The cm bench holds the cascode gates 0.4 V beyond the mirror gates with a behavioural
       source. At ss_hot the mirror devices then have 0.40 V of VDS against 0.28 V of VDSAT
       (cm_n) and 0.39 V against 0.30 V (cm_p). A bias_ws that gives 0.1 V less would take
       cm_p's mirror devices to the edge of saturation, and the ratio and output resistance
       would fall.
     - medium
     - bias_ws (step 4) must give at least the bench's 0.4 V, and its design is checked with
       cm_n and cm_p in place.
     - ``test_every_device_saturated_at_every_corner`` in ``tests/test_cascode_mirror.py`` at
       the bench's bias. bias_ws at step 4, open as cell/bias_ws:build.
   * - Case 7. Short-channel NMOS cascode has a low intrinsic gain
     - In cm_n the 0.5 um sg13_hv NMOS cascode has (gm + gmb) ro of only 46, so the stack
       gives 0.55 MOhm at ss_hot. An unboosted NMOS cascode of that length in the OTA's signal
       path would hold the gain far under 70 dB.
     - low
     - The OTA's NMOS cascodes are gain-boosted as planned. For the tail, whose output
       resistance sets only the common-mode gain, 0.55 MOhm is enough.
     - The rout_n row in ``signoff/primitives.toml``. The OTA's dc_gain row, met on the extracted netlist at every corner (run sign-off of ``docs/ota.md``).
   * - Case 8. Capacitor array larger than planned
     - cap_array_sh covers 19,345 um2 against the plan's estimate of about 10,000 um2 for the
       capacitors, which takes more of the 0.05 mm2 goal of sh_pair.
     - low
     - None yet. The routing channels and the dummy ring take the difference. The goal is not a
       specification row, and the floorplan of step 8 shows whether the pair still fits.
     - The area figure in ``docs/primitives.md``. The sh_pair layout at step 8.
   * - Case 9. An I/Q skew that grows at a slow corner goes unseen
     - The real tone puts nothing on the cancelled lines for any gain or timing error between
       the I and Q inputs (5 % gain: 0.22 dB; Q sampled 30 ns late: 0.90 dB, both passing). Only
       the quadrature tone shows them (-30.8 and -19.0 dBc), and the plan runs it at tt only. A
       3 ns skew in backward mode gives -42.0 dBc and passes even there.
     - medium
     - None yet. With the spectrum bench (step 7), either the quadrature tone also runs at a
       slow corner or the skew between the I and Q sampling edges becomes a figure of its own.
     - ``test_input_side_iq_errors_need_the_quadrature_tone`` and
       ``test_smallest_skew_the_quadrature_tone_sees`` in ``tests/test_adqs.py``. Open as
       plan/sh_pair:iq_skew.
   * - Case 10. Booster bandwidth not yet set against the main loop
     - The plan puts each booster's unity-gain frequency above the main UGF and below the second
       pole, so that the pole-zero doublet it makes does not leave a slow settling tail.
       booster_n reaches only 54-69 MHz and booster_p 96-143 MHz, under the main UGF of
       141-219 MHz (``docs/ota-design.md``). A doublet under the UGF passes the ac rows and would
       show only as slow settling in the held values.
     - medium
     - None in the circuit: meeting the rule takes about three times booster_n's current, over
       the 0.45 mA of ota_core. The buffer's 20 mV step settles to 0.01 % within 13.6 ns at
       every corner, so the doublets near 55 MHz leave no tail in a 45 ns half period.
     - ``test_boosters_at_every_corner`` and ``test_small_step_settles_fast`` in
       ``tests/test_ota.py``. Open as plan/ota:booster_ugf until the rule is met or the plan
       changes it.
   * - Case 11. The large-step transient stopped at its first time point
     - In mismatch sample 16 at tt, ngspice stopped the step bench at its initial time point
       ("trouble with node vln#branch"), so the offset row had 29 of 30 values.
     - low
     - The step bench sets ``.option rshunt=1e12``, a 1 TOhm shunt on every node that carries
       picoamperes, and sample 16 then runs. The OTA itself is unchanged.
     - ``signoff sim signoff/ota.toml step --schematic`` gives all 30 samples.
   * - Case 12. The CMFB's switches are not a drawn primitive
     - ``ota_core`` uses ``tg_cmfb``, a transmission gate a third the size of tg, because tg's
       charge moved the output common mode by about 7.8 mV in the ``cmfb`` transient, over the
       5 mV own row. No cell of that size is drawn yet.
     - low
     - The tgate generator draws it as ``tg_cmfb``, four of them in each ``ota_cmfb_sw``.
     - LVS of ``tg_cmfb`` and ``ota_cmfb_sw`` in ``signoff/ota.toml``.
   * - Case 13. The input pair's headroom rested on an absolute IR drop
     - VXREF was VOCM less 10 uA through rppd, whose sheet resistance moves about +-10 % between
       res_bcs and res_wcs, a corner that the table never runs. With res_wcs at ff_hot_low the
       input pair went into triode, and with the input common mode 0.1 V high the UGF fell to
       82 MHz, under the 100 MHz row (a review probe, not kept).
     - high
     - VXREF now sits 0.3 V over a replica of the input pair at its current density, with its
       gate at VOCM, so the pair's VDS follows its own VGS. Only the 0.3 V step still comes from
       rppd. ``signoff/ota_crossings.toml`` adds four resistor crossings, and the worst margin
       over every corner, crossing and resistor corner is 0.04 V (``docs/ota-design.md``).
     - ``test_every_device_saturated_at_the_output_extremes`` and
       ``test_every_stage_saturated_at_every_corner`` in ``tests/test_ota.py``; run E of
       ``docs/ota-design.md`` at the resistor crossings.
   * - Case 14. The CMFB's output common mode under mismatch
     - The SC CMFB puts the difference between CMFB_TP and VBN onto the output common mode one to
       one, and the tail's mismatch moves CMFB_TP. A review probe (an operating point with the
       CMFB's steady state, 30 seeds at tt, not kept) gave a sigma of 4.45 mV and 6 of 30
       samples outside the +-5 mV of the cmfb_cm row, which runs without mismatch.
     - low
     - None. A common-mode error of 10 mV stays far inside the +-0.1 V over which the gain row
       gain_cm_offset holds 70 dB, and the S/H's held values are differential.
     - The ``held`` bench of step 7 runs under mismatch (sh_pair:spec:held_error_i_mismatch and
       sh_pair:spec:held_error_q_mismatch).
   * - Case 15. A bench could read an OTA stuck in a latched state
     - When every stepping method missed the operating point, ngspice took one from a
       pseudo-transient and went on. In the cmfb bench (with a node named ``{vdd}`` left
       floating), in the step bench at mismatch sample 23 and at points of the swing sweep at
       sf, that state had the outputs near 0.8 V or on another branch, and figures were printed
       from it.
     - high
     - The bench runner fails a run whose log says "source stepping failed". The OTA benches
       start the operating point from the OTA's own node voltages, the cmfb bench takes its
       operating point with the inputs at VOCM and the replica loop closed before it switches to
       the buffer, and the swing sweep allows 200 iterations a point.
     - ``test_op_that_every_stepping_missed_fails`` in ``tests/test_bench.py``; every OTA
       bench at every corner, 30 samples of step at tt and the crossings ran without it.
   * - Case 16. The common-mode wander of finding 14 is not in the circuit
     - The plan's review saw the output common mode wander by 61 mV in 150 ns at ss_hot with
       CMFB_TP on its capacitors, and swing by +-40 mV after a 10 fC kick. Rebuilt as in the
       step bench (a buffer, the switches in phi2, CMFB_TP on 1 GH), the common mode moves by
       14 nV in 150 ns at ss_hot, and a 10 fC kick into each output peaks at 6.46 mV, decays
       with a time constant of 1.38 ns and leaves 0.35 uV after 20 ns. It is the same at tt and
       at reltol 1e-6 with a 5 ps step. CMFB_TP draws 1.46 pA at 85 C, which moves the common
       mode by 0.36 uV in 150 ns. The loop's margin is at least 77.8 deg in either switch state
       at every corner. The review's deck was not kept, so what in it made the wander is not
       known.
     - low
     - None in the circuit. The own rows of finding 14 stay, so that a weak loop or a wander on
       the extracted netlist fails them. The ``cmloop`` bench measures the loop through the
       ports that it crosses, because no cut inside the OTA survives extraction.
     - ``test_common_mode_rests_on_its_capacitors``, ``test_cmfb_tp_leakage_at_85c`` and
       ``test_cm_loop_margin_against_a_kick`` in ``tests/test_ota.py``; the two rows, met on the extracted netlist at every corner (run sign-off of ``docs/ota.md``).
   * - Case 17. An offset outlier in a second mismatch draw
     - A draw of the step bench on the schematic with seed 60413 (30 samples at tt) gave an
       offset sigma of 3.01 mV, over the 3.0 mV stretch row, with sample 7 at 10.96 mV and the
       other 29 within +-4.8 mV. A device near triode, a railed booster, a CMFB off its point or
       a latched operating point would read the same way.
     - low
     - None, because the figure is a real offset. The buffer settles 20.00 mV away after the
       step, every device keeps at least 0.113 V over VDSAT at tt, and CMFB_TP, the tail node, X, Y
       and the boosters' outputs lie within 11 mV of the typical devices'. The input pair's
       draw gives 10.25 mV of it: thresholds 6.4 mV apart (2.9 sigma) and XM2's gate 5.9 nm
       short, a draw that the schematic's m = 8 gives all eight fingers (``docs/ota-design.md``,
       Offset outlier). The circuit is unchanged.
     - ``test_offset_outlier_keeps_every_device_saturated`` (tt, ss_hot and ff_cold, outputs at
       VOCM and VOCM +- 0.37 V), ``test_offset_outlier_is_the_input_pairs_draw`` and
       ``test_offset_outlier_operating_point_beside_typical`` in ``tests/test_ota.py`` replay the
       sample's draw from ``tests/cases/bench/ota_sample_60413_7.j2``. On the extracted
       netlist, whose fingers draw their mismatch one by one, the 30-sample sigma is 2.40 mV and
       the stretch row is met (run sign-off of ``docs/ota.md``).
   * - Case 18. The extracted layout's offset rails the open-loop benches
     - The first run of the ac bench on the extracted ota (with its wire resistance, in a
       sign-off run that was not kept) gave 68.1 dB at tt, under the 70 dB row, at 169 MHz. With both inputs at VOCM the outputs sat at 2.28
       and 1.02 V, because a systematic input offset of 16.5 uV times the OTA's gain of some
       300,000 put them past VOCM +- 0.37 V. A DC sweep of the input put the balance between -20
       and -10 uV. The schematic, being symmetric, has no such offset.
     - high
     - The ac and cmloop benches hold a copy of the OTA as a unity-gain buffer, which settles at
       the input that balances its outputs. The ac bench applies it to its open-loop OTAs
       (sys_offset_uv) and the cmloop bench takes the buffer as its reference. The cmfb bench
       runs its OTA as a buffer from the operating point on. With it the same netlist gave
       114.6 dB, 169.9 MHz and 80.6 deg at tt (a run by hand of the ac bench on that netlist,
       not kept; run rc-ac of ``docs/ota-layout.md`` repeats it on the final layout).
     - The ac bench's sys_offset_uv at every corner; every OTA row on the extracted netlist
       (run sign-off of ``docs/ota.md``).
   * - Case 19. The resistance extraction of ota does not fit the sign-off
     - Magic's extraction with wire resistance splits VDD and VSS into some 200 pieces joined
       through the wells and taps by up to 1e15 Ohm (1331 resistors). On it, at tt, the ac
       bench's operating point took 2,651 iterations of gmin stepping and the bench 7 minutes,
       step 7 and cmfb 11 minutes, the swing bench's operating point failed and cmloop ran past
       its 30 minutes. Six corners would take hours of CPU, far over CI's time.
     - medium
     - signoff/ota.toml simulates ota with its wiring's capacitance. signoff/ota_rc.toml
       extracts it with resistance for the supply bench alone, which holds the largest drop
       along VDD and rise along VSS to 5 mV at every corner (2.89 and 1.96 mV worst, ff_cold),
       and the ac bench on the resistance netlist at three corners is recorded beside the
       capacitance figures: at ss_hot and ff_cold within 1 %; at tt, on the final layout, its
       operating point failed gmin and source stepping and the bench gave no figure. Nodesets on every piece of a port's net let Newton's method
       converge on that netlist (65 iterations for one buffer against 1,180). Magic numbers
       the pieces differently from one extraction to the next, and on one clean clone the
       supply bench's operating point at sf failed every stepping method. With a 1 TOhm shunt
       on every node (``.option rshunt=1e12``) the same netlist converges in dynamic gmin
       stepping and gives the figures of the other runs (2.76 mV drop and 1.88 mV rise at sf).
     - signoff/ota_rc.toml (rows vdd_drop and vss_rise); ``docs/ota-layout.md`` (run rc-ac). Open as
       review/ota:parasitics_rc in signoff/pending, a 'tool:' row.
   * - Case 20. The CMFB's output common mode moved after extraction
     - On the extracted netlist the clocked cmfb bench gave an output common mode of 0.80 to
       8.75 mV over the corners (ff_cold worst), against -1.86 to 2.40 mV on the schematic,
       over the +-5 mV of cmfb_cm. The shift does not follow the bench's step or tolerance
       (8.2 to 8.8 mV at ff_cold from reltol 1e-3 to 1e-4 and 200 to 50 ps) and not the
       switches' junctions (the schematic with the extracted areas gave 2.36 mV), and CMFB_TP
       settled 70 uV under the replica's point: charge that the switches leave on Cs, shared
       with the plates' parasitics of the layout (13.8 fF on the Cs bottom plate against 3.9 fF
       on its top plate).
     - high
     - The CMFB's switches are 0.3 um (NMOS) and 0.8 um (PMOS) wide, against 0.5 and 1.3 um, and
       the VBN diode is 5.1 um wide, against 5.2 um. The extracted common mode, its ripple and
       the common-mode loop's margin now meet their rows at every corner (run sign-off of
       ``docs/ota.md``). The schematic with these sizes meets cmfb_cm too, but at ss_hot only
       35 uV inside the row (``docs/ota.md``, schematic figures of ``make ota-schematic``),
       where a scan on a scratch copy had read -5.4 mV. Only the extracted netlist is held to
       the row by signoff. Scans on scratch copies, not kept: the VBN diode at 4.95, 5.0 and
       5.05 um with the old switches gave spreads of 9 mV; the small switches with a 5.0 um diode gave -5.65 to
       1.57 mV extracted and -7.42 to -1.67 mV on the schematic.
     - cmfb_cm, cmfb_tp and cm_ripple at every corner on the extracted netlist (run sign-off of
       ``docs/ota.md``).
   * - Case 21. The step bench's margin estimate fails where the step barely overshoots
     - With a 50 ps time step the small step at ss_cold on the extracted netlist showed no
       overshoot above the record's residual motion, so the post function refused to estimate
       the phase margin and the run, with its slew rate, gave no value. At 20 ps the overshoot
       reads 3.5e-8 % and the estimate 76.1 deg, a number that rests on the solver's noise.
     - low
     - The bench keeps its 20 ps step, at which every corner gives a value. The estimate is
       only a cross-check of the ac bench at tt and gates no row, but a bench failure there
       takes the slew row with it.
     - None beyond the slew row at every corner. Listed here as a known weakness: an OTA with
       more margin at some corner would fail the step bench there.

   * - Case 22. inv_delay into 50 fF outlasts the truth-table read
     - The cells bench reads every output 5 ns after each input step. inv_delay alone into
       50 fF reaches 90 % of its swing 6.2 to 12.2 ns after a step, so its reads were undecided
       and counted as 2 to 4 mismatches a corner on the schematic.
     - low
     - inv_delay drives an inv_1, its load in the phase generator, and is read there. It is no
       gate of the logic paths and takes no row of the delay into 50 fF. Two in series are
       held by their own rows (delay_pair at most 4 ns, delay_pair_fast at least 1 ns).
     - The function row of ``signoff/logic.toml`` at every corner on the extracted cells.
   * - Case 23. The flip-flop's clock-to-QB delay sat at the 1 ns row after extraction
     - With inv_1 throughout, the extracted dff took 0.988 ns from CLK to QB at ss_hot into
       50 fF (0.761 ns on the schematic), against the 1 ns delay row.
     - medium
     - XCKB, which drives the four gates' clock lines, and XIM1, which drives the slave through
       XTS1, are inv_4. A stronger output inverter did not help (0.88 ns on the schematic),
       because its input loads the slave. The extracted worst is 0.809 ns.
     - The delay row of ``signoff/logic.toml`` at every corner.
   * - Case 24. The delay pair over its own 4 ns at ss_hot
     - With 3 um gates, two inv_delay in series took 4.03 ns at ss_hot on the extracted cells,
       over the 4 ns that bounds what the phase generator takes from each half period.
     - low
     - The gates are 2.9 um. The pair takes 1.37 ns (faster edge, ff_cold) to 3.79 ns (slower
       edge, ss_hot) extracted, and the controller's lead and non-overlap rows still hold at
       ff_cold.
     - The delay_pair and delay_pair_fast rows of ``signoff/logic.toml``. The controller's
       nonoverlap and lead rows on its schematic.
   * - Case 25. The selector enables trail phi1
     - Each enable is the NAND2 of its select line with a copy of phi1, buffered by an inv_4,
       so it turns off a few hundred picoseconds after phi1 and a path stays on past the end
       of its phase.
     - low
     - None in the circuit, because the input switches are the late, signal-side switches of
       both stages and may open last. The overlaps rows count a path that is still on when
       phi2 or phi2e turns on. Phase 2 waits for PHI1 but not for the enables, so the margin
       between a path turning off and phi2 or phi2e turning on depends on the enable load: 2.21 ns
       at tt and 1.48 ns at ff_cold on the schematic with 40 fF, read from the bench's log and
       not a figure of its own.
     - The overlaps, modechange_overlaps and startup_overlaps rows of
       ``signoff/controller.toml`` on the schematic at every corner. Open on the layout as
       controller:spec:overlaps and its two companions.
   * - Case 26. The controller's benches cost more CPU time than the plan's table has room for
     - The four benches take about 9 CPU-minutes a corner on the schematic (sequence 2.5, startup
       about 5), about 57 CPU-minutes for six corners. A larger time step hardly helps (1 ns to
       3 ns saved 6 % in sequence), because the edges set the steps.
     - medium
     - None yet. ``docs/budget.md`` keeps the measured CI time. The startup bench simulates six
       controllers in one deck, and separate runs or a shorter record after the first frame
       are the next levers.
     - ``docs/budget.md``.
   * - Case 27. cmfb_cm holds only with ideal phases
     - With the controller's phases, cmfb_cm misses +-5 mV at ff_cold and 3.6 V, -40 C.
     - low
     - Documents only, because no requirement bounds it.
     - None yet (the sh_pair benches).

What the second review rests on
-------------------------------

Case 1 rests on one simulated figure. dp_n, the NMOS pair that ``ota_core`` is planned to use
as its input pair, has an offset sigma of 2.25 mV extracted at tt over 300 fixed-seed samples
(dp_p has 1.68 mV), from run D of ``docs/dp-hand-calc.md``. Three sigma of dp_n is about 7 mV,
and the OTA's load devices will add to it. The held error itself is not simulated, because
neither the OTA nor the ``held`` bench exists. Once they do, the two mismatch rows show whether
the S/Hs cancel the offset as the plan expects. If you change the input pair, run D gives you
the new figure.

Case 2 rests on the plan's read instants, not on a simulation. y_I(n) is read at the end of
phi2 of period n and y_Q(n) at the end of phi1 of period n+1, so Q's sample n comes out in the
period after I's. If you align both outputs on FRAME, take the controller's description for
which samples FRAME marks at each read instant. frame_slip holds the spectrum bench, aligned on
FRAME alone, to zero slip.
