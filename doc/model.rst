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

Together these two terms are the static transfer, the output read 22 ns into hold when the input level is held
from one sample to the next. A and e(v) come from the op-amp at DC, and r_ci is fitted so that the static
transfer equals the reads of held levels at 20 MS/s. It therefore also carries what settling still leaves at the
read time in that state.

The production trim removes the offset (the settled output at q = r_ci(0)) to within the corner's step Δ, so
the settled output is shifted by o - Δ round(o/Δ) - o.

The outputs are not reset in the sample phase. Hold starts from m times the previous settled output, slews at SR
and then settles linearly with tau, and is read t_r = 22 ns after the hold edge:

.. math::

   s = v_f - m\,v_{f,prev}, \qquad t_{slew} = \max(|s| - SR\,\tau, 0)/SR

.. math::

   r_{loop} = \operatorname{sign}(s)\,\min(|s|, SR\,\tau)\,e^{-(t_r - t_d - t_{slew})/\tau}

A slow part of settling, with a time constant near 13 ns at typical, is still present at the read time (design
notes, slow settling tail). The model carries only the part of it that depends on the step, since the static
transfer already holds its value for a held level. It is a cubic in the settled level and its change from the
previous sample, each term holding the change:

.. math::

   d = v_f - v_{f,prev}, \qquad r_{tail} = \sum_{i=1}^{3}\sum_{j=1}^{i} c_{ij}\,v_f^{\,i-j}\,d^{\,j}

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
     - residue of the opening switches, and of settling with the level held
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
     - the step's part of the slow settling left at the read time
     - c_ij (six coefficients)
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
     - whole macro in one transient of 4.63 us. First 38 periods of 85 ns whose holds are stretched to 59 ns, the
       input levels (-0.5 to +0.5 V in six steps) following a de Bruijn sequence, so that every ordered pair of
       levels occurs once. Then 28 normal 20 MS/s periods (24 ns phases, 1 ns gaps), in which each of the seven
       levels from -0.5 to +0.5 V is held for four periods
     - m, SR, tau, t_d and c_ij from the stretched holds (settled level at 70 to 83 ns into the period, reads at 14,
       18 and 22 ns into hold); r_ci from the read 22 ns into the fourth hold of each held level, less the
       finite-gain term
   * - tracking
     - one bootstrapped switch clocked as in the sample phase, 100 ohm source, CH to a 0.8 V far plate through
       100 ohm; the source is a triangle from 0.35 to 0.85 V at the sine's largest slope (3.44 V/us)
     - Ron(v), from the lag of the capacitor voltage behind the source
   * - noise
     - the noise bench's deck (sample and hold configurations, .noise)
     - sigma_s, sigma_h (estimates)
   * - transient_full
     - the sfdr bench's deck, the whole output waveform written with 16 digits
     - the transistor SFDR and its floor

