Design notes
============

Each entry is a failure met while building bedsha, with its cause, the fix and the run that showed it. Figures
come from schematic simulations unless an entry says otherwise.

Threshold voltages
------------------

The review of the plan assumed about 0.50 V (NMOS) and -0.47 V (PMOS) at typical and 27 C, and about 0.62 V and
-0.59 V at slow and -40 C. The measured thresholds are lower. They were taken by linear extrapolation at the gm
peak of a 5u/0.5u device at 50 mV drain-source voltage, by ``signoff sim signoff/bedsha.toml vth --corner NAME``.

.. list-table::
   :header-rows: 1

   * - Corner
     - sg13_lv_nmos (V)
     - sg13_lv_pmos (V)
   * - typ_1p20V_27C
     - 0.311
     - -0.382
   * - slow_1p08V_m40C
     - 0.408
     - -0.461
   * - slow_1p08V_125C
     - 0.285
     - -0.362
   * - fast_1p32V_125C
     - 0.185
     - -0.268

The headroom arguments of the plan stand with margin to spare at these values. The slow and -40 C corner is still
the one that limits the input pair's tail and the PMOS bottom-plate switches.

Bias and trim DAC
-----------------

The DAC's step tracks the input pair's gm as planned. In the trim bench of the whole signoff run of this landing
(20 mismatch samples at typical and the nominal part at each corner), the measured step at 27 C was 0.52 to
0.61 mV at the output, and the step at 125 C differed from the step at -40 C by at most 9% of it. The worst
trimmed offset was 1.19 mV, at 125 C.

Start-up sense too weak at slow and -40 C
   A first core in weak inversion kept its start-up device injecting, because the sense transistor could not pull
   the start-up node low. The core delivered 26 uA against a 17 uA design. A stronger sense device fixed it. That
   core was then dropped for the 4u-long strong-inversion core now used, which did not narrow the corner spread but
   settles faster. Scratch start-up runs at all four corners, from 0 V.

Core current moved with supply
   With 2u devices the core current moved 5% over 1.08 to 1.32 V, through channel-length modulation of the 4x
   device and its mirror. Lengths of 4u brought it to 4%. A cascode was not added, because it leaves no headroom at
   slow and 1.08 V.

Uneven step at the major carry
   The DAC step from code 15 to 16 was 0.37 mV against 0.50 mV elsewhere. The steering switches were not scaled
   with their cells, so the replica drains sat at different levels. Each cell's switches now scale with its current.

Step drift over temperature
   The step drifted 8% from -40 to 125 C. The tail fingers were narrower than the bias diode's, so the tail ratio
   moved with temperature. Matching the finger widths brought the drift to 6%.

Non-monotonic codes under mismatch
   Replica units of 0.2u by 0.5u, at the input device's length and current per um, gave 12 mV of threshold spread
   against 54 mV between the divider taps. In 20 mismatch samples at typical, 13 DACs were non-monotonic, with up to
   2.5 steps of deviation from a straight line. The units are now 0.8u by 2u at the input device's current per W/L,
   so their gm still tracks the input pair's. All 20 samples were then monotonic, the worst deviation from a straight
   line was 0.65 step, and the step drifted 1.6% or less from -40 to 125 C. Scratch mismatch runs of the DAC with a
   replica input pair, seeds 1 to 20.

Bootstrapped switch
-------------------

Overstress in the boost path, not in the main switch
   The review expected S1 to see 1.62 to 1.69 V gate to drain when its gate boosts ahead of a lagging left plate
   after a full-scale step. That was never seen: the 100 ohm source sags while the boost capacitor's bottom plate
   charges, and S1 conducts early in the rise. The real overstress was in the devices that pull the gate-drive node
   down. The bottom plate floats between the discharge device turning off and the input device turning on, while the
   boost capacitor lifts the gate, so it dipped to about -0.24 V and the gate-drive node followed. Two devices reached
   1.56 V at fast_1p32V_125C. A 96 fF cap_cmim from the bottom plate to vss and a 0.2u length on the PMOS that joins
   the boost capacitor to the gate brought the worst gate-to-source or gate-to-drain of any device in the cell to
   1.40 V. Scratch transients of the four bootstrap cells with the clock generator at all four corners.

Fixes that failed
   An extra NMOS from the bottom plate to the input stopped the undershoot, but then the top plate rose before the
   gate and the PMOS charger reached 1.48 V. Pulling the gate-drive node to the input instead of the bottom plate
   stalled it near vdd minus a threshold, so turn-on at 0.85 V input was very slow. A PMOS kick of that node made S3
   take 5 to 6 ns to turn on at slow and -40 C. A weak 0.5u/0.3u gate PMOS without the bottom-plate capacitor met the
   stress limit but turned S3 on 1.16 ns after phi2 at slow, over the 1 ns allowed for clock delay and turn-on. All
   were reverted.

Turn-on kick
   Each switch draws about 0.08 pC from its source terminal as it turns on, most of it into the bottom-plate
   capacitor. For S3 this comes from the op-amp output, about 0.13 V on 0.5 pF before the op-amp recovers. The
   settling budget carries it.

Non-overlap at the control edges
   Measured where the clock generator's outputs cross vdd/2, with S1 counted off only when its keeper is enabled,
   S1 is off 0.24 ns (slow_1p08V_m40C) and 0.20 ns (slow_1p08V_125C) before S3's clock rises, against 0.3 ns. At the
   switch gates themselves, where conduction ends, the gap is 0.42 to 0.67 ns at every corner. The block_clkgen bench
   prints the control-edge figure, which is kept as the stricter one and is open in signoff/pending.

Op-amp
------

The first cut of the op-amp is described by the first five entries. The second cut, now in use, came out of the
entries after them.

Positive first-stage CMFB
   The first wiring of the deep-triode CMFB fed back with the wrong sign. It was rewired so that the sensed current
   controlled the NMOS sinks.

CMFB control range and loop gain
   With the CMFB on the folding sources its range was too small, and the hold bench latched with the tail off.
   Control moved to the sinks, split into a fixed half and a controlled half, which also brought the loop's margin
   from 28 to 35 degrees up to about 60. The second cut, with the tail cascoded and the sinks biased from ibias,
   moved control back to the folding sources (cmfb1 drives their gates) with enough range.

Cascode bias
   Cascode gate biases from single diodes were hundreds of mV off. Diode-over-triode stacks replaced them, and still
   drift too much with temperature.

