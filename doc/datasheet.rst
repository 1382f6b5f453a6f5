bedsha datasheet
================

bedsha is a fully differential, unity-gain, flip-around sample-and-hold hard macro for IHP SG13G2. It feeds the
10-bit, 20 MS/s converter of an industrial sensor-interface chip. The input is sampled onto two 1 pF cap_cmim hold
capacitors through bootstrapped NMOS switches and, in the hold phase, the capacitors are flipped around a
two-stage op-amp that drives 0.5 pF a side. A beta-multiplier reference biases the op-amp and a 5-bit trim DAC,
which trims the output offset once in production through five pins. A second pair of 0.5 pF hold capacitors and
a faster bias, selected by the pin mode40, extend the range to 40 MS/s. The macro runs from 1.08 to 1.32 V on
sg13_lv devices over -40 to 125 C.

The design follows the unity-gain fully-differential sample-and-hold of Win Toe and Samruay Thein, "A Unity-Gain
Fully-Differential Sample-and-Hold Amplifier in CMOS 0.18µm Technology" (sections 2 and 3), moved from 1.8 V to
1.2 V.

Operation
---------

During phi1 (sample) S1 connects each input to the left plate of its hold capacitor, S2 and S2' hold the right
plates (x, y, the op-amp inputs) at vcmi, Seq ties x to y, and the op-amp's first-stage outputs are shorted. At the
end of phi1 S2 opens first, Seq next and S1 last, so the charge on x and y is set by S2 alone (bottom-plate
sampling). During phi2 (hold) S3 connects each left plate to the output on its own side and the op-amp drives the
sampled value onto voutp and voutn. The outputs are not reset in the sample phase, so each hold starts from the
level that the previous one left.

.. code-block:: text

    phi1, phi2 --> clkgen --> p1eb, p1qb, p1d/p1db, p1rb, p2/p2b

                     S1 (p1d)                     S2, S2' to vcmi (p1eb), Seq x to y (p1qb)
     vinp --[bootstrap]-- lp --|CH 1 pF|-- x --+
                               |               +--> inn  opamp  outp --+--> voutp
                               +--[bootstrap]--------------------------+
                                   S3 (p2)
     vinn: mirror image through ln and y, y to inp, outn to voutn

     bias (beta multiplier, start-up) --> opamp, trim DAC
     t0..t4 --> trim DAC at the op-amp folding nodes

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 10 18 58

   * - Pin
     - Direction
     - Level
     - Description
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
     - one supply for the analog blocks and the clock cells
   * - vinp, vinn
     - input
     - 0.35 to 0.85 V
     - 1 V p-p differential full scale around 0.6 V, from a 100 ohm driver
   * - voutp, voutn
     - output
     - 0.35 to 0.85 V
     - held output, 0.5 pF a side, valid 22 ns into phi2 (10 ns in the 40 MS/s mode)
   * - vcmi
     - reference
     - 0.8 V
     - op-amp input common mode during sampling
   * - vcmo
     - reference
     - 0.6 V
     - output common mode
   * - phi1, phi2
     - input
     - CMOS
     - sample and hold phases, non-overlapping by 1 ns
   * - t0 to t4
     - input
     - CMOS
     - trim code, t4 the MSB, held by the chip at the production code (or driven by bedsha_trimreg)
   * - mode40
     - input
     - CMOS
     - high selects the 40 MS/s mode, low the 20 MS/s mode

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Range
     - Locked corners
   * - supply vdd
     - 1.08 to 1.32 V
     - 1.08, 1.20 and 1.32 V
   * - junction temperature
     - -40 to 125 C
     - -40, 27 and 125 C
   * - process
     - slow, typical and fast MOS, with worst and best passives
     - typ_1p20V_27C, slow_1p08V_m40C, slow_1p08V_125C, fast_1p32V_125C
   * - input
     - 1 V p-p differential around 0.6 V, 100 ohm source a side
     -
   * - load
     - 0.5 pF a side
     -
   * - vcmi, vcmo
     - 0.8 V and 0.6 V, each through at most 100 ohm
     -

Every row of the specification is judged at the four locked corners. Five more crossings of process, supply,
temperature and passives are run outside CI by make crossings (doc/crossings.txt).

Timing
------

phi1 and phi2 come from the chip with 0.1 ns edges. The clock generator (kit standard cells) derives the switch
phases from them: S2 and S2' open first, Seq at least 0.15 ns later and S1 at least 0.15 ns after that, and S3
closes only after S1 has opened.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Quantity
     - 20 MS/s mode (mode40 low)
     - 40 MS/s mode (mode40 high)
   * - period
     - 50 ns
     - 25 ns
   * - phi1, phi2 high
     - 24 ns each
     - 11.5 ns each
   * - gap between phases
     - 1 ns
     - 1 ns
   * - output valid after the phi2 edge
     - 22 ns
     - 10 ns
   * - hold capacitor a side
     - 1 pF
     - 0.5 pF