The stretched holds no longer set the static transfer. Their settled level differs from the level that a sine's
samples see 22 ns into a normal hold by a slower part of settling, which gave the static cubic the wrong sign
(design notes, static transfer read in the sine's own state). The stretched holds give only what depends on the
step. What is left to settle 22 ns into hold (the settled level less the read) beyond the loop's own residue is
fitted over the 37 level pairs as a cubic in level and change, and the terms in the level alone are dropped. The bench stops with an error when a held level's read moves by more than 50 uV from its third
period to its fourth, or when a stretched hold moves by more than 50 uV over its final window.

Beta is not simulated. The architecture's budget value of 0.86 is used, and it only decides how the static
transfer is split between finite_gain and charge_injection, since r_ci is fitted to what finite_gain leaves.

Figures and the floor
---------------------

The bench prints the model's SNDR over 4096 samples with 449 cycles (2.1924 MHz) and its noise, the model's SFDR
over 64 samples with 7 cycles (2.1875 MHz) without noise, and the transistor SFDR from 64 held samples read 22 ns
into each hold phase of the transient. It also prints HD2, HD3 and HD5 of both, the model's HD3 at
9.0625 MHz and the HD3 of each group of terms alone (static: injection, gain and trim; tracking; settling and
tail).

The spur search looks at harmonics 2 to 9 (transistor_spur_order). Of the 31 bins between DC and Nyquist, 22
hold neither the signal nor one of those harmonics, and the largest amplitude among them is taken as the
transient's floor (transistor_floor_uv). It holds the simulator's own error and any harmonic above the ninth, so
it errs on the side of a higher floor. sfdr_error_db, the magnitude of the difference between the model and
transistor SFDR, is printed only where the spur is at least 10 dB above that floor (transistor_floor_margin_db),
so the row model_agreement fails where the floor is not shown. A record with fewer than eight such bins, or with
a value that is not a number, stops the bench.

Results
-------

The figures below are model figures from the model bench in the clean-clone CI run of commit 3741cec, with the
op-amp and the DAC extracted and the other leaves as schematics. Harmonics are in uV of the 0.5 V differential
sine at 2.1875 MHz. The SNDR includes the .noise estimates. The CPU seconds are those of the bench's ngspice runs,
which shared the cores with the rest of CI.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 16

   * - Figure
     - typ_1p20V_27C
     - slow_1p08V_m40C
     - slow_1p08V_125C
     - fast_1p32V_125C
   * - SNDR, model with noise (dB)
     - 60.73
     - 62.27
     - 60.19
     - 58.86
   * - SFDR, model (dB)
     - 107.16
     - 105.99
     - 88.50
     - 89.02
   * - SFDR, transistors (dB)
     - 106.75
     - 105.20
     - 88.48
     - 89.05
   * - sfdr_error_db (dB)
     - 0.41
     - 0.79
     - 0.02
     - 0.03
   * - order of the transistors' largest spur
     - 3
     - 3
     - 3
     - 3
   * - floor of the transient (uV)
     - 0.0314
     - 0.0767
     - 0.0406
     - 0.0358
   * - spur above the floor (dB)
     - 37.3
     - 31.1
     - 53.3
     - 53.8
   * - HD2, model / transistors (uV)
     - 0.199 / 0.23
     - 0.414 / 0.465
     - 0.131 / 0.168
     - 0.351 / 0.146
   * - HD3, model / transistors (uV)
     - 2.19 / 2.3
     - 2.51 / 2.75
     - 18.8 / 18.8
     - 17.7 / 17.6
   * - HD5, model / transistors (uV)
     - 0.107 / 0.135
     - 0.0858 / 0.0779
     - 2.35 / 2.59
     - 3.3 / 1.04
   * - HD3 of the static terms alone (uV)
     - 2.23
     - 1.91
     - 18.4
     - 18.4
   * - HD3 of tracking alone (uV)
     - 0.0736
     - 1.11
     - 0.555
     - 0.645
   * - HD3 of settling and tail alone (uV)
     - 0.05
     - 0.404
     - 0.826
     - 1.15
   * - SFDR, model at 9.0625 MHz (dB)
     - 106.43
     - 98.02
     - 87.68
     - 88.85
   * - HD3, model at 9.0625 MHz (uV)
     - 2.38
     - 6.28
     - 20.6
     - 18
   * - CPU of the ngspice runs (s)
     - 1,833
     - 1,901
     - 1,701
     - 1,710

sndr_model is met at every corner, with the least margin at fast_1p32V_125C (58.86 dB), where the hold-phase
noise estimate is largest. model_agreement is met at every corner, within 0.41, 0.79, 0.02 and 0.03 dB.

The static transfer from the held levels carries the transistors' spur, which is the third harmonic at every
corner of the re-balanced op-amp. At slow_1p08V_125C and fast_1p32V_125C the static terms alone give 18.45 and
18.37 uV of third harmonic, against 18.81 and 17.62 uV for the transistors, as the op-amp's loop gain is lowest
there. At typ_1p20V_27C and slow_1p08V_m40C the static terms give 2.24 and 1.91 uV against the transistors' 2.30
and 2.75 uV, and tracking and the tail add the rest.

Working-tree runs on the op-amp before its re-balance (commits 03f58bd and c35d909, single ``signoff sim`` runs)
gave 0.27, 3.002, 0.30 and 0.92 dB, the miss at slow_1p08V_m40C from the step's part of the tail, which the
stretched staircase reads in another state than a 20 MS/s sine's (SR 293 V/us, t_d 3.8 ns, m 0.52). Refitting the
tail over the smaller changes only moved that agreement between 1.3 and 6.3 dB, so no limit on the change was
adopted. The step's part read in normal periods, a level following a held level, would read the tail in the
sine's own state.

A corner took 1,701 to 1,901 CPU seconds in CI, which shared the cores with the other runs, and 1,429 to 1,620 s
in the working-tree runs, against about 1,300 to 1,460 s in CI with the half-amplitude transient and the
stretched staircase alone. The half-amplitude transient (3.4 us of the whole macro) is gone, and the staircase is
1.4 us longer.

The parameters that the block decks gave in the working-tree runs on the op-amp before its re-balance:

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 16

   * - Parameter
     - typ_1p20V_27C
     - slow_1p08V_m40C
     - slow_1p08V_125C
     - fast_1p32V_125C
   * - A (dB)
     - 73.90
     - 76.49
     - 67.90
     - 69.85
   * - e(v) at -0.5, 0 and +0.5 V (uV)
     - 350.8, 246.2, 141.5
     - 307.2, 228.9, 150.6
     - 424.9, 205.7, -13.6
     - 423.5, 244.8, 66.2
   * - SR (V/us)
     - 421
     - 293
     - 249
     - 475
   * - tau (ns)
     - 1.22
     - 1.43
     - 1.48
     - 0.83
   * - t_d (ns)
     - 1.29
     - 3.76
     - 1.55
     - 1.61
   * - m
     - 0.318
     - 0.518
     - 0.436
     - 0.188
   * - tail at +0.5 V after -0.5 V, -0.5 V after +0.5 V and 0 V after -0.5 V (uV)
     - -11.5, -0.6, -0.5
     - -9.8, -4.1, -3.6
     - -15.0, 0.8, 1.1
     - -22.7, 9.8, -0.1
   * - r_ci at -0.5, 0 and +0.5 V (uV)
     - -32.9, 10.9, 58.9
     - -43.3, 6.7, 58.1
     - -31.9, 11.0, 56.6
     - -55.4, 17.5, 89.3
   * - r_ci fit, rms left (uV)
     - 0.0971
     - 0.182
     - 0.132
     - 0.73
   * - held reads, third to fourth period (uV)
     - 0.0255
     - 0.0203
     - 0.145
     - 0.126
   * - Ron at 0.35, 0.6 and 0.85 V (ohm)
     - 84.8, 90.3, 96.0
     - 136.0, 148.6, 162.6
     - 153.3, 163.8, 175.0
     - 58.2, 61.3, 63.5
   * - Δ (mV)
     - 0.573
     - 0.532
     - 0.478
     - 0.569
   * - sigma_s and sigma_h, estimates (uV)
     - 113.5, 302.9
     - 95.9, 253.7
     - 124.9, 320.0
     - 134.8, 377.2


The transistor transient at 9.0625 MHz is not part of the bench. The mechanism of each corner is read from the
model's own terms at 2.1875 MHz and from its HD3 at 9.0625 MHz.

Model fault
-----------

The planted model fault is tests/faults/boost_capacitor_tenth.patch: the boost capacitor of the bootstrapped
switches sized for 0.04 pF instead of 0.4 pF (5.15 um square against 16.3 um). The weaker gate boost raises the
switch resistance and bends it over the input range, so the sampled level lags the input by an amount that
depends on the level, and the model's tracking term makes a third harmonic of hundreds of microvolts.

The fault is caught by a command of its own instead of a rerun of the model bench at every corner. signoff plants
the patch in a copy, rebuilds the bootstrap's netlists, and runs::

    signoff sim signoff/model_blocks/bedsha.toml model_blocks --corner slow_1p08V_125C --samples 0 -j 1

The configuration signoff/model_blocks/bedsha.toml adds one bench to signoff/bedsha.toml, ``python3 -m
bedsha.model_bench --blocks``. It runs the gain, tracking and noise decks alone at that corner and computes the
model's SNDR from the terms they set (tracking, finite gain, trim and noise), with the staircase's terms left out.
It reads the least SNDR of row sndr_model from the specification and exits non-zero, with a first line that
ends "under the 58 dB of sndr_model", when the SNDR falls below it. The staircase's terms move the SNDR by less
than 0.01 dB, since it is set by the noise estimates, The check runs at slow_1p08V_125C because, in an earlier
run of the model bench with this patch, the switch stopped tracking at slow_1p08V_m40C and the bench stopped
there with an error, which is no catch.

The command was run on the working tree at commit c35d909 and on a copy of it with the patch applied, one after
the other:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure, slow_1p08V_125C
     - clean
     - fault planted
   * - SNDR, model from the block decks (dB, at least 58)
     - 60.31
     - 56.01 (missed)
   * - HD3 of tracking alone (uV)
     - 0.555
     - 623.8
   * - Ron at 0.35, 0.6 and 0.85 V (ohm)
     - 153.3, 163.8, 175.0
     - 524.5, 986.6, 2177.2
   * - exit status
     - 0
     - 1
   * - CPU of the ngspice runs (s)
     - 126
     - 114

With signoff's own share, the two runs took 132 and 120 CPU seconds. signoff runs the command on a clean copy and
on the patched one, so the fault costs about 4 CPU minutes, where the earlier model fault reran the model bench
at every corner (about 7,500 CPU seconds in CI).

Two other faults were tried before this one, each in a patched copy with ``signoff sim`` of the model bench. The
op-amp's compensation capacitors at 0.62 of their area took the model's SNDR to 56.52 dB at fast_1p32V_125C, but
a patch of the op-amp's schematic and layout can't follow its re-sizing. The beta multiplier's core resistor at
twice its length left the SNDR at 58.99 to 60.46 dB, since the noise estimates set it.