Divider pole in the second-stage CMFB
   The 100k and 50k rppd dividers that sense the output common mode put a pole inside the loop. 50 fF feed-forward
   capacitors across them restored the margin.

Oscillation above the unity-gain frequency
   A transient oscillated at about 700 MHz although the AC loop showed 96 degrees. With compensation to the cascode
   source, the loop gain flattens above the unity-gain frequency at about beta gm1/gm7, which was -2.6 dB. Raising the
   cascode current from 100 to 240 uA gave about 7 dB of gain margin, at the cost of power and gain.

First-stage common mode off by 20 to 40 mV
   In the first cut the output common mode sat at 0.45 V at slow and -40 C (0.70 and 0.20 V a side) and at 0.33 to
   0.56 V elsewhere. The deep-triode sense gives only about 2% of current per 10 mV, so mirror errors of a few percent
   moved the first-stage common mode by tens of mV, and the second-stage CMFB ran out of range. Low-voltage cascode
   mirrors, sinks biased straight from ibias, a 4u-long reference, matched finger widths and the paper's M21/M22 to
   equalize the sense devices' Vds brought the residue to 6 mV or less.

Replica that follows cmfb2
   Deriving the first-stage reference from a replica of the second-stage branch whose load follows cmfb2 left the
   second-stage CMFB with no authority, so the output common mode sat wherever the replica's Vds landed. A fixed
   1/8 replica of the second-stage NMOS is used instead.

Current-mode second-stage CMFB too weak
   With a gain of at most about 10 per volt, mirror errors moved the output common mode by 50 mV. A slow integrating
   PMOS-pair amplifier with a 0.49 pF cap_cmim now trims the DC common mode. A MOS-capacitor integrator was tried
   first and its gate leakage moved the common mode by 20 to 30 mV.

Hidden common-mode loop and the latch at slow and -40 C
   The output common mode moves x, x moves the tail node, and the tail's output conductance changes the folding
   current. This positive loop was the root of the first cut's second DC state (inputs near 0.3 V, tail off) and made
   the op-amp unstable whenever a CMFB loop was broken. A cascoded tail and dummy tail devices on the folding nodes
   removed it. The DC point was the same from six starting guesses at every corner.

Start-up deadlock at slow and -40 C
   The cascode biases and the reference current fed each other and could both stay off. A 0.15/10 PMOS leak into the
   tail-cascode bias node starts them.

Reset switch at 0.45 V
   A PMOS reset alone does not conduct with the first-stage outputs near 0.45 V at slow. An NMOS in parallel, driven
   through a local inverter, fixed it.

Common-mode kick in the hold phase
   A first-stage charge kick reached the outputs as Q/Cc, 10 to 22 mV of common mode at 22 ns. Folding sources at
   0.5u length and a stronger second-stage CMFB brought it to 1 to 8 mV.

Gain at 125 C
   The PMOS cascodes were in triode at 125 C and the cascode-bias slope over temperature had the wrong sign, so the
   gain at the output extremes was 53 to 56 dB. Re-sized bias generators and a lower current density in the
   second-stage NMOS brought it to 65 dB or more at every corner in the op-amp's scratch hold bench.

Hold-loop gain margin (D1)
   Above the crossover the hold loop's gain flattens near beta gm1/gm7, so its gain margin follows the NMOS
   cascode's transconductance against the input pair's, and Cc hardly moves it. The landed op-amp has 7.96 to
   9.40 dB at the -180 degree crossing (378 to 490 MHz), and the settle waveform at fast_1p32V_125C rings near
   500 MHz. Six sizings that raised the folding-sink current (M9/M10), with the folding sources and the tail
   following it, reached 10.2 to 12.7 dB. The last of them (M9/M10 260u, M5/M6 155u, tail 210u) gave 10.67, 11.12,
   12.10 and 10.22 dB with crossovers of 149, 121, 111 and 181 MHz on the extracted op-amp (signoff sim of loop in
   the op-amp's own configuration, typ, slow -40 C, slow 125 C, fast). In the clean-clone CI run with that sizing
   offset_trimmed_hot came to 1.84 mV, because the folding sources' length mismatch (D2) grows with their current.
   The landed currents were restored, and the gain margin stays open until D2 is fixed at its cause.

Trimmed offset drift at 125 C (D2)
   A DC sensitivity run at 27 and 125 C, one device pair at a time, put the drift on the folding sources M5/M6:
   the kit draws their length mismatch once a device, 2 nm whatever the area (sg13g2_moslv_mod_mismatch.lib), and a
   sigma of it moves the output by 0.63 mV at 27 C and 1.08 mV at 125 C. The input pair and the folding sinks give
   about 0.14 mV a sigma each, and the drift from threshold mismatch is only 0.09 mV sigma. The offset that a 27 C
   trim leaves at 125 C grows with the sources' share of the current against gm1, which is why the D1 sizing made it
   worse. Three resizings (M5/M6 at 1u, at 0.7u, and at 1u with the CMFB1 mirror branch doubled) cut the drift but
   took the first-stage CMFB margin at fast_1p32V_125C to 37 to 45 degrees, and were not kept. The remaining route
   is a smaller gate load on the CMFB1 amplifier, for example a fixed long-channel share of the source current with
   only a part under CMFB control.

Finger mismatch in the extracted netlist
   Magic writes every gate finger as a device of its own, so the drawn op-amp came out as 657 transistors against
   88 devices in its schematic. Each finger then drew its own length mismatch, which averages the 2 nm over the
   fingers and makes the drawn block look better matched than the kit's model of one device. It also made the
   whole-macro sfdr transient overrun 30 CPU-minutes at typical, against about 7 on the schematic. The macro's
   benches and the trim DAC's configuration now simulate Magic's extraction with parallel fingers merged back into
   one device each (bedsha.merge_fingers, make merged): 88 devices for the op-amp and 53 for the DAC, with every
   parasitic capacitor kept. The same sfdr run took 500 s and gave 110.75 dB. The op-amp's own configuration keeps
   Magic's netlist as it is, so that its LVS fault is judged on the patched layout.

Previous held level (D5)
   The outputs are not reset in the sample phase, so each hold starts from the level that the previous one left.
   The settle bench was run with the previous sample at -FS, mid-scale and +FS before a +FS sample (signoff sim
   of settle with previous at -0.25, 0 and 0.25, on the extracted op-amp). The error 22 ns into hold was:

   ================  ========  ========  ========
   corner            -FS (mV)  0 (mV)    +FS (mV)
   ================  ========  ========  ========
   typ_1p20V_27C     0.0344    0.0296    0.0247
   slow_1p08V_m40C   0.0101    0.0220    0.0187
   slow_1p08V_125C   0.0403    0.0328    0.0244
   fast_1p32V_125C   0.0780    0.0652    0.0578
   ================  ========  ========  ========

   The -FS to +FS step is the worst case at three corners, but not at slow and -40 C, where the mid-scale case is
   twice as large, so the project row settling_previous_level runs the mid-scale case at every corner. The +FS case
   is never the worst. At the bench's 20 ps step limit it stopped at fast_1p32V_125C with "timestep too small" at
   the end of the second hold phase, so the table comes from one run of all three levels at a 10 ps limit, which
   left the -FS figure at 0.0780 mV as at 20 ps. The bench keeps 20 ps, since 10 ps doubles its time.

Output common mode under mismatch (D6)
   Over 10 mismatch samples the start-up bench left the output common mode 0.98 to 18.2 mV from 0.6 V. A DC
   sensitivity run put 4.98 of the 5.0 mV sigma on the second-stage CMFB integrator's input pair (Mt23/Mt24, 4u by
   1u) and mirror (Mt25/Mt26, 1u by 4u). They are now 16u by 2u and 4u by 8u. The project row
   output_common_mode_mismatch reads the loop bench's DC point over 20 samples, since the start-up bench costs
   3.8 CPU-minutes a sample.

