Design review
=============

The plan was reviewed before design by readers who had no part in it and who
worked failing cases through it by hand. A second reading of the plan added
cases R10 to R14, and a reading of the first cut, with its chain run on cases
it had not been tuned on, added R15 to R23. A reading of the signed-off
receiver, with its chain run on held-out cases and mismatch draws, added R24 to
R33. Each line gives the failing case, its severity, the fix that
the design carries, and the bench figure or test that covers it. Figures named
``bench.figure`` are printed by that bench at every corner of the sign-off run
unless the line says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A single PMOS pseudo-resistor with its gate fixed against vg conducts
       exponentially one way and saturates at picoamperes the other, so the
       output parks near one level and wake and decode fail at ss_cold.
     - serious
     - Balanced, odd-symmetric pseudo-resistor with its small-signal corner
       held between 0.8 and 3 kHz at every corner.
     - ``chain.bit1_offset_mv`` and ``chain.bit_errors`` in both release
       polarities; ``loop.hp_khz`` (row hp_corner)
   * - R2
     - Releasing settle before the bias and vref have settled lets the
       amplifier multiply their drift by about 48 at the comparator, and an
       unfiltered vref adds 68 uV of input-referred noise.
     - serious
     - vref is filtered into vmid with a settle-driven bypass, and bias, vref
       and the doubler bias settle to 0.2% before release.
     - ``startup.settle_enable_us`` and ``startup.settle_power_up_us`` (row
       startup_settle); ``chain.release_offset_mv``; row amp_noise
   * - R3
     - A ground-referred gate bias on the doubler's series device only follows
       the troughs of the inner node, so venv stays below zero at 150 mV peak.
     - serious
     - M2's bias floats on the inner node through a capacitor and a replica
       diode fed by ibd that returns through M1. M1's bias is referred to vss.
     - ``chain.venv_dc_mv`` from the carrier stage; ``carrier.venv_off_mv``
       in make carrier
   * - R4
     - Raising test_en while receiving steps venv by about 50 mV and rails the
       amplifier for milliseconds.
     - minor
     - demod_ctrl restarts settle on every change of en or test_en.
     - logic bench case "test mode entered while receiving" (row
       logic_bench): settle rises with test_en, vamp within 50 mV of vmid
       10 us after release, pass after the window
   * - R5
     - The doubler's gate bias conducts 2 to 4 uS and shunts the test divider,
       moving the transfer to -13.6 dB.
     - minor
     - The doubler bias is off while test_en is high.
     - ``inject.transfer_db`` (row inject_ratio)
   * - R6
     - Deciding a bit at its end puts bit 1 exactly on the 200 us limit, and
       bit 0 is only right by chance.
     - minor
     - Half-bit windows from 10 us after the start to 5 us before the end,
       with the decision when the second window closes.
     - tests ``test_wake_after_dead_start`` (195 and 295 us)
   * - R7
     - rhigh at ss_cold and cap_cmim spread take a 1 us envelope to 1.6 us and
       move the low-pass between 37 and 102 kHz.
     - minor
     - Nominal envelope time constant 0.9 us, and each dout edge within 8 us
       of its envelope edge.
     - ``chain.bit_errors`` at ss_cold and ff_hot; ``loop.lp_khz``
   * - R8
     - Q(sqrt(SNR)) at 11 dB gives 1.9e-4, not the 1e-3 that the specification
       ties to 11 dB.
     - minor
     - BER = 0.5 exp(-SNR/2), with the signal taken to the real trip point.
     - test ``test_ber_at_eleven_decibels`` (9.2e-4 at 11 dB); the model
       bench places the levels about their measured centre
   * - R9
     - Each picoampere of leakage into vg at ff_hot moves vamp by about 3 mV
       through a 3 Gohm pseudo-resistor.
     - minor
     - Small, long switches. No further fix.
     - ``chain.dc_offset_mv`` at ff_hot
   * - R10
     - The chain holds test_en high, so the doubler's bias start-up is never
       seen by a corner run, and a bias still 8% off at release drifts venv by
       2 to 3 mV, about 100 mV at vamp.
     - serious
     - Time to 0.2% of ibd and the doubler's gate-bias replicas, with envdet
       attached and test_en low, is a row of 50 us at every corner.
     - ``startup.settle_enable_us`` and ``startup.settle_power_up_us`` (row
       startup_settle)
   * - R11
     - A stream that starts 5 to 60 us after en pushes the first correct bit
       to 200 to 255 us when a bit needs both halves after release.
     - serious
     - Each bit is decided from its second half, settle is released at 50 us,
       and the chain runs the stream aligned with en and with a mid-bit edge
       3 us before release, reporting the worse.
     - ``chain.wake_us`` (row wake); test ``test_stream_phase_moves_the_grid``
   * - R12
     - With a 0.3 kHz high-pass corner the output recentres only 14 mV in
       50 us after release, so a 10 mV comparator offset loses bit 1.
     - serious
     - The high-pass corner is held between 0.8 and 3 kHz at every corner, and
       wake is also held over mismatch samples.
     - ``loop.hp_khz`` (row hp_corner); ``chain.wake_us`` over mismatch (row
       wake_mismatch)
   * - R13
     - Pad, ESD and package capacitance at rf, which the plan left out, lowers
       the carrier to about 75 mV peak with a retuned match.
     - serious
     - The carrier stage carries 1 pF at rf, the L-match is chosen with it
       present, and the carrier and venv budgets are taken from that stage.
     - ``chain.rf_peak_mv``, ``chain.venv_dc_mv``, ``chain.venv_step_mv``
   * - R14
     - Dividing integrated output noise by the midband gain hides noise where
       the gain rolls off, so a slower amplifier reads quieter.
     - minor
     - The output noise density is divided by the gain at each frequency
       before it is integrated from 1 to 50 kHz.
     - ``amp_noise.vn_uvrms`` (row amp_noise)
   * - R15
     - The wake figure credited dout held during settle: the fall stream at a
       phase of 70 us read 65 us, and a dout that missed edges could read 96
       us where it first followed the stream at 296 us.
     - serious
     - A bit counts only after a mid-bit transition that follows release, its
       first window holds unless release falls inside or after it, and every
       later window holds, preamble included.
     - tests ``test_dout_stuck_at_settle_level_wakes_on_bit_1`` (195 us),
       ``test_dout_that_misses_edges_wakes_when_it_follows`` (296 us),
       ``test_transition_before_release_never_counts``,
       ``test_fall_stream_at_70_us_wakes_on_bit_0``
   * - R16
     - Windows before the start of the trace stopped the decoder for stream
       phases between 0 and 30 us.
     - minor
     - Bits whose mid-bit transition precedes release are skipped.
     - test ``test_windows_before_the_trace_are_skipped``
   * - R17
     - The chain ran only phases of 0 and 97 us, which miss the cases that
       bind.
     - serious
     - Both polarities at phases of 0, 0.5, 99.5, 80 and 25 us, and the
       mismatch samples at tt and ss_hot on the 99.5 and 80 us phases.
     - ``chain.wake_us`` (rows wake, wake_mismatch, wake_mismatch_ss_hot)
   * - R18
     - The slowest dout edge, the first half-bit back at the level held at
       release, came 9.45 us after its envelope edge at ss_hot against a
       window that opens at 10 us.
     - serious
     - A faster comparator latch at the same budget; on the drawn amplifier,
       no output load capacitor, 1.5 times the OTA current, and the
       pseudo-resistor's sink bias (nref) fed with 40 nA, so that the
       element's gates have settled by release at ss_cold.
     - ``chain.delay_us`` (rows dout_delay, dout_delay_mismatch,
       dout_delay_mismatch_ss_hot)
   * - R19
     - The loop bench found no operating point at ff, 1.32 V, -40 C, so a dead
       amplifier could not be told from a Newton artefact.
     - minor
     - The loop and noise benches take their operating point from a transient
       after power-up, with settle released as the logic does.
     - ``loop.pm_amplify_deg`` and ``loop.pm_settle_deg`` at the crossings
       (make crossings)
   * - R20
     - startup and the carrier stage's power-down run started from ngspice's
       fallback of the operating point, and a uic start began from the
       .nodeset values.
     - minor
     - Both start from zero with the supply on, and startup sets the hinted
       nodes to zero and checks that its start is discharged.
     - ``startup.settle_power_up_us`` (row startup_settle_power_up);
       ``carrier.venv_off_mv`` in make carrier
   * - R21
     - idd held settle low in power-down, where demod_ctrl holds it high.
     - minor
     - idd drives settle as the logic does.
     - ``idd.pd_na`` (row pd_current)
   * - R22
     - loop and amp_noise stood 300 kohm and 1 pF in for envdet, a lone diode
       for the ibd load and an ideal coupling to the comparator.
     - minor
     - The amplifier is loaded by envdet and inject at its input and the
       comparator with a kit buffer at its output.
     - ``loop.*`` and ``amp_noise.vn_uvrms``
   * - R23
     - The off-chip match was written twice.
     - minor
     - One bench include of the match and pad, used by the carrier stage, the
       injection chain and the full-carrier chain.
     - ``chain.rf_peak_mv``
   * - R24
     - The carrier stage took its operating point from Newton, and on four of
       eight mismatch draws at ss_cold (seeds 99 and 7) gmin and source
       stepping failed and ngspice's transient fallback left the doubler
       collapsed (rf about 20 mV, venv about 3 mV), so two draws lost every
       payload bit.
     - serious
     - The stage powers the receiver up from zero without carrier, writes its
       node voltages, and takes them as .nodeset hints for the operating
       point of the carrier run. Every command bench and the drawn
       amplifier's noise bench fail when ngspice falls back to a transient
       operating point that the deck did not ask for with optran, and idd
       starts from the supply ramp.
     - ``chain.venv_dc_mv`` and ``chain.bit_errors`` at ss_cold on seeds 99
       and 7 (design notes); tests/test_chain.py
   * - R25
     - The sign-off took 40 to 75 minutes, 84% of it in the carrier stage,
       and gear at reltol 1e-4 read the 2% step 1.4 to 2% high.
     - serious
     - The stage leaves out the comparator and the unbiased doubler run,
       crosses the power-up in long steps and integrates the carrier by the
       trapezoidal rule at a uniform 40 ps, with the source set where the
       rule's frequency warping puts the carrier.
     - the stage against its 10 ps reference at every corner, and the CPU
       time of every bench (design notes); the CI wall time
   * - R26
     - The model's centre law raised when a centre was zero or the two
       centres differed in sign, which would stop the model bench after a
       mend of vamp's centre.
     - minor
     - centre = c0 + a swing^1.5, either sign.
     - tests/test_model.py (opposite-sign and zero centres)
   * - R27
     - The model's SNR took the noise over 1 to 50 kHz, about half the rms
       that reaches the comparator's decision, so it read up to 7.6 dB high.
     - minor
     - The SNR takes the noise of vamp against vmid from 10 Hz to the
       comparator's bandwidth, 1/(2 t_d), and the 1 to 50 kHz figure stays
       with the noise row. Each printed figure names its band.
     - ``model.snr_0p6_db`` (row model_snr_stretch)
   * - R28
     - The bit error rate record plotted log10 BER down to -400 and did not
       say why its transient points lay above the equation.
     - minor
     - The record plots the SNR against ASK index and available power with
       the 11 dB line and states where it is crossed, and explains the
       half-bit decisions.
     - make ber (design notes)
   * - R29
     - settle was a combinational OR of registers and could glitch when en
       rose.
     - minor
     - settle is driven by its own flop, fed from the next count and rx_req,
       with the same cycle timing.
     - the reset test's settle checks; row logic_reset; the logic bench
   * - R30
     - The doubler's minimum-size replicas move venv's level by up to 18% and
       env_tau to 0.48 us over the samples, and on ss_hot sample 7 the
       stage's holds read the step 7.3% above 8 and 6 us holds, because the
       level creeps for microseconds.
     - minor
     - None yet. Longer holds cost too much for the creep's length; a return
       to the lower level, with the step as the mean of rise and fall, would
       cancel it. Listed in signoff/pending.
     - the hold runs on ss_hot samples 7 and 3 (design notes)
   * - R31
     - The receiver drew 1.89 uA at tt against the specification's budget of
       1.25 uA, 2.35 uA at ff_hot and 2.72 uA at the ss, bcs, 1.08 V, -40 C
       crossing. The OTA ran at 1.41 uA to speed the first return to the
       level held at release, and a flat cut would have taken that edge past
       8 us at ss_hot.
     - serious
     - ibias_ota is cut from 75 to 40 nA (OTA about 0.75 uA). A release
       boost raises ipr, the nref diode and the replica cells 2.5 times from
       en until a timer trips 53 to 61 us after release, so the output
       recentres faster over the first half-bits. Its end moves no output
       level and leaves no static current. idd averages after the boost and
       prints the charge of the first 200 us after en.
     - rows rx_current_budget (``idd.rx_ua`` at most 1.25 uA at tt) and
       rx_current_corners (2.5 uA at every corner); ``idd.wake_pc``; the
       delay rows over the samples; idd at every crossing (make crossings)
   * - R32
     - vamp's levels centred 38 to 63 mV below vmid at 2% ASK and 150 to 200
       mV below at 20% ASK. Each pseudo-resistor pair is current-limited at
       the output swing, and its floating middle, gate and copy nodes pump
       charge from vout while it is high into centre, so the levels shift
       until the limited currents balance.
     - serious
     - Follower and copy of each bias cell at 0.3/1 um in place of 1/4 um,
       each element's bias cells redrawn beside its pair with short tracks,
       and two equal MIM units from centre to vout and vss that split the
       swing over the two pairs.
     - rows centre, centre_mismatch and centre_mismatch_ss_hot
       (``chain.dc_offset_mv`` within 20 mV of vmid); row decode_ask20 and
       ``chain.dc_offset_ask20_mv``; make centre (amplifier alone, square
       and sine)
   * - R33
     - A steady raise of the recentring was capped by the high-pass row
       (2.77 kHz at ff_hot against 3 kHz) and bought about 0.3 us on the
       slowest edge.
     - minor
     - The recentring is raised only by the release boost, which ends
       53 to 61 us after release. ipr is 13 nA, with the high-pass corner at
       ff_hot held under 3 kHz.
     - row hp_corner; the delay rows over the samples at ss_hot
   * - R34
     - Release just after a mid-bit edge, or at a boundary, before a
       different bit: dout keeps its settle state and that bit is lost (wake
       290, 245 us).
     - serious
     - Not mended; out of reach at the boundary.
     - rows wake_held_after_edge, wake_held_at_boundary
