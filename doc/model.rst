Behavioural model
=================

The behavioural model (bedsha/model.py) computes each held sample of bedsha from the input at its sampling
instant. Every parameter comes from a block simulation that the model bench (bedsha/model_bench.py, bench
``model``) runs at the same corner on the sign-off header and netlist, with the op-amp and the trim DAC
extracted as in every bench of the macro. The same bench runs the whole-macro SFDR transient that the model is
compared with. Voltages are differential unless a side is named.

Equations
---------

Each side is sampled through its bootstrapped switch S1 and the 100 ohm source into CH, so the level on CH lags
the input at the sampling instant by the series resistance times CH:

.. math::

   v_{s} = \bigl[v_p - (R_s + R_{on}(v_p))\,C_H\,\dot v_p\bigr] - \bigl[v_n - (R_s + R_{on}(v_n))\,C_H\,\dot v_n\bigr]

The switches leave a residue of charge injection as they open, a cubic in the sampled level:

.. math::

   q = v_s + r_{ci}(v_s)

In hold, the op-amp needs an input error e(v) to hold its output at v, so the settled output solves

.. math::

   v_f = q + e(v_f)/\beta, \qquad A = -1/e'(0)

The production trim removes the offset (the settled output at q = r_ci(0)) to within the corner's step Δ, so
the settled output is shifted by o - Δ round(o/Δ) - o.

The outputs are not reset in the sample phase. Hold starts from m times the previous settled output, slews at SR
and then settles linearly with tau, and is read t_r = 22 ns after the hold edge:

.. math::

   s = v_f - m\,v_{f,prev}, \qquad t_{slew} = \max(|s| - SR\,\tau, 0)/SR

.. math::

   r_{loop} = \operatorname{sign}(s)\,\min(|s|, SR\,\tau)\,e^{-(t_r - t_d - t_{slew})/\tau}

A slow part of settling, with a time constant near 13 ns at typical, is still present at the read time (design
notes, slow settling tail). It is carried as a cubic in the settled level and the step:

.. math::

   r_{tail} = \sum_{i=0}^{3}\sum_{j=0}^{i} c_{ij}\,v_f^{\,i-j}\,s^{\,j}

The held sample is v_f - r_loop - r_tail plus Gaussian noise with the sampled and hold-phase noise estimates
(sigma_s and sigma_h), drawn by numpy's default generator with seed 1. The SFDR figures leave the noise out,
since the transistor transient has none.

Each term is one function of the model, named after it:

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Function
     - Term
     - Parameters
   * - bootstrap_tracking
     - lag of the sampled level through the switch
     - Ron(v) (quadratic), Rs, CH
   * - charge_injection
     - residue of the opening switches
     - r_ci (cubic)
   * - finite_gain
     - settled output with the op-amp's input error
     - e(v) (degree 5), A, beta
   * - trim_quantization
     - offset left by the production trim
     - Δ
   * - settling
     - slewing and linear settling from the previous level
     - SR, tau, t_d, m
   * - settling_tail
     - slow settling left at the read time
     - c_ij (ten coefficients)
   * - noise
     - sampled and op-amp noise
     - sigma_s, sigma_h

Block simulations
-----------------

The bench writes each deck into its run folder with ``.include`` of $SIGNOFF_HEADER and $SIGNOFF_NETLIST, runs
at most three ngspice processes at once on one thread each, and exits non-zero with no figure when a run fails,
prints an ngspice error or leaves a result missing or garbled.

.. list-table::
   :header-rows: 1
   :widths: 14 44 42

   * - Deck
     - Circuit and analysis
     - Parameters
   * - gain
     - hold configuration of the loop bench (op-amp, S3, CH, load, DAC, bias), closed at DC through its return
       sources; an operating point at each of 11 output levels from -0.5 to +0.5 V, and one at code 17
     - e(v), A, Δ (from the error shift between codes 16 and 17, divided by beta)
   * - staircase
     - whole macro, 38 periods of 85 ns whose holds are stretched to 59 ns; the input levels (-0.5 to +0.5 V in six
       steps) follow a de Bruijn sequence, so that every ordered pair of levels occurs once
     - m, SR, tau, t_d, c_ij, r_ci (settled level at 45 to 58 ns into hold less the finite-gain term)
   * - tracking
     - one bootstrapped switch clocked as in the sample phase, 100 ohm source, CH to a 0.8 V far plate through
       100 ohm; the source is a triangle from 0.35 to 0.85 V at the sine's largest slope (3.44 V/us)
     - Ron(v), from the lag of the capacitor voltage behind the source
   * - noise
     - the noise bench's deck (sample and hold configurations, .noise)
     - sigma_s, sigma_h (estimates)
   * - transient_full, transient_half
     - the sfdr bench's deck at 0.25 and 0.125 V a side, the whole output waveform written with 16 digits
     - the transistor SFDR and its floor