Output common mode at fast and -40 C (crossing)
   make crossings ran the loop bench's DC point over 20 mismatch samples at five crossings (doc/crossings.txt).
   At fast_1p32V_m40C one sample left the output common mode 10.50 mV from 0.6 V, against 10 mV, with a spread of
   2.19 mV sigma against 1.22 at typical. The integrator pair of the second-stage CMFB (D6) still sets it. A larger
   pair moves the drawn op-amp and its CMFB2 margin, so the case was left open. On the re-balanced op-amp the same
   crossing gives 4.58 mV at most over its 20 samples (second-stage CMFB integrator at 125 C, below).

Hold noise above its budget
   The plan budgeted the op-amp's hold-phase output noise at 145 uV rms and the sampled noise at 112 uV rms. The
   noise bench (signoff sim of noise at the four locked corners, estimates from .noise on the extracted op-amp)
   gave a sampled noise of 96.1 to 135.0 uV, as planned, but a hold noise of 256.0 to 377.1 uV. The output density
   is 10.5 nV per root hertz up to the crossover at typical, where the plan's figure would follow, and then peaks
   near 400 MHz, where the loop's phase passes -180 degrees with only 7.5 dB of gain margin (D1). At typical the
   band up to 150 MHz gives 132 uV and the peak above it 276 uV, in quadrature. The total of 273 to 401 uV leaves an SNR of 58.9 to 62.2 dB for a
   full-scale sine against the 58 dB SNDR limit, and the margin at fast and 125 C is small. The gain margin of D1
   would cut the peak, so the noise waits on it.

Trim read failing at slow process and -40 C
   A run of the trim bench over 20 mismatch samples at each locked corner (signoff sim of trim, outside CI) found
   sample 10 at slow process and 1.08 V stopping at its -40 C read, with "timestep too small" at the initial time
   point. ngspice ran out of operating-point iterations. The trim deck now allows 2000 (itl1, itl6), as the sfdr decks
   do, and the first 10 samples at both slow corners then trimmed to 0.28 mV at 27 C, 0.54 mV at -40 C and 0.72 mV
   at 125 C. At fast_1p32V_125C the 20 samples were left at 0.42, 0.72 and 1.25 mV. The rows judge typical process
   only, as the specification trims there.

Re-balanced first stage
~~~~~~~~~~~~~~~~~~~~~~~

The third cut of the op-amp re-balances the first stage for the trimmed offset at 125 C, the gain margin and the
noise, and is drawn as mirror halves. The entries above describe the cuts before it.

Folding sources split (F1)
   The trimmed offset at 125 C came from the 2 nm length mismatch that the kit draws once a device, on the 0.5u
   folding sources M5/M6 that carried all of the folding current. The sources are now split into a fixed share
   M5a/M6a (220u by 2u, gate vbf from the reference through Mb21, Mb21c and the diode Mb22, about two thirds of
   the current) and a CMFB1 share M5/M6 (70u by 1u, about a third). A DC run with 2 nm more length on one device of
   each pair (scratch op points of the hold loop at typical process and 1.2 V, schematic) gave the output offset
   change below, in mV. The folding sources' drift from 27 to 125 C fell from 0.331 to 0.079 and 0.075 mV, 0.109 mV
   for the two shares together, so the input pair (0.128) and the sinks (0.080) now set it.

   ===========================  ==========  =========  ==========  =========  ==========  =========
   pair                         before      before     before      after      after       after
                                -40 C       27 C       125 C       -40 C      27 C        125 C
   ===========================  ==========  =========  ==========  =========  ==========  =========
   M1/M2 input pair             0.074       0.009      -0.115      0.077      0.010       -0.118
   M5/M6 sources (CMFB1 share)  0.265       0.413      0.744       0.085      0.119       0.198
   M5a/M6a sources (fixed)      none        none       none        0.096      0.129       0.204
   M3/M4 PMOS cascodes          0.005       0.011      0.025       0.008      0.015       0.039
   M7/M8 NMOS cascodes          0.006       0.005      0.001       0.008      0.005       -0.002
   M9/M10 sinks                 -0.004      -0.045     -0.134      -0.046     -0.082      -0.162
   M11/M12 second stage         0.000       0.001      0.002       0.000      0.001       0.003
   M13/M14 second-stage loads   -0.001      -0.001     -0.004      -0.001     -0.002      -0.006
   ===========================  ==========  =========  ==========  =========  ==========  =========

   Over the 20 fixed-seed samples of the trim bench at typical (CI run of 3741cec, op-amp and DAC extracted) the
   worst trimmed offset is now 0.610 mV at -40 C, 0.345 mV at 27 C and 0.656 mV at 125 C, against 1.54 mV at
   125 C before, and the worst pre-trim offset 3.59 mV against 6.16 mV.

