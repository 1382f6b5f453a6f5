Trim register
=============

bedsha_trimreg (rtl/bedsha_trimreg.sv) is a five-bit register placed outside the macro that can drive the trim
pins t0 to t4. It is optional, for chips that keep the production code in fuses or load it serially. The register
takes the code on its five fuse inputs at every reset release, so the macro never converts with an untrimmed code
after power-up. In test, a serial word can overwrite the code until the next reset. The outputs come straight from
flip-flops and run at the 20 ns (50 MHz) clock of the architecture.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk
     - input
     - clock, 20 ns period
   * - rst_n
     - input
     - reset, active low, asserted asynchronously
   * - fuse[4:0]
     - input
     - production code from the fuses, fuse[4] the MSB, static after power-up
   * - test_en
     - input
     - test enable for the serial port, active high
   * - serial_data
     - input
     - serial trim word, MSB first
   * - load
     - input
     - strobe that copies the serial word into the trim code, active high with test_en
   * - trim[4:0]
     - output
     - trim code, trim[n] to pin tn of the macro (trim[4] to t4, the MSB)

Reset
-----

While rst_n is low the outputs hold the mid-code 16 (trim = 10000), which takes effect at once, also with the clock
stopped. The release is retimed by a two-register synchroniser. trim keeps the mid-code for the first two rising
edges of clk after rst_n goes high and takes the fuse code on the third.

.. list-table::
   :header-rows: 1

   * - Rising edge of clk after rst_n goes high
     - trim after the edge
   * - 1
     - 16
   * - 2
     - 16
   * - 3
     - fuse[4:0]

The fuse inputs must be stable on the third edge. Later changes on them are ignored until the next reset. The test
inputs are ignored up to and including the third edge, and the serial word is cleared in reset. A sample taken
before the third edge is trimmed with the mid-code, so the chip must start the converter after it (at most 60 ns after
release at the 20 ns clock).

Serial load
-----------

With test_en high and load low, every rising edge of clk shifts serial_data into a five-bit word, MSB first, so
the bit for t4 is sent first. A rising edge with test_en and load both high copies the last five bits shifted into
trim and shifts nothing. Bits shifted before the last five are lost, and bits not yet shifted since reset read as 0.
A strobe with test_en low is ignored. The loaded code is held after test_en falls, until the next strobe or reset,
and the next reset brings the fuse code back. serial_data and load are not read while test_en is low, so they may
be left unconnected in production.

A code is loaded by five cycles with test_en high and load low, carrying t4 to t0 on serial_data, followed by one
cycle with test_en and load high.

Verification
------------

Both testbenches run in Icarus Verilog through bedsha/logic.py, the command bench logic. It exits with an error
and prints no figure if Icarus is missing, a testbench does not compile, the simulation fails, or a count is missing
or not a whole number.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Method
     - Prints
   * - benches/logic/trimreg_tb.sv
     - a reference model of the behaviour above, written in the testbench, compared with trim at every falling edge
       and right after each reset assertion; directed sequences (every fuse code, every serial word, a strobe
       without test_en, six bits before a strobe, a strobe right after the fuse code is taken, a reset within a
       word), then 20,000 cycles of random test inputs with fuse changes and resets at random points of the cycle,
       seed 1 (plusarg seed)
     - checks, failures
   * - benches/logic/trimreg_reset_tb.sv
     - reset asserted with the clock stopped, then eight releases each followed by eight cycles, with serial_data and
       load unknown and test_en low; any x or z bit of trim is counted
     - samples, unknown_outputs

The planted fault tests/faults/fuse_code_not_reloaded.patch makes the register keep the mid-code after reset
instead of taking the fuse code. The logic bench on a patched copy of commit f75d9c4 counted 857 failures, so the
row logic_bench fails.

Layout
------

bedsha/flow.py runs the RTL through the stock OpenROAD flow for ihp-sg13g2 up to detailed route (make route), in
build/flow or in the sign-off run's folder, on one thread. Its settings are in flow/config.mk. SystemVerilog is read
by Yosys's read_slang (SYNTH_HDL_FRONTEND = slang). The die is 150 by 150 um with the core 20 um inside it, because
the stock power ring needs a core of at least 100 um. Placement density is 0.3. The slow and fast corners are
repaired together with a hold margin of 0.1 ns. Timing repair runs after the clock tree (flow/post_cts.tcl), with
the port delays taken again against the built tree.

The constraints (flow/constraint.sdc) set a 20 ns clock with 0.2 ns setup and 0.05 ns hold uncertainty, inputs
driven by sg13g2_buf_4, 10 fF on each output, and input and output delays of at most 4 ns and at least 0 ns against
the mean clock arrival at the registers. rst_n has no timing path, because its release is retimed inside. Cells and
nets are derated by 5%, early and late.

After routing, flow/report.tcl extracts the routed wires with OpenRCX and the platform's rules, and times the
layout at the slow (sg13g2_stdcell_slow_1p08V_125C) and fast (sg13g2_stdcell_fast_1p32V_m40C) library corners with
the clock propagated. The platform gives one set of extraction rules, so the same parasitics are read at both
corners and the 5% net derate is the only spread of the wires. The violation count is the detailed router's after
its last iteration. A missing log, slack or count fails the bench, as does a slack that shows no timed path.

Results
-------

From ``signoff sim signoff/bedsha.toml logic --corner typ_1p20V_27C`` and ``signoff sim signoff/bedsha.toml flow
--corner typ_1p20V_27C`` on commit aaf9394:

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Result
   * - logic_bench: failures in 20,752 checks
     - 0
     - 0
   * - logic_reset: unknown outputs in 62 samples
     - 0
     - 0
   * - flow_setup_slow (ns)
     - at least 0
     - 14.61
   * - flow_setup_fast (ns)
     - at least 0
     - 15.31
   * - flow_hold_slow (ns)
     - at least 0
     - 0.368
   * - flow_hold_fast (ns)
     - at least 0
     - 0.123
   * - flow_routing: detailed-route violations
     - 0
     - 0

The synthesised netlist holds 35 cells (13 flip-flops) in 990.7 um2. The flow run took 51 s of wall time and 56 s
of CPU, and the logic bench about one second.