Beta is not simulated. The architecture's budget value of 0.86 is used, and it only decides how the settled
level's error is split between finite_gain and charge_injection, since r_ci is fitted to what finite_gain leaves.

Figures and the floor
---------------------

The bench prints the model's SNDR over 4096 samples with 449 cycles (2.1924 MHz) and its noise, the model's SFDR
over 64 samples with 7 cycles (2.1875 MHz) without noise, and the transistor SFDR from 64 held samples read 22 ns
into each hold phase of the full-amplitude transient. It also prints HD2, HD3 and HD5 of both, the model's HD3 at
9.0625 MHz and the HD3 of each group of terms alone (static: injection, gain and trim; tracking; settling and
tail).

The floor of the transient is read at the bin of its largest spur. For a spur of harmonic order k, the
half-amplitude run must hold the full run's harmonic scaled by 2^-k at that bin, with the same phase. What the
half run holds beyond that is taken as the transient's own floor (transistor_floor_uv). sfdr_error_db, the
magnitude of the difference between the model and transistor SFDR, is printed only where the spur is at least
10 dB above that floor (transistor_floor_margin_db), so the row model_agreement fails where the floor is not
shown.

Results
-------

The figures below come from ``signoff sim signoff/bedsha.toml model --corner NAME``, with the op-amp and the DAC
extracted and the other leaves as schematics: typ_1p20V_27C at commit a7cca5f, both slow corners at commit
1b36040 and fast_1p32V_125C at commit 6dc7168. The later commits changed only the gain deck's tolerance (at
slow_1p08V_125C its input errors moved by less than 0.2 nV) and the staircase's final-window check. Harmonics are in uV of the 0.5 V
differential sine at 2.1875 MHz. The SNDR includes the .noise estimates.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 16

   * - Figure
     - typ_1p20V_27C
     - slow_1p08V_m40C
     - slow_1p08V_125C
     - fast_1p32V_125C
   * - SNDR, model with noise (dB)
     - 60.76
     - 62.29
     - 60.28
     - 58.98
   * - SFDR, model (dB)
     - 105.8
     - 110.2
     - 97.51
     - 89.42
   * - SFDR, transistors (dB)
     - 110.7
     - 107.9
     - 99.01
     - 102.2
   * - sfdr_error_db (dB)
     - 4.97
     - 2.33
     - 1.49
     - 12.78
   * - order of the transistors' largest spur
     - 2
     - 3
     - 3
     - 3
   * - floor of the transient at that bin (uV)
     - 0.15
     - 0.525
     - 0.183
     - 0.232
   * - spur above the floor (dB)
     - 19.71
     - 11.73
     - 29.73
     - 24.47
   * - HD2, model (uV)
     - 2.25
     - 1.04
     - 1.48
     - 1.45
   * - HD2, transistors (uV)
     - 1.45
     - 1.24
     - 1.61
     - 0.577
   * - HD3, model (uV)
     - 2.57
     - 1.55
     - 6.65
     - 16.90
   * - HD3, transistors (uV)
     - 0.227
     - 2.02
     - 5.6
     - 3.88
   * - HD3, transistors at half amplitude (uV)
     - 0.0353
     - 0.608
     - 0.518
     - 0.254
   * - HD5, model (uV)
     - 0.0365
     - 0.0446
     - 0.646
     - 0.934
   * - HD5, transistors (uV)
     - 0.0421
     - 0.589
     - 0.425
     - 0.376
   * - HD3 of the static terms alone (uV)
     - 1.34
     - 0.761
     - 5.68
     - 6.59
   * - HD3 of tracking alone (uV)
     - 0.0736
     - 1.11
     - 0.555
     - 0.645
   * - HD3 of settling and tail alone (uV)
     - 1.26
     - 0.589
     - 1.07
     - 10.34
   * - SFDR, model at 9.0625 MHz (dB)
     - 100.4
     - 99.18
     - 95.18
     - 87.61
   * - HD3, model at 9.0625 MHz (uV)
     - 3.63
     - 5.49
     - 8.71
     - 20.82