Mirror ratios of the split sources
   The CMFB1 share must carry exactly the folding current that the fixed share, the input pair and the sinks leave,
   and the deep-triode sense gives only about 2% of its current per 10 mV of first-stage common mode. The first
   split put the first-stage common mode 39 mV high at typical and 77 mV high at slow and -40 C, with the
   second-stage current at 1.4 and 2.4 times its design value. The needed share varied from 28 to 34% of the
   source current over the corners, mostly because the sinks' mirror ratio moved from 9.6 to 10.6 with finger
   widths of 9 and 7 um. With equal finger widths in each mirror (sinks 7 um, fixed sources 10 um), a replica of
   the NMOS cascode over the sinks' diode (Mb23c at vbcn) and the CMFB1 load M20 at 1u like M5, the needed share
   stayed within 2.87 to 2.96 times the CMFB1 reference current. The residue is 23 to 55 mV over the four corners
   on the drawn op-amp (first_stage_cm_residue_mv of the loop bench) and spreads 12 to 20 mV sigma over 20
   samples, so the second-stage current varies from part to part. The phase margin held at 58.0 degrees or more
   at fast_1p32V_125C over those samples, and the supply power at fast_1p32V_125C rose to 4.86 mW (a stretch row, CI run of 3741cec).

Gain margin (F3)
   With the drift removed at its cause, the NMOS cascode current could rise. Three sizings were recorded (scratch
   AC runs of the hold loop on the schematic, then the loop bench on the extracted op-amp):

   1. Sinks at 1.75 times the current (M9/M10 77u by 2u, M7/M8 320u): 9.84 to 11.95 dB, but the crossover at
      slow_1p08V_125C fell to 107 MHz and the phase margin at fast_1p32V_125C to 57 degrees, because the wider
      cascodes and sinks load the compensation nodes and the fold nodes.
   2. Sinks at 2.3 times (M9/M10 252u): 10.3 to 12.2 dB with gm7/gm1 of 3.0 to 3.3, but the phase margin at fast
      fell to 53 degrees.
   3. The landed sizing, sinks at 1.75 times with M7/M8 kept at 200u, the PMOS cascodes at 150u and the second
      stage at 1.4 times: 10.0 to 11.7 dB on the schematic, and 9.77, 9.96, 11.07 and 9.57 dB on the extracted
      op-amp of the track-assigning layout (signoff sim of loop, typ, slow -40 C, slow 125 C, fast), with gm7/gm1
      of 2.69 to 2.85 (3.1 to 3.3 times beta gm1 with the budget's beta). On the mirrored layout it gave 10.16,
      10.29, 11.49 and 9.995 dB, and with the Miller capacitors at 30 by 32.3 um instead of 32 um, 10.21, 10.32,
      11.54 and 10.05 dB, with the crossover at slow_1p08V_125C at 111.5 MHz against 110.

   The loop gain does not flatten into a shelf at 20 log(gm7 / beta gm1): near the -180 degree crossing (about
   500 MHz at fast) it still falls at about 8 dB an octave, and the crossing is set by the fold and compensation
   nodes' poles, which grow with every device added to raise gm7. The row is met with 0.05 dB to spare at fast,
   and the crossover row with 1.5 MHz at slow and 125 C, so Cc has no room left either way.

Compensation switched by the mode (F7)
   A third of each Miller capacitor was put behind an NMOS switch that mode40 opens (C1s, Mcs1). In scratch AC runs
   of the 40 MS/s hold loop on the schematic it raised the crossover at slow and -40 C from 124 to 176 MHz, but the
   phase margin fell to 45.6 to 56.1 degrees against the 60 degrees that the 40 MS/s phase-margin row holds, so the
   split was not kept. With the re-balanced first stage the 40 MS/s gain margin is 11.5 to 13.2 dB, and the
   settling error at fast_1p32V_125C fell from 0.79 to 0.0095 mV, so the slow component there went with the gain
   margin. At slow_1p08V_m40C it is 1.308 mV against 0.5 (CI run of 3741cec; 0.671 mV with the track-assigning
   layout of the same netlist, 1.78 mV before the re-balance), where the loop crosses over at about 124 MHz.

Second-stage CMFB integrator at 125 C (F8)
   The output common mode sat 4 to 5 mV low at 125 C on the nominal part, because the integrator's mirror diode
   Mt25 ran at 0.125 V, under 4 Ut at 125 C, so its current fell about 2% against Mt26 at 0.17 V. The mirror is now
   2u by 16u (W/L 1/8 at the same area), which holds the diode at 0.23 V at fast_1p32V_125C, and the nominal error
   is 0.80 to 1.52 mV at the four corners (loop bench, drawn op-amp). A larger pair and mirror (32u by 4u, 3u by 24u)
   also cut the spread, but the mirror's gate load put a sharp pole pair near 500 kHz into the first-stage CM loop
   (its phase swung 175 degrees between two points of the sweep) and the PMOS pair's load on the sense divider took
   the second-stage CMFB to 56 degrees, so the pair stays 16u by 2u. Over 20 samples at each of the four corners the
   output common mode is at most 5.25 mV from 0.6 V, with a spread of 1.80 to 1.95 mV sigma against the 1.2 mV
   aimed at.

Operating point of the whole-macro decks (F9)
   A failed operating point becomes a transient one silently. The function, settle, sfdr, sfdr_high, settle40 and
   sfdr40 decks now take their start from a transient operating point (optran: sources ramped over 1 us with the
   phases held, then held to 3 us) at every corner, and stop with an error unless, at 47 ns (22.5 ns in the
   40 MS/s decks), the reference's degeneration resistor carries at least 50 mV and the output common mode lies
   within 40 mV of 0.6 V. The first threshold of 10 mV failed a good start at slow and -40 C (0.589 V at 47 ns),
   while the latched state sits about 150 mV low. The power and trim decks and the model bench's own decks still
   use ngspice's operating-point search.

Hold noise (F2)
   The noise bench now prints the hold noise by device group, integrated from the spectrum's per-device densities,
   since ngspice's own per-device integrals are wrong for the kit's OSDI devices. On the re-balanced op-amp the
   hold noise is 307.1 uV at typical, 256.8 uV at slow_1p08V_m40C, 324.8 uV at slow_1p08V_125C and 382.9 uV at
   fast_1p32V_125C (.noise estimates in the CI run of 3741cec, drawn op-amp), against 302.9 to 377.2 uV before. At
   fast and 125 C the folding sources give 207.7 uV, the second stage 190.8, the sinks 172.6, the cascodes 129.4,
   the input pair 105.3, S3 56.7 and the DAC 43.9 uV. The gain margin cut the peak above the crossover, but the sinks and sources now carry 1.75 times
   the cascode current at an overdrive that the 1.08 V stack limits to about 0.2 and 0.27 V, so gm5/gm1 and gm9/gm1
   are 1.75 to 1.89 instead of the 1.2 aimed at. Two more sizings were run (scratch .noise of the hold loop,
   schematic, typical and fast): Cc 20% larger gave 286 and 354 uV but a crossover of 96 MHz at slow and 125 C, and
   the second stage at its old current gave 295 and 370 uV but lost the 40 MS/s phase margin. The hold_noise row
   (245 uV) is open in signoff/pending.

40 MS/s mode
------------

The pin mode40 selects a second hold capacitor a side and a faster bias for a 40 MS/s range, with phases of
11.5 ns and 1 ns gaps (the 20 MS/s table scaled to a 25 ns period). The 20 MS/s path is left as it was. This
entry gives the hand analysis that set the choice, then the failures met while building it.

Circuit
   Each side has a 0.5 pF cap_cmim (CH40) with its own S1 and S3 (bedsha_bootstrap) on its driven plate and its
   own S2, S2' and Seq (a second bedsha_bottomplate) on its op-amp plate (x40, y40). A PMOS mode switch (20u by
   0.13u) joins x40 to x and y40 to y, and is on only in the 40 MS/s mode. In the 20 MS/s mode x and y see only
   the off mode switch (about 10 fF of junction and overlap against about 160 fF already there), and x40 and y40
   sit at vcmi through their own S2, which is held on. In the 40 MS/s mode the 1 pF capacitors stay on x and y
   with their driven plates floating behind S1 and an S3 held open, so each adds only its plate's own load in
   series with 1 pF. The alternative with CH40 straight on x and y gave 8% more crossover in the 40 MS/s mode,
   but its floating plate would have added about 28 fF at x in the 20 MS/s mode, three times the mode switch.
   The mode switch is 20u rather than 10u because the wider one gave 2 degrees more phase margin at fast process
   and 125 C (62.9 against 60.8 degrees in scratch AC runs at 1.5 times the bias).

