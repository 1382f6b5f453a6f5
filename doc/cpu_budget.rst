CPU budget
==========

CI runs on 8 cores and must end within 30 minutes, which allows 240 CPU-minutes in all. Every ngspice run is
single-threaded, and the three configurations run side by side (make signoff), so the cores stay busy until the
last long transient ends. Within a configuration signoff starts the benches in the order of the file, so the
longest are listed first.

Budget by configuration
-----------------------

The seconds per run are CPU seconds of one run alone on an idle machine, from the timed ``signoff sim`` runs
below. In CI the runs share the cores and each takes longer in wall time.

.. list-table::
   :header-rows: 1
   :widths: 18 22 10 12 12

   * - Configuration
     - Bench
     - Runs
     - s a run
     - CPU s
   * - bedsha
     - model (block decks and two sfdr transients a corner)
     - 4
     - 1370
     - 5500
   * - bedsha
     - trim (20 samples, -40, 27 and 125 C)
     - 86
     - 11
     - 950
   * - bedsha
     - sfdr and sfdr_high
     - 8
     - 500
     - 4000
   * - bedsha
     - startup
     - 4
     - 190
     - 760
   * - bedsha
     - power
     - 4
     - 107
     - 430
   * - bedsha
     - settle, settling_previous_level
     - 8
     - 50
     - 400
   * - bedsha
     - function
     - 4
     - 53
     - 210
   * - bedsha
     - loop (4 corners, 20 samples), cmloop, dac_steps (20 samples)
     - 48
     - 5
     - 250
   * - bedsha
     - fault opamp_inputs_crossed (function_typical)
     - 1
     - 53
     - 53
   * - bedsha
     - flow (trim register, one thread)
     - 1
     - 56
     - 56
   * - bedsha
     - logic, and the fault fuse_code_not_reloaded (logic_bench)
     - 2
     - 1
     - 2
   * - bedsha_opamp
     - loop, and its layout fault (LVS)
     - 4
     - 13
     - 60
   * - bedsha_trimdac
     - trim at 27 C (20 samples)
     - 41
     - 11
     - 450
   * - bedsha
     - sfdr40, with the 40 MS/s power (typ, slow -40 C, fast)
     - 3
     - 365
     - 1100
   * - bedsha
     - settle40
     - 4
     - 82
     - 330
   * - bedsha
     - trim40 (nominal part)
     - 1
     - 137
     - 140
   * - bedsha
     - loop40, cmloop40
     - 8
     - 10
     - 80
   * - all
     - make netlists, leaves, layout and merged; unit tests; kit rules
     -
     -
     - 120

The total is about 9,350 CPU seconds (156 CPU-minutes). The sfdr transients are half of it, and one of them,
at about 8 minutes, is the shortest time that CI can take. The 40 MS/s benches add about 1,650 CPU seconds, a
tenth over the 1,500 planned for them, and no run longer than the sfdr runs. Their seconds come from single
``signoff sim`` runs with ``-j 1`` on the shared machine, so they may read a little high (sfdr40: 367, 416 and
322 s at typical, slow and -40 C, and fast). The 20 MS/s whole-macro decks also carry the second set of switches
now, and the function run at typical took 58 s against 53 s.

The model bench adds about 5,500 CPU seconds over its four corners (1,874 to 2,144 CPU seconds a corner in the
CI run of commit d054eda). The model fault (doc/model.rst) runs it again in a patched copy, 1,900 to 2,000 CPU
seconds a corner in four ``signoff sim`` runs of the patched copy at once. The clean-clone CI run of commit
f93c8d8, with the model bench, the 40 MS/s benches, the noise bench and the trim register's logic and flow
benches, took 2,924 s of wall time (48.7 minutes), against the 30 minutes of this budget. The run of commit
d054eda, with the model fault planted as well, took 4,087 s (68.1 minutes): 2,745 s for the macro's rows and
1,314 s for its three faults, nearly all of it the model fault's four corners, which signoff ran two at a time
(about 600 to 670 s of wall time each). signoff started the deck benches (sfdr, sfdr_high and the
others) before the command benches, so the model bench and the 40 MS/s rows ran last, on cores that were
already shared. The sfdr transients, the model bench's included, are two thirds of it, and one of them, at about 8
minutes, is the shortest time that CI can take.

The model bench runs six ngspice processes a corner, at most three at once. Two of them are the sfdr deck at full
and half amplitude (each about 480 CPU seconds at typical), and the third slot takes the staircase (about 300),
the noise deck (50), the gain deck (35) and the tracking deck (5). A corner took 436 to 534 s of wall time on
the shared machine, with other runs beside it:

