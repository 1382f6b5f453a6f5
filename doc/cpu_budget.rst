CPU budget
==========

CI runs on 8 cores and must end within 30 minutes, which allows 240 CPU-minutes in all. Every ngspice run is
single-threaded, and the three configurations run side by side (make signoff), so the cores stay busy until the
last long transient ends.

Budget by configuration
-----------------------

The seconds below are the wall seconds of each run in the clean-clone CI run of commit 3741cec, read from the run
folders, with eight or more ngspice processes sharing the eight cores, so each reads higher than it would alone.
The three configurations run side by side (make signoff). Within a configuration signoff starts its runs in the
order of the specification's rows, the locked file first, and the bench order in the configuration plays no part.
The project's own rows are listed longest first, but the model bench's four corners sit behind 49 runs of the
locked rows before them, and each takes three cores while signoff counts it as one.

.. list-table::
   :header-rows: 1
   :widths: 16 44 10 14 14

   * - Configuration
     - Bench
     - Runs
     - Wall s a run
     - Wall s
   * - bedsha
     - model (block decks, staircase and one sfdr transient a corner)
     - 4
     - 1281
     - 5124
   * - bedsha
     - sfdr
     - 4
     - 863
     - 3450
   * - bedsha
     - sfdr_high
     - 4
     - 834
     - 3337
   * - bedsha
     - sfdr40, with the 40 MS/s power
     - 4
     - 665
     - 2662
   * - bedsha
     - trim (20 samples, -40, 27 and 125 C)
     - 20
     - 98
     - 1968
   * - bedsha
     - startup
     - 4
     - 483
     - 1931
   * - bedsha
     - settle, settling_previous_level
     - 8
     - 208
     - 1662
   * - bedsha
     - power
     - 4
     - 241
     - 963
   * - bedsha
     - function
     - 4
     - 231
     - 923
   * - bedsha
     - settle40
     - 4
     - 112
     - 447
   * - bedsha
     - noise
     - 4
     - 101
     - 404
   * - bedsha
     - trim40 (nominal part)
     - 1
     - 269
     - 269
   * - bedsha
     - loop (4 corners, 20 samples each), cmloop, loop40, cmloop40, dac_steps (20 samples)
     - 116
     - about 5
     - about 700
   * - bedsha
     - flow and logic
     - 2
     - 
     - 83
   * - bedsha
     - three faults (function_typical patched at four corners, logic, the model's block decks twice)
     - 
     - 
     - 173
   * - bedsha_opamp
     - loop at four corners on the extracted op-amp, DRC, LVS and the layout fault
     - 
     - 
     - about 350
   * - bedsha_trimdac
     - trim at 27 C (20 samples) on the extracted DAC, DRC and LVS
     - 
     - 
     - about 400

That run took 3,163 s of wall time (52.7 minutes) and 23,909 s of user CPU time, against 4,087 s (68.1 minutes)
for commit d054eda. The model fault now runs the model's block decks alone at one corner (about 130 CPU seconds,
clean and patched, doc/model.rst) instead of the whole model bench at four corners (1,088 to 1,314 s of wall
time), so the three faults took 173 s. The half-amplitude transient of the model bench is gone, but its staircase
deck holds 1.4 us more of normal 20 MS/s periods for the static transfer, so a corner of the model bench still
takes 1,429 to 1,620 CPU seconds alone (1,300 to 1,460 before, single signoff sim runs of the working tree). The
re-balanced op-amp's drawn netlist is larger (110 merged devices against 88) and its second stage runs at 1.4 times
the current, so one sfdr run at typical took 841 s alone against 500 s before. The run stays over the 30 minutes
of this budget, and the overrun is kept in the pending row ci_time.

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