Phases
   The 40 MS/s S1 and S3 and the 20 MS/s S3 get their phases from p1d and p2 through one kit NOR gate and one
   kit inverter, so each of them is enabled in its own mode only. The 20 MS/s S1, S2 and Seq keep the clock
   generator's outputs as they were. The 20 MS/s S3 therefore turns on about two gate delays (50 to 100 ps) later
   than before, which lengthens its non-overlap with S1 and costs the 22 ns settling budget under 0.5%. The
   40 MS/s S2 and Seq take p1eb and p1qb through a kit AND gate with mode40, which holds them on in the 20 MS/s
   mode.

Required crossover
   Of the 10 ns from the phi2 edge to the read, clock delay, the gates and S3 turn-on take about 1.1 ns. The outputs
   are not reset, and an 11.5 ns sample phase lets them decay less than the 24 ns one, so a -FS to +FS step can
   start 0.5 V a side from its target. Slewing at SR = 2 Id/Cc takes 3 ns at the 20 MS/s current and about 2 ns
   at 1.5 times that current. About 7 ns remain to settle from 0.5 V to 0.25 mV a side, which is ln(2000) = 7.6
   time constants. With 60 degrees the decay rate is about 0.75 of the loop crossover in rad/s, so the loop needs
   about 230 MHz at slow process.

Feedback factor
   With CH40 = 0.5 pF, the X-node load is the op-amp input and wires (about 160 fF as at 20 MS/s), the 1 pF
   capacitor's floating plate (about 40 fF in series with 1 pF), and x40 with its own switches and the mode
   switch (about 30 fF). Beta is 0.5 / (0.5 + 0.23) = 0.68 against 0.86 at 20 MS/s. At the 20 MS/s current the
   crossover therefore falls to about 0.8 of its value, 89 MHz at slow_1p08V_125C in a scratch AC run of this
   circuit (117 MHz at 20 MS/s). About 2.6 times that crossover would be needed.

Current factor
   The loop's crossover is beta gm1 / (2 pi Cc), and Cc is fixed, so only gm1 can move. The bias leaf raises its
   core current: a second beta-multiplier core, half the size of the first (half the widths, twice the rppd
   length), is switched in parallel, so every node of the core keeps its voltage and the current rises by exactly
   1.5 times. The op-amp and the trim DAC both take their currents from the core's mirrors, so the DAC's unit
   current follows the input pair's density and the 20 MS/s production code still applies. The factor of 1.5 is
   the largest that the drawn op-amp takes. Scratch AC runs of the 40 MS/s hold loop with the bias scaled by 1, 1.5,
   2, 3 and 4 (extracted op-amp and DAC, the rest as schematics) gave:

   ================  ==========================  ==========================  ===================   corner            x1.5: crossover, margin     x2: crossover, margin       x3: crossover, margin
   ================  ==========================  ==========================  ==========================
   typ_1p20V_27C     149 MHz, 69 deg (loop40)    173 MHz, 66 deg             211 MHz, 61 deg
   slow_1p08V_m40C   123 MHz, 73 deg             144 MHz, 69 deg
   slow_1p08V_125C   110 MHz, 67 deg             121 MHz, 60 deg, CM 0.69 V  110 MHz, 43 deg, CM 0.82 V
   fast_1p32V_125C   171 MHz, 63 deg             191 MHz, 59 deg             177 MHz, 53 deg
   ================  ==========================  ==========================  ==========================

   The crossover grows far more slowly than the current, because the non-dominant poles are set by fixed
   capacitances and the phase margin falls below 60 degrees at fast process from twice the current. At slow
   process and 125 C twice the current moves the output common mode to 0.69 V, out of the second-stage CMFB's
   range. The 40 MS/s crossover at slow process is then about half of the 230 MHz needed, so the mode does not
   settle to 0.5 mV in 10 ns with this op-amp. A faster op-amp needs a smaller Cc or a second compensation
   network switched by the mode, which means redrawing the op-amp.

Slew and power
   Slewing scales with the current, about 2 ns for 0.5 V a side at 1.5 times the current at slow. The supply
   current of the hold loop at typical rose from 1.42 mA to an estimated 2.05 mA, and the clock generator,
   bootstraps and boost capacitors run at twice the rate (about 0.1 mW more), so the 40 MS/s mode should draw
   about 2.6 mW at typical. The specification's 4 mW limit is the 20 MS/s one. The 40 MS/s row keeps the same
   4 mW at typical, because the chip's supply budget for the macro does not change with the mode, and that is
   stricter than the same energy a sample (8 mW).