.. list-table::
   :header-rows: 1

   * - Corner
     - CPU s
     - Wall s
   * - typ_1p20V_27C
     - 1432
     - 501
   * - slow_1p08V_m40C
     - 1332
     - 462
   * - slow_1p08V_125C
     - 1240
     - 436
   * - fast_1p32V_125C
     - 1462
     - 534

The half-amplitude transient shows the floor at the cost of a second sfdr run. A convergence pair would cost more,
since the finer run (20 ps) takes 929 s against 500 s. No cheaper way to show the floor was found.

Changed decks
-------------

Each changed deck was run at both steps at one corner, alone on the machine (``signoff sim`` of the bench,
extracted op-amp and DAC). The step is the largest time step that ngspice may take, which a ``.tran`` line with
no maximum sets to its print step.

.. list-table::
   :header-rows: 1
   :widths: 16 16 22 22 12

   * - Deck
     - Corner
     - Before
     - After
     - Kept
   * - sfdr
     - typ_1p20V_27C
     - 20 ps: 110.70 dB, 929 s
     - 100 ps: 110.75 dB, 500 s
     - 100 ps
   * - sfdr
     - typ_1p20V_27C
     - 100 ps: 110.75 dB, 500 s
     - 200 ps: 110.68 dB, 452 s
     - 100 ps
   * - sfdr_high
     - fast_1p32V_125C
     - 100 ps: 96.71 dB, 497 s
     - 200 ps: 96.66 dB, 441 s
     - 100 ps
   * - power
     - typ_1p20V_27C
     - 10 ps: 1.7239 mW, 410 s
     - 100 ps: 1.7239 mW, 107 s
     - 100 ps
   * - function
     - typ_1p20V_27C
     - 50 ps: 0.37 mV, 71 s
     - 100 ps: 0.37 mV, 53 s
     - 100 ps
   * - trim, 3 samples and the nominal part
     - typ_1p20V_27C
     - 10 ps: 700 s
     - 100 ps: 192 s, every read within 0.3 uV
     - 100 ps
   * - settle
     - fast_1p32V_125C
     - 20 ps: 0.0780 mV
     - 10 ps: 0.0780 mV, twice the time
     - 20 ps

   * - sfdr40, no output reset
     - typ_1p20V_27C
     - reltol 1e-5: 83.55 dB, 639 s
     - reltol 1e-4: 83.94 dB, 339 s
     - 1e-4
   * - sfdr40
     - typ_1p20V_27C
     - 100 ps: 83.44 dB, 364 s
     - 200 ps: 78.64 dB, 339 s; no limit: 79.62 dB, 295 s
     - 100 ps
   * - power40 (dropped)
     - typ_1p20V_27C
     - own deck, 0.7 us: 2.568 mW, 149 s
     - read from sfdr40: 2.574 mW, no extra run
     - sfdr40

A 200 ps step saves only a tenth of an sfdr run, since the clock edges and the truncation error set most of the
steps, so the sfdr decks stay at 100 ps. The held samples are written with nine digits (wrdata), since the third
harmonic at typical is under 1 uV.

The sfdr40 deck keeps the configuration's reltol of 1e-4, which halves its time, since the 40 MS/s spurs lie
near -83 dBc, far above the floor that matters against the 60 dB limit. A coarser step lost 4 to 5 dB there
for a tenth of the time, so the 100 ps step stays. The 40 MS/s transient costs more than half of the 20 MS/s
one because its edges come twice as often and the macro now holds the second set of switches. It runs at three
corners, and its run also gives the 40 MS/s power, so the power deck was dropped. The trim40 row runs the
nominal part, because a mismatch sample costs five or six whole-macro transients (five samples took 750 s).

The trim transient keeps its three periods. Reading the first code in the first hold phase would save a third
of it, but that reading differed from the second hold phase by up to 300 uV in the same runs, while the
integrating second-stage CMFB settles.

CI run
------

The clean-clone CI run of commit 5e8fbe1 (.ci/run with an empty HOME) took 18 min 5 s of wall time and 8,002
CPU seconds of user time, and the run of commit 6b7b7e4 19 min 37 s and 8,776 CPU seconds, against 35 min 21 s and about 14,200 CPU seconds for the landing before it (commit
7573569), which ran the configurations one after another, its sfdr and power decks at finer steps, and Magic's
unmerged DAC netlist in the DAC's configuration. In the run of 5e8fbe1 the configuration of the whole macro spent
1,000 s on its benches and 58 s on its fault. The DAC's and the op-amp's configurations ended after 4 and 2 minutes.

Outside CI
----------

make trim-corners (the nominal part trimmed at each locked corner) and make crossings (each block's shortest
bench at five crossings) run by hand, and their records are kept in doc/trim_corners.txt and doc/crossings.txt.