sndr_model is met at every corner, with the least margin at fast_1p32V_125C (58.98 dB), where the hold-phase
noise estimate is largest. model_agreement is met at both slow corners and missed at typ_1p20V_27C and
fast_1p32V_125C (signoff/pending).

At slow_1p08V_125C the transistors' spur is a third harmonic of 5.60 uV that falls to 0.52 uV at half amplitude,
close to the 0.70 uV of a pure cubic, and the model puts 5.68 of its 6.65 uV in the static terms, so the
mechanism is static there. At slow_1p08V_m40C the model's third harmonic rises from 1.55 to 5.49 uV between 2.19
and 9.06 MHz, with tracking its largest part, so the mechanism is dynamic. At typ_1p20V_27C the transistors' spur is the second
harmonic. At fast_1p32V_125C the model's third harmonic is more than four times the transistors', mostly from the
slow tail, whose ringing the stretched staircase does not read in the state of a 20 MS/s sine.

At slow_1p08V_m40C the half-amplitude run holds 0.61 uV of third harmonic against 0.25 uV for a pure cubic, so the
floor estimate (0.52 uV, 11.7 dB under the spur) includes part of the dynamic harmonic, which does not scale as a
cube. The estimate errs on the side of a higher floor.

The parameters that the block decks gave:

.. list-table::
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - Parameter
     - typ_1p20V_27C
     - slow_1p08V_m40C
     - slow_1p08V_125C
     - fast_1p32V_125C
   * - A (dB)
     - 73.90
     - 76.49
     - 67.86
     - 69.79
   * - e(v) at -0.5, 0 and +0.5 V (uV)
     - 350.8, 246.2, 141.6
     - 307.2, 228.9, 150.6
     - 425.5, 205.1, -15.2
     - 423.9, 244.1, 64.2
   * - SR (V/us)
     - 415
     - 288
     - 242
     - 468
   * - tau (ns)
     - 1.17
     - 1.39
     - 1.48
     - 0.78
   * - t_d (ns)
     - 1.32
     - 3.73
     - 1.12
     - 1.63
   * - m
     - 0.315
     - 0.517
     - 0.434
     - 0.185
   * - tail at -0.5, 0 and +0.5 V held twice (uV)
     - 0.0, 11.9, 28.7
     - 5.9, 13.5, 21.1
     - 5.5, 14.9, 25.9
     - -42.5, 7.7, 58.9
   * - Ron at 0.35, 0.6 and 0.85 V (ohm)
     - 84.8, 90.3, 96.0
     - 136.0, 148.6, 162.6
     - 153.3, 163.8, 175.0
     - 58.2, 61.3, 63.5
   * - Δ (mV)
     - 0.573
     - 0.532
     - 0.477
     - 0.568
   * - sigma_s and sigma_h, estimates (uV)
     - 113.7, 305.7
     - 96.1, 256.0
     - 125.1, 321.0
     - 135.0, 377.1


The transistor transient at 9.0625 MHz is not part of the bench. The mechanism of each corner is read from the
model's own terms at 2.1875 MHz and from its HD3 at 9.0625 MHz.

Model fault
-----------

The planted model fault is tests/faults/miller_capacitors_smaller.patch: the op-amp's cascode compensation
capacitors C1 and C2 at 0.62 of their area (23.6 by 26.2 um, about 0.93 pF against 1.5 pF), in the schematic and
the layout alike, so that the extracted op-amp carries it. The hold loop's phase margin falls and its gain peak
near 400 MHz rises, so the hold-noise estimate of the noise deck grows, and the slow settling tail grows with it.
signoff plants it in a copy, rebuilds the op-amp's netlist, layout and extraction, and runs the model bench at
every corner; sndr_model must fail.