Noise
   Sampled 2kT/C with the X-node charge is 2kT/CH (1 + Cx/CH) = 179 uV rms differential at 125 C with
   CH = 0.5 pF and Cx = 0.23 pF. The op-amp's hold noise grows as 1/beta, from 145 to 163 uV. The total of
   242 uV gives 63.3 dB SNR for a 354 mV rms sine. That is below the 10-bit converter's own quantization noise
   (282 uV, 62 dB), so together they give 59.7 dB against 60.5 dB at 20 MS/s.

Results
   The 40 MS/s rows with the landed circuit, from ``signoff sim signoff/bedsha.toml BENCH --corner NAME`` on the
   decks and circuit of commit b63945f, with the op-amp and DAC extracted and the other leaves as schematics.
   sfdr40 at slow_1p08V_125C was run later on the same circuit, at commit 3e8a551. The trim row reads the
   nominal part.

   ===============================  ======  ===========  ============  ============  ============
   row                              limit   typ          slow -40 C    slow 125 C    fast 125 C
   ===============================  ======  ===========  ============  ============  ============
   settling_40msps (mV)             0.5     0.0191       1.78          0.0047        0.794
   sfdr_40msps (dB)                 60      83.44        64.00         77.34         67.40
   phase_margin_40msps (deg)        60      68.72        72.36         66.38         62.58
   gain_margin_40msps (dB)          10      9.21         9.13          10.77         9.77
   hold-loop crossover (MHz)                148.8        123.6         110.1         171.7
   cmfb_first_stage_margin_40msps   45      62.05        67.70         55.06         53.58
   cmfb_second_stage_margin_40msps  45      55.01        57.03         51.46         53.23
   offset_trimmed_40msps (mV)       1.5     0.352
   power_40msps (mW)                4.0     2.574        1.376         2.295         5.230
   ===============================  ======  ===========  ============  ============  ============

   Power is judged at typical, as at 20 MS/s. The 5.23 mW at fast process, 1.32 V and 125 C is printed for
   information (20 MS/s: 3.56 mW).

Output reset
   Each 40 MS/s hold starts from the level that the previous hold left, because an 11.5 ns sample phase lets the
   outputs decay only 14 to 25% toward their common mode (half or more at 20 MS/s). A transmission gate between
   voutp and voutn (NMOS 12u, PMOS 24u, both 0.13u) is closed by p1d_40 and p1db_40 during the 40 MS/s sample
   phase and open in the 20 MS/s mode. Its gates are wide because neither device conducts well at 0.6 V at slow
   process and -40 C. In the 20 MS/s mode it adds its off capacitance at the outputs.

Settling at 40 MS/s (three attempts)
   The first landing (bias x1.5, no output reset) left 0.102, 28.25, 1.264 and 0.819 mV at typ_1p20V_27C,
   slow_1p08V_m40C, slow_1p08V_125C and fast_1p32V_125C (signoff sim of settle40). The outputs still held 75 to
   86% of the -FS level when the hold began, so a nearly 1 V differential step had to slew, which took until 6.5
   to 8 ns into the hold at slow process. A full-size second core (bias x2, scratch netlist of the bias leaf)
   took slow_1p08V_125C to 3.51 mV, with the output common mode at 0.69 V, out of the second-stage CMFB's
   range. The output reset then brought the step down to 0.5 V. With a 4u/8u gate the outputs reached only
   -0.11 V at slow and -40 C (2.87 mV, scratch), and with the landed 12u/24u gate -0.04 V. The landed circuit
   gives 0.0191, 1.78, 0.0047 and 0.794 mV at the four corners. A bias of x1.75 (scratch) gave 0.555 mV at slow
   and -40 C but moved the output common mode 47 mV off at slow and 125 C, and was not kept.

   The rest at slow and -40 C is the S3 turn-on (about 1.5 ns after the phi2 edge), slewing to about 6.5 ns, and
   linear settling at about 1 ns a time constant. At fast process and 125 C the output is within 1 mV by 3.5 ns,
   then a slow component of 0.8 mV peaks near the read time and decays with about 5 ns. Its source is not found
   yet. The same component is a likely cause of the 20 MS/s settling figure at that corner being twice the
   others. The row stays open in signoff/pending. The remaining route at slow and -40 C is more slew current
   without moving the output common mode at slow and 125 C, which needs the op-amp's second-stage CMFB range or a
   bias factor that falls with temperature.

Operating point of the 40 MS/s decks at slow and -40 C
   settle40 stopped at slow_1p08V_m40C with "timestep too small" in the operating point. With 2000
   operating-point iterations (itl1, itl6) it ran. After the output reset was added it stopped again, and a
   nodeset of the outputs at 0.6 V and of x, y, x40 and y40 at 0.8 V was needed as well. sfdr40 carries the same
   lines.

Operating point of the 20 MS/s decks at slow and -40 C
   With the 40 MS/s switches, mode gates and output reset in the top level, the clean-clone CI run of commit
   a1a0a56 stopped at slow_1p08V_m40C in the operating point of the sfdr, sfdr_high and settle (previous level 0)
   decks and of the model bench's whole-macro decks, with "timestep too small" at the initial time point. The
   function, power and startup decks and the -FS settle case still converged, and the checks made when the mode
   was added had run the 20 MS/s decks at typical only. The decks now carry the 40 MS/s decks' nodeset (outputs at
   0.6 V, x, y, x40 and y40 at 0.8 V), and the settle deck their operating-point iterations. The sfdr and
   sfdr_high decks' operating points then converged at slow_1p08V_m40C (60 ns runs of each), and the settle deck
   gave 0.0250 mV from -FS and 0.0244 mV from mid-scale there (signoff sim of settle).

Model bench at fast process and 125 C after the 40 MS/s merge
   In the clean-clone CI run of commit f93c8d8 the model bench's gain deck stopped at fast_1p32V_125C at its last
   operating point (code 17), with "timestep too small" at vcmi, where the same deck had run before the 40 MS/s
   mode was merged. Rerun by hand on that run's deck, the operating point converged at reltol 1e-5 (the others
   stay at 1e-6), and at the other three corners the input error at code 17 came out within 3 pV of its 1e-6
   value. The deck now solves that point at 1e-5. The CI run of commit feb6deb printed every model figure at all
   four corners.

