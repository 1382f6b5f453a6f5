Design review
=============

The plan was reviewed against the specification before any design work, and again for two cases found later by
reading. The landed circuit was then read from its netlists and the run folders of a clean-clone CI run (D1 to
D6), and the built specification once more from its netlists, its extracted op-amp and a CI run (F1 to F9). Each finding below has its failing case, its severity, the fix as built (or the reason for none) and the
test or sign-off run that covers it. Runs are named by their signoff bench and corner; "CI" means the whole
``signoff run signoff/bedsha.toml`` that CI makes.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 28 28

   * - Id
     - Severity
     - Failing case
     - Fix as built
     - Covered by
   * - R1
     - blocker
     - DAC unit current mirrored from the beta multiplier, so the input-referred step follows Id/gm of the input
       pair: a 5 mV part trimmed at 27 C is left at 1.65 to 4.7 mV at 125 C.
     - Each DAC cell is a scaled replica pair of an input device at the same current per um of width, driven by a
       fixed step from an rppd divider between vcmi and vcmo, so its current tracks the input pair's gm.
     - trim bench (offset_trimmed_cold, offset_trimmed_hot over 20 samples), which also prints the measured step at
       -40, 27 and 125 C (step_cold_mv, step_room_mv, step_hot_mv).
   * - R2
     - major
     - 10 um2 input and folding devices give about 2.9 mV output sigma, more than 31 steps of 0.4 mV can reach.
     - Input devices 20 um2, folding sources and sinks at least 30 um2, step 0.52 to 0.6 mV for 8 mV each way.
     - trim bench (offset_pretrim and the chosen codes over 20 samples); the trim procedure's tests at codes 0 and 31.
   * - R3
     - blocker
     - AC benches with X and Y held through 1 Tohm to a fixed level leave the hold loop open at DC, so the outputs
       sit at a rail and the margins are read at a saturated point.
     - X and Y return to their own outputs through 200 Mohm in series with 0.2 V, since ngspice's gmin and the
       leakage at 125 C swamp 1 Tohm; the S3 gates get their on-state level through 10 Mohm for the same reason. The
       trim DAC stays in the bench.
     - loop and cmloop benches at every corner, which print dc_out_diff_mv, dc_out_cm_v and dc_x_v.
   * - R4
     - blocker
     - Both CMFB loops close inside the op-amp leaf, so a deck could not cut them.
     - Each control line is brought out as a pin pair (cmfb1_out, cmfb1_in, cmfb2_out, cmfb2_in), joined by name
       in the top level.
     - cmloop bench: cmfb_first_stage_margin and cmfb_second_stage_margin at every corner.
   * - R5
     - blocker
     - A second-stage CMFB error amplifier comparing 0.6 V inputs has no headroom at slow and -40 C.
     - The sensed output common mode and vcmo are each divided to about 0.3 V by matched rppd dividers into a PMOS
       pair.
     - startup_common_mode and cmfb_second_stage_margin at slow_1p08V_m40C.
   * - R6
     - major
     - A transmission-gate reset of the second-stage outputs at 0.6 V does not conduct at slow and -40 C.
     - Only the first-stage outputs are reset, by a PMOS switch driven by p1rb.
     - settle bench at slow_1p08V_m40C.
   * - R7
     - major
     - A single-pole settling budget with 70 MHz at slow takes about 26.6 ns against 22 ns.
     - Unity-gain bandwidth of at least 110 MHz with 60 degrees at slow under the hold load, slewing budgeted.
     - settle bench at every corner; the loop bench prints ugb_mhz beside pm_deg.
   * - R8
     - major
     - With Cc of 1.5 pF the op-amp noise and a -60 dBc HD3 give 57.5 dB SNDR against 58 dB.
     - Cc at least 1.5 pF a side; THD held to -63 dBc at every corner.
     - sfdr bench prints thd_db; sndr_model is open until the model is built (signoff/pending).
   * - R9
     - major
     - With a beta-multiplier bias the loop gain falls as the currents rise with temperature, so a design sized at
       slow and -40 C loses gain at slow and 125 C.
     - The corner slow_1p08V_125C is in the lock; gain and saturation margins are stated at every corner.
     - every row at slow_1p08V_125C; the loop bench prints gain_db.
   * - R10
     - major
     - At a full-scale step between samples at 1.32 V the bootstrapped gate rises faster than the left plate, so S1
       sees 1.62 to 1.69 V gate to drain.
     - The case did not appear in simulation, because the 100 ohm source sags while S1 turns on. The overstress
       found instead was in the gate-drive devices of the bootstrap cell, and was cured with a bottom-plate capacitor
       and a slower gate PMOS (design notes, bootstrapped switch). The worst gate-to-source or gate-to-drain of any
       device in the cell was 1.40 V at fast_1p32V_125C in a scratch transient of the four cells with the clock
       generator; the settle bench reads only the main switches.
     - settle bench prints switch_vgs_max_v and switch_vgd_max_v at every corner; sfdr_high prints the same.
   * - R11
     - major
     - The benches come to 20 to 25 long transients, so a whole run takes 30 to 38 minutes.
     - Trim transients of at most 3 periods with no step cap; faults aimed at short benches.
     - CI wall time and one timed sfdr run, reported with this landing.
   * - P1
     - major
     - A trim register inside the macro that drives trim[4:0] clashes with a chip that ties the pins, and when the
       chip loads it instead, every reset returns the code to 16 and the part converts with its untrimmed offset
       while every analog row still passes.
     - The DAC is driven only from the trim[4:0] pins, which the chip holds at the production code. The trim
       register is not part of the macro. It will be an optional driver of those pins outside it, reloaded after
       every reset.
     - The top level has no trim-register pins (spice/bedsha.spice). The register outside the macro takes the fuse
       code at every reset release, checked by logic_bench and logic_reset and by the planted fault
       fuse_code_not_reloaded (Trim register, sections Reset and Verification).
   * - P2
     - major
     - The settling row could be signed off on the schematic op-amp, while the requirement is the extracted one. A
       20% bandwidth loss from layout parasitics leaves about 0.8 mV where the schematic shows 0.16 mV.
     - The drawn op-amp and trim DAC run extracted in every bench of the macro at every corner, with their fingers
       merged back into one device each (design notes, finger mismatch). Each bench prints which leaves ran
       extracted, and the top level's wire loads on fold_p and fold_n are gone.
     - Every row of signoff/bedsha.toml; the post line "leaves extracted" of each run.
   * - D1
     - major
     - The hold loop has 7.96 to 9.40 dB of gain margin at its -180 degree crossing, and the settle waveform at
       fast_1p32V_125C rings near 500 MHz. The loop post read only the first unity crossing.
     - The loop post reads the phase margin at every unity crossing and prints gain_margin_db. A sizing with the
       folding sinks at 260u instead of 120u met 10 dB on the extracted op-amp but took offset_trimmed_hot to 1.84 mV, so
       the landed sizing is kept until D2 is fixed.
     - Project rows gain_margin (at least 10 dB, open in signoff/pending with its six attempts) and
       hold_loop_crossover; unit tests of a two-crossing loop in both orders.
   * - D2
     - major
     - The trimmed offset at 125 C reaches 1.19 mV against 0.35 mV at 27 C, most of it drift that a 27 C trim can't
       see.
     - The cause is the 2 nm length mismatch of the 0.5u folding sources M5/M6 (design notes). Three resizings cut
       it and cost the first-stage CMFB margin at fast, so none is kept.
     - trim bench over 20 samples at -40, 27 and 125 C; open as offset_drift in signoff/pending.
   * - D3
     - major
     - CI spends about 10,500 CPU-seconds with forced 10 and 20 ps steps, and the held samples carry six digits.
     - sfdr decks at a 100 ps step with nine-digit samples, the power deck at 100 ps, trim_every_corner moved to
       make trim-corners, the configurations run side by side, and the budget written in doc/cpu_budget.rst.
     - The CI wall time; timed runs of sfdr and power at both steps at typ_1p20V_27C (CPU budget).
   * - D4
     - minor
     - The op-amp and DAC schematics are label-connected grids in netlist order.
     - Both are drawn by function with wires, in titled groups, with the same netlists.
     - LVS of both drawn leaves in their configurations.
   * - D5
     - minor
     - The outputs are not reset in the sample phase, so each hold starts from the last held level, and the settle
       bench tried only -FS before +FS.
     - The settle bench takes the previous level as a parameter. -FS is the worst case at three corners, mid-scale
       at slow and -40 C (design notes).
     - Locked row settling (-FS) and project row settling_previous_level (mid-scale and +FS) at every corner.
   * - D6
     - major
     - The output common mode under mismatch spreads 0.98 to 18.2 mV from 0.6 V over 10 samples.
     - The second-stage CMFB integrator's pair is 16u by 2u and its mirror 4u by 8u, which held 4.98 of the 5.0 mV
       sigma.
     - Project row output_common_mode_mismatch, loop bench DC point over 20 samples at typical.
   * - F1
     - blocker
     - offset_trimmed_hot reached 1.541 mV against 1.5 at one of 20 samples: the 0.5u folding sources M5/M6 carried
       the whole folding current under CMFB1 and drew 2 nm of length mismatch whatever their area.
     - The sources are split into a fixed share M5a/M6a (220u by 2u, biased from the reference, two thirds of the
       current) and a CMFB1 share M5/M6 (70u by 1u). Their drift from 27 to 125 C for 2 nm fell from 0.331 mV to
       0.11 mV for both shares together (design notes, folding sources split).
     - offset_trimmed_cold and offset_trimmed_hot over 20 samples; first_stage_cm_residue_mv of the loop bench.
   * - F2
     - major
     - The hold noise was 302.9 to 377.2 uV against the 145 uV budget.
     - The noise bench prints the hold noise by device group from the per-device spectra. The re-balance did not
       lower it (256.8 to 382.9 uV in the CI run of 3741cec), and a larger Cc or a weaker second stage lowered it by
       4 to 8% only, at the cost of the crossover or the phase margin (design notes).
     - Project row hold_noise (at most 245 uV), open in signoff/pending with its attempts.
   * - F3
     - major
     - The gain margin was 7.55 to 8.95 dB (6.73 dB at a crossing).
     - The NMOS cascode current rose to 1.75 times with the sinks at their own bias (gm7/gm1 2.69 to 2.85), and Cc
       is 1.45 pF, giving 10.05 to 11.54 dB on the mirrored, extracted op-amp. Two larger sizings reached 12 dB and
       lost the phase margin at fast (design notes, gain margin).
     - Project row gain_margin at every corner.
   * - F4
     - major
     - The extracted op-amp was asymmetric (sp 99.6 against sn 127.6 fF), because the layout script put each net
       on the nearest free track.
     - The op-amp is redrawn as two mirror-image halves with explicit wiring and its common-centroid pairs on the
       axis. The pairs now differ by 1.56% (fold), 0.53% (o1), 0.05% (sp, sn), 0.33% (out) and 0.80% (in). The
       extracted SFDR is 106.72 dB at typical and 88.99 dB at fast against 107.68 and 92.67 dB with the schematic
       op-amp, with the second harmonic at 0.21 uV (signoff sim of sfdr in the working tree).
     - make merged runs bedsha.pair_caps, which fails over 2% (tests with a symmetric pair and a 10% pair in both
       orders); the op-amp's configuration ends SIGNOFF PASS with its layout fault.
   * - F5
     - blocker
     - model_agreement was 5.04 dB at typical and 12.72 dB at fast, because the model's static transfer came from
       stretched staircase holds.
     - The static transfer is read from levels held over normal 24 ns holds inside the model's own staircase deck
       (doc/model.rst).
     - model_agreement at every corner.
   * - F6
     - major
     - CI took 59 to 68 minutes; the model fault reran the whole model bench at four corners.
     - The transient's floor comes from the full run's non-harmonic bins, the half-amplitude run is gone, and the
       model fault is a command on the model's block decks alone (doc/model.rst, doc/cpu_budget.rst).
     - CI wall time; pending row ci_time while over 30 minutes.
   * - F7
     - major
     - settling_40msps was 1.78 mV at slow and -40 C and 0.79 mV at fast.
     - A third of Cc switched out by mode40 cost the 40 MS/s phase margin (45.6 to 56.1 degrees against 60) and was
       not kept. The re-balance took the 40 MS/s gain margin to 11.5 to 13.2 dB and the settling at fast to
       0.0095 mV; slow and -40 C is left at 1.308 mV, limited by the crossover.
     - settling_40msps and gain_margin_40msps.
   * - F8
     - major
     - The output common mode reached 10.50 mV at one crossing over 20 samples, and sat 4 to 5 mV low at 125 C on
       the nominal part.
     - The CMFB2 integrator's mirror at 2u by 16u keeps its diode above 4 Ut at 125 C, so the nominal error is at
       most 1.25 mV; the spread stays at 1.8 to 2.0 mV sigma, and the worst of 80 samples is 5.25 mV (design notes).
     - output_common_mode_mismatch over 20 samples at all four corners.
   * - F9
     - major
     - A failed operating point silently became a transient one, and at slow and -40 C it failed for some sizes.
     - The whole-macro 20 and 40 MS/s decks start from a transient operating point and stop unless the reference
       and the output common mode are where they must be before the first sample.
     - function, settle, sfdr, sfdr_high, settle40 and sfdr40 at every corner.