A fault is caught only when the bench runs at every corner and a figure fails at one at least: a bench that
stops with an error is no catch. The figures below come from ``signoff sim signoff/bedsha.toml model --corner
NAME`` at each corner in a patched copy of commit aa56682 with the bench's check on the fitted switch resistance
(below), four runs at once:

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 16

   * - Figure, fault planted
     - typ_1p20V_27C
     - slow_1p08V_m40C
     - slow_1p08V_125C
     - fast_1p32V_125C
   * - SNDR, model with noise (dB, at least 58)
     - 58.76
     - 60.58
     - 58.45
     - 56.52 (missed)
   * - SFDR, model / transistors (dB)
     - 91.7 / 93.9
     - 94.1 / 91.0
     - 95.5 / 88.9
     - 83.9 / 82.6
   * - sfdr_error_db
     - 2.15
     - 3.06
     - 6.58
     - 1.27
   * - HD3, model / transistors (uV)
     - 12.9 / 10.1
     - 9.9 / 11.4
     - 8.4 / 17.9
     - 31.8 / 36.8

At fast_1p32V_125C, where the clean design has the least SNDR margin, the fault takes it below the limit. The
transistors' third harmonic rises 3 to 40 times over the clean design's, and at typical and at fast the model
follows it to within 2.2 and 1.3 dB of SFDR, from its settling term (11.7 and 34.6 uV of settling and tail
alone), where the clean design's microvolt harmonics left it 5 and 13 dB apart. At slow and 125 C the model
gives half the transistors' third harmonic, and at slow and -40 C the transistors' largest spur is the fifth
harmonic (14.1 uV), which the model does not carry.

Two other sizes were run first, each in a patched copy of commit aa56682 with ``signoff sim`` of the model
bench. At half the area (21.2 by 23.5 um) the bench gave 59.11 dB of SNDR at
slow_1p08V_m40C, but at fast_1p32V_125C the staircase's output still moved 59.6 uV over its final window, against
the 50 uV that the bench accepts, and the bench stopped there. At 0.6 of the area it missed sndr_model at
fast_1p32V_125C (56.28 dB), but the whole-macro decks lost their operating point at slow_1p08V_m40C (design notes).
A scratch run of the noise deck with the capacitors at 0.7 of their area raised the hold noise enough to move the
SNDR by about 1.4 dB at typical, not enough to fail.

Candidates not planted, each run in a patched copy or with its block deck swapped into the CI run of commit
f93c8d8:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Patch
     - Result
   * - tests/faults/boost_capacitor_tenth.patch, the bootstrap's boost capacitor at a tenth of its area
     - At slow_1p08V_125C 55.97 dB of SNDR (model_agreement 3.70 dB), with the model's third harmonic at 629 uV,
       of which 624 uV from tracking, against 965 uV for the transistors. At slow_1p08V_m40C the switch's
       resistance rises above 5 kohm from about 0.62 V up, the tracking deck's capacitor no longer follows its
       source, and the bench stops with an error, as it must when a block result makes no sense.
   * - the boost capacitor from 5.3 to 9.4 um square (16.3 um drawn), tracking deck alone at three corners, the
       other block results of that CI run kept
     - slow_1p08V_125C fails only at 5.5 um and below (57.93 dB at 5.5). At slow_1p08V_m40C the switch stalls at
       5.6 um and below, and at 5.7 um the quadratic fit of its resistance falls to -647 ohm at 0.35 V, a
       result that the bench now refuses. There is no size at which the bench runs at -40 C and fails at 125 C.
   * - tests/faults/bias_resistor_doubled.patch, the beta multiplier's core resistor at twice its length
     - SNDR 60.46, 60.00 and 58.99 dB at typ_1p20V_27C, slow_1p08V_125C and fast_1p32V_125C, since the noise
       estimates set it. The transistor SFDR fell to 84.4 and 73.2 dB at the first two, and the model followed to
       79.8 and 76.9 dB. At slow_1p08V_m40C the transient overran the bench's time-out of the time (1,500 s), with fifteen runs sharing the cores.
   * - S1 opened with the bottom-plate switches (S1's late phase taken before the clock generator's two delay
       gates), staircase deck alone at three corners
     - the charge-injection residue moved by at most 80 uV and stayed nearly linear in the level; the model's
       SNDR moved by less than 0.01 dB. A bootstrapped switch's charge barely depends on the level.

The fitted switch resistance is now checked: a quadratic that falls to zero or below anywhere from 0.35 to 0.85
V is a block result that makes no sense, and the bench stops with an error (tests/test_model.py).