Operating point of the whole-macro decks at slow and -40 C, a narrow convergence
   Sizing the model fault, the model bench's whole-macro decks (staircase, transient_full, transient_half) lost
   their operating point at slow_1p08V_m40C, with "timestep too small" at vcmi, when the op-amp's compensation
   capacitors were drawn at 0.6 or 0.7 of their area, and converged at 0.5, 0.55, 0.58, 0.62 and 0.65 of it
   (extracted op-amp each time; at 0.5 in a signoff sim of the model bench, at the others the
   operating point of each deck alone, 0.6 also in a signoff sim). Nothing in the circuit changes between those
   sizes that a designer would call a new operating point, so the decks' operating point at that corner, at the
   sfdr deck's tolerances and with the 40 MS/s nodeset, converges on a narrow margin. The drawn op-amp converges
   at every corner in CI. The decks were not changed; a start from a ramped supply would remove the question.

A switch resistance below zero accepted by the model bench
   Sizing the bootstrap's boost capacitor for the model fault, the tracking deck at slow_1p08V_m40C with the
   capacitor at 5.7 um square gave a switch that nearly stalls near 0.85 V, and the bench's quadratic fit of its
   resistance went to -647 ohm at 0.35 V. The bench took it and printed 45.8 dB of SNDR from it. A fitted
   resistance at or below zero anywhere from 0.35 to 0.85 V now stops the bench with an error.

DC return of the loop benches
   In the first loop40 runs x sat at 0.95 V instead of 0.8 V at slow process and 125 C, because the junction
   leakage of the mode switches and of the second S2 and Seq into their wells pulled it up through the 200 Mohm
   return. Once the open mode switches were added to the 20 MS/s loop bench, x sat at 0.90 V there and at 1.00 V
   at fast process and 125 C. Both benches now return x and y through 20 Mohm, which puts the pole near 8 kHz
   (1 pF) and 16 kHz (0.5 pF), and x then sits at 0.80 to 0.85 V at every corner. The margins of the 20 MS/s loop
   moved by less than 0.4 degrees and 0.2 dB with the return, and only the gain at 1 kHz rose (73.3 to 73.9 dB at
   typical). The real circuit sets x in every sample phase, where 1 nA of leakage moves it by about 20 uV over a
   hold phase.

Offset left by the 20 MS/s code
   The trim40 bench finds the code at 20 MS/s and 27 C and reads it in the 40 MS/s mode at -40, 27 and 125 C.
   Over five mismatch samples at typical (signoff sim of trim40 with the row at five samples, landed circuit) the
   worst offset was 0.42 mV at 27 C, 0.64 mV at -40 C and 1.87 mV at 125 C (sample 5), against 1.5 mV. The same
   run before the output reset was added gave 2.00 mV for that sample. The step grew from 0.55 to 0.63 mV at
   20 MS/s to 0.69 to 0.81 mV. Both the step and the untrimmed offset reach the output as 1/beta times their
   input-referred value, and beta falls from 0.86 to 0.68, so the code still holds at 27 C as planned. The
   residue grows with temperature alone (0.30, 0.51 and 1.87 mV at 27, -40 and 125 C in sample 5), which is the
   signature of D2 (folding-source length mismatch), whose share grows with the bias current while gm1 grows
   less. The row runs the nominal part in CI (0.35 mV), and the mismatch case stays open in signoff/pending with
   D2.

Gain margin at 40 MS/s
   The 40 MS/s hold loop has 9.1 to 9.8 dB of gain margin at three corners (loop40), against 10 dB. The
   mechanism is D1's: above the crossover the loop gain flattens near beta gm1/gm7, and the lower beta helps
   only a little. It stays open with the 20 MS/s row.

20 MS/s figures with the mode in place
   The 20 MS/s figures were taken at typ_1p20V_27C before the mode was added (commit 3694ee9) and with the final
   circuit (signoff sim of function, settle and loop; extracted op-amp and DAC, the other leaves as schematics).
   The loop bench now holds the 40 MS/s capacitors, mode switches and output reset in their 20 MS/s state.

   ===============================  ==========  ==========
   figure                           before      after
   ===============================  ==========  ==========
   function held_error_mv           0.370       0.375
   settle error_mv, -FS to +FS      0.034372    0.034590
   settle error_mv, previous 0      0.029607    0.029824
   loop pm_deg                      67.116      66.926
   loop ugb_mhz                     158.97      156.87
   loop gain_margin_db              7.520       7.585
   ===============================  ==========  ==========

   At the other corners the 20 MS/s loop gave 72.39, 68.64 and 58.88 degrees, 129.7, 116.4 and 185.5 MHz and
   7.55, 8.95 and 7.84 dB (slow and -40 C, slow and 125 C, fast), against 72.6, 68.8 and 59.0 degrees, 131, 118
   and 188 MHz and 7.49, 8.87 and 7.78 dB in the CI run of commit 6b7b7e4. The changes come from the two gate
   delays on the 20 MS/s S3, the off mode switches at x and y (about 10 fF each) and the off output reset. The mismatch samples of the loop bench are new draws, because the bias leaf
   now holds more devices ahead of the op-amp in that bench's netlist.

Behavioural model
-----------------

Slow settling tail at the read time
   The plan expected the held value 22 ns into hold to be set by the hold loop's linear settling after about 13
   time constants. The model bench's staircase (whole macro, holds stretched to 59 ns) shows the loop's own residue
   gone by 14 ns (tau 1.17 ns at typical), followed by a slow tail of 0 to 40 uV that decays with about 13 ns and
   is still 0 to 30 uV at the read time. Its size follows the settled level more than the step, with second- and
   third-order terms (at typical it is 0.02, 11.9 and 28.7 uV at -0.5, 0 and +0.5 V held twice). The model carries
   it as a cubic in level and step (settling_tail), fitted over the 37 level pairs of the staircase with 0.3 uV rms
   left. A fit in the level alone, from a first staircase of 19 levels, put the model's SFDR at typical 8 dB under
   the transistor figure, because the level and the previous level are far more tightly
   tied in a 2.19 MHz sine than in a staircase. Run: signoff sim of model at typ_1p20V_27C.

Largest spur at typical is the second harmonic
   In the model bench's transient at typical (the sfdr deck, samples at full precision) the largest spur is the
   second harmonic at 1.45 uV, with the third at 0.23 uV. At half amplitude the second harmonic falls to 0.51 uV
   against 0.36 uV for a pure square law, which puts the transient's own floor at that bin at 0.15 uV, 19.7 dB
   under the spur. A fully differential circuit makes even harmonics only from asymmetry, and the DAC at code 16
   and the extracted layout are not symmetric. The cause has not been traced further.