Trim
----

The output offset is trimmed once, at 27 C, by the production procedure (bedsha/trim.py). With the inputs shorted
at 0.6 V it reads the held offset at code 16 and at a second code eight steps away, computes the code from the
measured step (whatever its size or sign), sets it and reads the result. The chip then holds the code on t0 to t4.
Raising the code raises voutp - voutn by about 0.57 mV a step at 27 C (0.52 to 0.59 mV over the locked corners),
so the 32 codes cover at least 8 mV each way. The DAC's unit current tracks the input pair's gm, so the step moves
by less than 10% from -40 to 125 C. A chip that keeps the code in fuses can drive t0 to t4 from the trim register
bedsha_trimreg (doc/trimreg.rst), which takes the fuse code at every reset release.

Modes
-----

With mode40 low the macro samples at up to 20 MS/s on the 1 pF capacitors, and every row of the specification
applies. With mode40 high it samples at up to 40 MS/s on a second pair of 0.5 pF capacitors, each with its own
S1, S3, S2, S2' and Seq, joined to x and y by PMOS mode switches. In that mode a half-size copy of the
beta-multiplier core is switched in parallel with the first, so the op-amp's and the trim DAC's currents rise
together by 1.5 times and the 20 MS/s production code still applies. The 1 pF capacitors then float behind S1
with their S3 held open, and a transmission gate resets the outputs to each other during the 40 MS/s sample
phase, so the held output is valid only in phi2. In the 20 MS/s mode the 40 MS/s plates sit at vcmi and the off
mode switches add about 10 fF at x and y. mode40 must be static while the macro converts.

The 40 MS/s rows are the project's: the specification's 20 MS/s limits are carried over, with the settling read
10 ns into the 11.5 ns hold phase. Their figures are in the table of results below. The mode does not settle to
0.5 mV at slow process and -40 C, where the loop crosses over at about 124 MHz against the 230 MHz it would need
(design notes, 40 MS/s mode and compensation switched by the mode).

Results
-------

Every figure below comes from the clean-clone CI run of commit 3741cec (``make test``, which runs ``signoff run``
on each configuration in signoff/, 52 minutes 43 seconds of wall time). That run ended SIGNOFF OPEN for bedsha:
every row that failed is listed with its cause in signoff/pending (settling_40msps and hold_noise), and the three
planted faults were caught. The op-amp's and the DAC's own configurations ended
SIGNOFF PASS. The macro's rows run the whole circuit at transistor level,
with the op-amp and the trim DAC extracted from their layouts (capacitances, each multi-finger device merged back
into one) and the other leaves as schematics with the top level's estimated wire loads. The rows of the op-amp's
and the DAC's own configurations run those blocks extracted and alone. Rows from the model name it as their
source. Rows with a mismatch sample count give the worst of their samples. A figure marked missed is listed with
its reason in signoff/pending, and the specification's limits are not eased for it.

The start-up rows (startup_reference and startup_common_mode) start the macro with every node at 0 V and ramp
its supply over 1 us. They are read 2 us after the end of the ramp, 3 us after it starts. Note that 2 us after
the ramp starts the output common mode is not yet within 10 mV of 0.6 V at slow process and 1.08 V.

.. include:: results.rst

Noise
-----

ngspice has no periodic noise analysis, so both noise figures are estimates from .noise (noise bench). The
sampled noise is that of the sample configuration (S1, the 100 ohm source, CH, and S2 and Seq at the X-node),
read across the hold capacitors. The hold noise is the op-amp's output noise in the hold configuration. Both are
integrated from fs/4096 to 100 GHz, and the rppd resistors were checked to make noise in the same run
(rppd_makes_noise).

The figures come from the noise bench in the CI run of commit 3741cec, with the op-amp and DAC extracted. The hold
noise is split by device group from the per-device densities of the same analysis, which add up to its total.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 16

   * - Figure
     - typical 1.20 V 27 C
     - slow 1.08 V -40 C
     - slow 1.08 V 125 C
     - fast 1.32 V 125 C
   * - sampled noise, one side (uV rms)
     - 80.3
     - 68.0
     - 88.6
     - 95.6
   * - sampled noise, differential (uV rms)
     - 113.4
     - 95.9
     - 124.8
     - 134.7
   * - hold noise, differential (uV rms)
     - 307.1
     - 256.8
     - 324.8
     - 382.9
   * - of it: input pair
     - 85.6
     - 70.9
     - 89.9
     - 105.3
   * - of it: folding sources, both shares
     - 169.0
     - 141.2
     - 177.2
     - 207.7
   * - of it: cascodes
     - 114.3
     - 99.6
     - 114.9
     - 129.4
   * - of it: folding sinks
     - 140.2
     - 116.2
     - 147.9
     - 172.6
   * - of it: second stage
     - 150.2
     - 123.3
     - 159.8
     - 190.8
   * - of it: S3
     - 43.2
     - 39.0
     - 50.4
     - 56.7
   * - of it: trim DAC
     - 33.7
     - 26.9
     - 34.7
     - 43.9
   * - total, differential (uV rms)
     - 327.4
     - 274.1
     - 347.9
     - 405.9
   * - rppd noise against an ideal resistor
     - 0.9996
     - 0.9996
     - 0.9996
     - 0.9996

The hold noise is above the plan's 145 uV and the project's 245 uV row (signoff/pending). The folding sources and
sinks carry 1.75 times the cascode current for the gain margin, at the overdrive that the 1.08 V stack allows, so
their transconductance is 1.75 to 1.89 times the input pair's (design notes, hold noise).

Behavioural model
-----------------

The Python model (bedsha/model.py, doc/model.rst) computes each held sample from the input at its sampling
instant with one function for each error term: bootstrap tracking, charge injection, finite gain with its
variation over the swing, trim quantization, settling from the previous level (slewing, then linear) with its
slow tail, and the noise estimates as seeded Gaussian samples. The model bench takes every parameter from block
simulations at the same corner, takes its static transfer from levels held over normal 20 MS/s holds, and runs
its own full-amplitude whole-macro transient to compare, whose non-harmonic bins give the transient's floor.

The figures come from the model bench in the CI run of commit 3741cec.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 16

   * - Figure
     - typical 1.20 V 27 C
     - slow 1.08 V -40 C
     - slow 1.08 V 125 C
     - fast 1.32 V 125 C
   * - model SFDR, 2.1875 MHz, no noise (dB)
     - 107.2
     - 106.0
     - 88.5
     - 89.0
   * - transistor SFDR, same input (dB)
     - 106.8
     - 105.2
     - 88.5
     - 89.1
   * - sfdr_error_db (at most 3)
     - 0.41
     - 0.79
     - 0.02
     - 0.03
   * - model HD3 (uV)
     - 2.19
     - 2.51
     - 18.77
     - 17.69
   * - transistor HD3 (uV)
     - 2.30
     - 2.75
     - 18.81
     - 17.62
   * - transistor largest spur, harmonic order
     - 3
     - 3
     - 3
     - 3
   * - spur above the transient's floor (dB)
     - 37.3
     - 31.1
     - 53.3
     - 53.8
   * - model SNDR, 4096 samples, noise included (dB)
     - 60.73
     - 62.27
     - 60.19
     - 58.86

sndr_model and model_agreement are met at every corner, the agreement within 0.8 dB. The static third harmonic,
read in levels held over normal 20 MS/s holds, sets the model's HD3 at both 125 C corners, where the op-amp's
loop gain is lowest. The least SNDR margin is at fast and 125 C (58.86 dB), where the hold-noise estimate is
largest. The transient's floor is taken from the non-harmonic bins of the same run. The model fault (the
bootstrap's boost capacitor sized for 0.04 pF instead of 0.4 pF) takes the model's SNDR from the block decks
alone at slow and 125 C under 58 dB (56.01 dB in a working-tree run), and the same CI run caught it.

Drawn blocks and area
---------------------

The op-amp and the trim DAC are drawn by Magic Tcl scripts that place the kit's own device generators
(layout/), with common-centroid input pair, CMFB pairs and DAC cells. The op-amp is drawn as two mirror-image
halves about one vertical axis, with its common-centroid pairs on the axis, and each of its differential net
pairs (fold, o1, the compensation nodes, out, in) matches within 2% in extracted capacitance (make merged). Each
passes DRC, LVS and extraction in its own configuration. The other leaves and the top level are not drawn yet.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Part
     - Area (um2)
     - Source
   * - bedsha_opamp
     - 23167
     - drawn, its configuration's area figure
   * - bedsha_trimdac
     - 2459.2
     - drawn, its configuration's area figure
   * - hold capacitors, 2 of 1 pF and 2 of 0.5 pF
     - 1994
     - cap_cmim plates of the top level, not drawn
   * - boost capacitors of the eight bootstrapped switches
     - 2126
     - cap_cmim plates of the bootstrap leaf, not drawn
   * - macro outline
     - 30000
     - the plan's 200 by 150 um, not drawn

The drawn blocks and the capacitor plates alone take 29,746 um2, nearly all of the plan's outline, because the
re-balanced op-amp (117 by 198 um) is 2.6 times the area of the op-amp before it. The switches, the bias, the
clock generator, the mode gates and the wiring of the top level are not drawn, so the macro will not fit the
plan's 200 by 150 um without a more compact op-amp (signoff/pending, area).

.. image:: bedsha_opamp_layout.png
   :width: 60%

.. image:: bedsha_trimdac_layout.png
   :width: 40%

Curves
------

The curves come from the same CI run as the table of results, with the op-amp and DAC extracted. They are
generated by doc/plot_datasheet.py (make datasheet-plots), whose footer on each plot names the run.

.. image:: settling.png

.. image:: spectrum.png

.. image:: hold_loop.png

.. image:: offset_temperature.png