Model agreement at typical
   The model's SFDR at typical is 105.8 dB against 110.7 dB for the transistors (4.97 dB apart, against 3 dB).
   The model's third harmonic is 2.57 uV against 0.23 uV. It comes in equal parts from the settled levels of the
   staircase (1.34 uV, static) and the slow tail (1.26 uV), whose cubic terms add in the model. Both come from the
   same staircase deck, which shows the cubic in the settled level at the end of a 59 ns hold. The sine's samples
   at 22 ns do not show it, so either the tail cancels the settled level's cubic in a way that the fit in level
   and step does not hold, or the settled level after 59 ns still carries a slower part. A staircase with the
   normal 24 ns holds, each level held for several periods, would read the level at 22 ns in the same state as the
   sine. It was not run. Run: signoff sim of model at typ_1p20V_27C.

Slow ringing at fast and 125 C
   At fast_1p32V_125C the staircase's output still rings 45 ns into the stretched hold, with a period of about
   45 ns and up to 23 uV peak to peak over the final window (signoff sim of model at fast_1p32V_125C). The bench
   first stopped there, since it required 20 uV, and now allows 50 uV, because the model's held value at 22 ns is
   the staircase's read whatever the final, and only its split between settled level and tail depends on it. The
   tail at the read time is then -42, 8 and 59 uV at -0.5, 0 and +0.5 V, and the model's third harmonic is 16.9 uV
   against 3.88 uV for the transistors (model_agreement 12.8 dB). A ringing of that period carries more than the
   previous sample, which the model's tail, a function of level and step, can't hold.

Static transfer read in the sine's own state (third look at model agreement)
   A scratch copy of the model bench's sfdr deck from the CI run of commit d054eda, its sine replaced by 11
   levels from -0.5 to +0.5 V, each held for four periods with the normal 24 ns holds, was read 22 ns into each
   hold (ngspice alone, 493 s at typical and 446 s at fast and 125 C). The third harmonic of a 0.5 V sine through
   the cubic fitted to the fourth period's reads, against the same for the stretched staircase's settled levels
   (45 to 58 ns into hold) and for the model's held value with the previous sample at the same level:

   ====================  ===============  =================  ===========  ===================
   corner                steady, 22 ns    stretched, final   model        transistors' sine
   ====================  ===============  =================  ===========  ===================
   typ_1p20V_27C         -0.11 uV         -1.36 uV           -2.42 uV     0.24 uV
   fast_1p32V_125C       +3.96 uV         -7.03 uV           -17.6 uV     4.07 uV
   ====================  ===============  =================  ===========  ===================

   The reads moved by at most 0.04 uV of that harmonic from the second period to the fourth (0.36 uV from the
   first), so the fourth period's read is settled in its level. In the steady state the cubic at 22 ns is that of the transistors' sine at fast and 125 C,
   and at typical it is below the sine's, whose spur is the second harmonic. The stretched holds read a settled
   level of the other sign, which the slower part of settling after 22 ns sets, and the model's tail, fitted as
   what is left at 22 ns against that level, adds to it instead of taking it away. The static transfer should
   come from reads 22 ns into normal holds with the level held, and the staircase should give only what depends
   on the step. The model bench now does so inside its staircase deck (doc/model.rst).

Sign of the slow tail
   The staircase fit took the tail as the read at 22 ns less the settled level, while the model subtracts the
   tail from the settled level, as it does the loop's own residue, so the model's tail had the transistors' size
   and the opposite sign. With the static transfer from held levels in place, the model's second harmonic at
   typical came out at 1.16 uV against the transistors' 1.47 uV, its part in quadrature with the signal opposite
   to theirs. Fitted as what is left to settle (the settled level less the read), the model gives 1.52 uV within
   5 degrees of the transistors' phase, and the SFDR moves from 2.06 to 0.27 dB of theirs. At fast_1p32V_125C the
   corrected tail puts 0.86 uV in quadrature into the third harmonic, where the transistors show 0.32 uV, and
   model_agreement is 0.92 dB. Runs: signoff sim of model at typ_1p20V_27C and fast_1p32V_125C, the same waveforms
   fitted with both signs. A unit test now fits a synthetic staircase whose tail is known with its sign.

Testbenches
-----------

Floating plates at the operating point
   The first sfdr runs started in the gap between phi2 and phi1, with every switch open, so x, y and the left plates
   floated at the operating point. It failed outright with reltol 1e-5, and with 1e-4 it needed gmin stepping and
   landed with the outputs 0.2 V apart. Every bench now opens in the sample phase, where S1 and S2 drive the plates.

1 Tohm returns in the AC benches
   ngspice puts gmin (1e-12 S) from every node to ground, which swamps a 1 Tohm return, so x and y did not follow the
   outputs. Through 1 Gohm, gate and junction leakage at 125 C still moved x by 60 mV at fast. The DC returns of the
   loop and cmloop benches are 200 Mohm in series with the 0.2 V source. The pole that this adds with CH lies near
   800 Hz, below the sweep.

S3 gate fed through 1 Tohm
   The same gmin halved the S3 gate level in the AC benches (about 0.79 V instead of 1.57 V at slow), so S3 barely
   conducted and the hold loop showed 27 degrees and 58 MHz at slow_1p08V_m40C while the settle bench at the same
   corner settled to 4 uV. The gate is now fed through 10 Mohm, and the benches print its DC level. The margin became
   76 degrees at 129 MHz. Runs: signoff sim of loop at slow_1p08V_m40C, before and after.

Second state of the hold loop
   With the first cut of the op-amp and the loop closed only at DC, the hold loop had a second operating point with
   the input pair off and the outputs near 0.12 V. A nodeset alone did not hold ngspice off it, since the solver fell
   back to gmin stepping. The second cut removed the state (see the op-amp notes). The nodeset is kept.

Breakpoint rounding in the staircase deck
   The model bench's staircase (85 ns periods, phase edges on a 50 ps grid) stopped at typical with "timestep too
   small" at 2463.95 ns, the falling edge of phi2 in the 29th period, with a time step of 1.25e-22 s. A looser
   abstol (1e-12) stopped at the same point, and edges moved 13 ps later ran through (297 s). The staircase's edges
   are placed 13 ps off the grid.

Operating points of the gain deck
   The model bench's gain deck solves 12 operating points of the hold configuration. At reltol 1e-9 (vntol 1e-12)
   the first one failed at typical, and at reltol 1e-7 the point at -0.5 V failed at slow_1p08V_125C after every
   stepping method, where the output near 0.85 V takes the second stage's load to the edge of saturation. At reltol
   1e-6 every point converges, and the input errors of the first four points agree with the 1e-7 run within
   0.2 nV.
