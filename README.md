# bedsha

bedsha is a fully differential, unity-gain, flip-around sample-and-hold hard macro for IHP SG13G2. It feeds the
10-bit, 20 MS/s converter of an industrial sensor-interface chip. It samples a 1 V peak-to-peak differential input
around 0.6 V onto two 1 pF cap_cmim hold capacitors through bootstrapped NMOS switches, and in the hold phase flips
the capacitors around a two-stage op-amp that drives 0.5 pF a side. It runs from 1.08 to 1.32 V on sg13_lv devices
over -40 to 125 C. Its main figure is hold settling to 0.5 mV, 22 ns into the hold phase, at every corner. The
output offset is trimmed once in production through five pin bits.

The design follows the unity-gain fully-differential sample-and-hold of Win Toe and Samruay Thein, "A Unity-Gain
Fully-Differential Sample-and-Hold Amplifier in CMOS 0.18µm Technology" (sections 2 and 3), moved from 1.8 V to
1.2 V.

## Block diagram

```
 phi1, phi2 --> clkgen --> p1eb, p1qb, p1d/p1db, p1rb, p2/p2b

                 S1 (p1d)                     S2, S2' to vcmi (p1eb), Seq x to y (p1qb)
 vinp --[bootstrap]-- lp --|CH 1 pF|-- x --+
                           |               +--> inn  opamp  outp --+--> voutp
                           +--[bootstrap]--------------------------+
                               S3 (p2)
 vinn: mirror image through ln and y, y to inp, outn to voutn

 bias (beta multiplier, start-up) --> opamp, trim DAC
 trim[4:0] --> trim DAC at the op-amp folding nodes
```

During phi1 S1 samples each input onto the left plate of its hold capacitor, S2 and S2' hold the right plates (x, y,
the op-amp inputs) at vcmi = 0.8 V, Seq ties x to y, and the op-amp's first-stage outputs are shorted. At the end of
phi1 S2 opens first, Seq next and S1 last, so the charge on x and y is set by S2 alone. During phi2 S3 connects each
left plate to the output on its own side, and the op-amp holds the sampled value at its outputs.

| Block | File | Contents |
|---|---|---|
| bedsha_bootstrap | xschem/bedsha_bootstrap.sch | bootstrapped NMOS switch with a 0.4 pF boost capacitor and a cascode keeper (S1 and S3) |
| bedsha_bottomplate | xschem/bedsha_bottomplate.sch | PMOS switches S2, S2' and Seq |
| bedsha_opamp | xschem/bedsha_opamp.sch | folded-cascode first stage with deep-triode CMFB and slew clamps, NMOS common-source second stage with its own CMFB, Miller capacitors |
| bedsha_trimdac | xschem/bedsha_trimdac.sch | 5-bit binary-weighted DAC of replica pairs whose current tracks the input pair's gm |
| bedsha_bias | xschem/bedsha_bias.sch | beta-multiplier current reference with start-up |
| bedsha_clkgen | xschem/bedsha_clkgen.sch | kit standard cells that derive the switch phases |
| bedsha | spice/bedsha.spice | the macro: the leaves, hold capacitors and the estimated wire loads of the top level |
| bedsha_trimreg | rtl/bedsha_trimreg.sv | optional trim register outside the macro, which drives t0 to t4 with the fuse code after every reset or with a serial word in test |

## Pins

| Pin | Direction | Level | Description |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | one supply for the analog blocks and the clock cells |
| vinp, vinn | input | 0.35 to 0.85 V | 1 V p-p differential full scale around 0.6 V, from a 100 ohm driver |
| voutp, voutn | output | 0.35 to 0.85 V | held output, 0.5 pF a side, valid 22 ns into phi2 |
| vcmi | reference | 0.8 V | op-amp input common mode during sampling |
| vcmo | reference | 0.6 V | output common mode |
| phi1, phi2 | input | CMOS | sample and hold phases, 20 MHz, 24 ns each with 1 ns gaps |
| t0 to t4 | input | CMOS | trim code, t4 the MSB, held by the chip at the production code |

The trim code must be driven by the chip at all times. Raising the code raises voutp - voutn by about 0.6 mV a
step at the hold output. Code 16 is mid-range.

### 40 MS/s mode

| Pin | Direction | Level | Description |
|---|---|---|---|
| mode40 | input | CMOS | 0 selects the 20 MS/s mode, 1 the 40 MS/s mode: phi1 and phi2 at 40 MHz, 11.5 ns each with 1 ns gaps, output valid 10 ns into phi2 |

With mode40 high the macro holds on a second 0.5 pF capacitor a side, with its own switches, and the bias core
runs at 1.5 times its current. The outputs are shorted to each other during phi1, so they are valid in phi2
only. The trim code found in the 20 MS/s mode is kept. The pin must be tied when not used.

## Results

The op-amp and the trim DAC are drawn in Magic (layout/) and run extracted in every bench of the macro, with
their parasitic capacitances and with each multi-finger device merged back into one as in the schematic (design
notes, finger mismatch). The other leaves run as schematics with the top level's estimated wire loads. The
extracted figures below come from the clean-clone CI run of commit 6b7b7e4 (`make test`, 19 min 37 s wall), whose
`signoff run signoff/bedsha.toml` ended SIGNOFF OPEN with only rows of signoff/pending failing, and whose two
configurations of the drawn blocks ended SIGNOFF PASS. The CI run of commit 5e8fbe1 gave the same figures. The schematic figures come from the clean-clone CI run of
commit 7573569, the last with every leaf a schematic and 15 fF wire loads on fold_p and fold_n. Decks and logs
are in build/signoff/CONFIGURATION/spec/BENCH/CORNER/. The limits are the specification's.

| Row | Limit | Netlist | typ_1p20V_27C | slow_1p08V_m40C | slow_1p08V_125C | fast_1p32V_125C |
|---|---|---|---|---|---|---|
| function: held error, 8-step staircase (mV) | at most 2 | schematic | 0.374 | 0.308 | 0.454 | 0.461 |
| | | extracted | 0.370 | 0.311 | 0.454 | 0.428 |
| settling: error 22 ns into hold, -FS to +FS (mV) | at most 0.5 | schematic | 0.0145 | 0.0096 | 0.0181 | 0.0391 |
| | | extracted | 0.0344 | 0.0103 | 0.0403 | 0.0780 |
| settling_previous_level: mid-scale to +FS (mV), project row | at most 0.5 | extracted | 0.0296 | 0.0221 | 0.0328 | 0.0652 |
| sfdr: 2.1875 MHz (dB) | at least 60 | schematic | 126.1 | 109.8 | 99.2 | 121.1 |
| | | extracted | 110.8 | 107.9 | 99.0 | 102.2 |
| sfdr_high_input: 9.0625 MHz, stretch (dB) | at least 60 | schematic | 108.3 | 94.6 | 99.1 | 102.1 |
| | | extracted | 103.3 | 97.4 | 99.1 | 96.7 |
| phase_margin: hold loop (degrees) | at least 55 | schematic | 70.4 | 75.8 | 71.7 | 62.3 |
| | | extracted | 67.1 | 72.6 | 68.8 | 59.0 |
| phase_margin_drawn: op-amp's own configuration (degrees) | at least 55 | extracted, fingers apart | 66.4 | 71.7 | 68.1 | 58.5 |
| gain_margin: hold loop (dB), project row, open | at least 10 | schematic | 7.96 | 7.96 | 9.40 | 8.13 |
| | | extracted | 7.52 | 7.49 | 8.87 | 7.78 |
| hold_loop_crossover (MHz), project row | at least 110 | schematic | 157 | 129 | 117 | 188 |
| | | extracted | 159 | 131 | 118 | 188 |
| cmfb_first_stage_margin (degrees) | at least 45 | schematic | 69.2 | 78.1 | 66.7 | 59.9 |
| | | extracted | 63.9 | 73.0 | 63.4 | 55.3 |
| cmfb_second_stage_margin (degrees) | at least 45 | schematic | 63.8 | 66.9 | 68.1 | 62.3 |
| | | extracted | 57.7 | 60.7 | 62.3 | 55.7 |
| startup_reference: core current (uA) | at least 5 | schematic | 20.4 | 12.5 | 23.5 | 36.8 |
| | | extracted | 20.4 | 12.5 | 23.5 | 36.8 |
| startup_common_mode: output common mode error (mV) | at most 10 | schematic | 0.05 | 0.51 | 2.30 | 2.96 |
| | | extracted | 1.24 | 0.89 | 2.87 | 3.50 |
| power at 20 MS/s (mW), limit at typical | at most 4 | schematic | 1.72 | 0.93 | 1.71 | 3.56 |
| | | extracted | 1.72 | 0.93 | 1.71 | 3.56 |
| switch gate stress, settle bench (V) | at most 1.5 | extracted | 1.13 | 1.02 | 1.02 | 1.22 |

The SFDR figures are far above the limit because the transient has no noise and the op-amp keeps 65 dB or more of
gain over the whole swing. They are the simulator's view of distortion alone, read from nine-digit held samples,
and the difference between the two netlists at typical and fast (110.8 against 126.1 dB) lies in harmonics of
about 1 uV, where the numerical floor of the transient has not been shown yet.

Mismatch rows, 20 fixed-seed samples at typical process and 1.2 V; offsets trimmed once at 27 C by the production
procedure (trim bench). The two netlists draw different samples of the same statistics, since the draw follows the
order of the devices in the netlist.

| Row | Limit | Schematic, worst of 20 | Extracted, worst of 20 |
|---|---|---|---|
| offset_pretrim (mV), reported | none | 4.86 | 2.54 |
| offset_trimmed_room, 27 C (mV) | at most 1.5 | 0.35 | 0.39 |
| offset_trimmed_cold, -40 C (mV) | at most 1.5 | 0.53 | 0.74 |
| offset_trimmed_hot, 125 C (mV) | at most 1.5 | 1.19 | 0.96 |
| offset_trimmed_room_drawn, the DAC's own configuration (mV) | at most 1.5 | | 0.43 |
| output_common_mode_mismatch, loop bench at DC (mV), project row | at most 10 | 5.16 | 4.13 |
| dac_monotonic, smallest code step (LSB), project row | at least 0 | 0.17 | 0.39 |

The nominal part trimmed at each locked corner (make trim-corners, doc/trim_corners.txt, extracted op-amp and DAC)
is left at 0.25 to 0.29 mV, with a step of 0.52 to 0.59 mV at 27 C. make crossings ran each block's shortest
bench at five crossings of process, supply, temperature and passives (doc/crossings.txt). Every row held there
except the gain margin (6.73 to 8.45 dB) and, at fast_1p32V_m40C, the output common mode under mismatch (10.50 mV
in one sample of 20), both open in signoff/pending.

The drawn blocks:

| Block | Area (um2) | Instances in the schematic | In Magic's extraction | After merging fingers | Plot |
|---|---|---|---|---|---|
| bedsha_opamp | 8950.8 | 80 | 657 | 88 | doc/bedsha_opamp_layout.png |
| bedsha_trimdac | 2459.2 | 44 | 302 | 53 | doc/bedsha_trimdac_layout.png |

Fingers merge only where nets, length and finger width agree, and the layout's dummy devices stay, so the
merged netlists hold a few more instances than the schematics. Areas are from the two configurations in the CI run above.

The trim register passed its testbench against a reference model with no failure in 20,752 checks and its reset
test with no unknown output, in Icarus Verilog. Through the stock OpenROAD flow to detailed route it met timing
with 14.61 ns of setup slack at the slow corner and 15.31 ns at the fast one, 0.368 and 0.123 ns of hold slack,
with a 5% derate, and no route violation. These figures come from `signoff sim` of the logic and flow benches at
commit aaf9394 (Trim register, section Results).

The behavioural model, its figures at the four corners and the block simulations behind its parameters are
described in doc/model.rst. The 40 MS/s mode's figures are in the design notes (40 MS/s mode). signoff/pending
lists what is open: the gain margin, the model's agreement at the corners where it misses, the 40 MS/s settling,
gain margin and offset under mismatch, and the offset drift, each with its reason.

## Running it

The project needs the IHP SG13G2 PDK under `PDK_ROOT`, ngspice, xschem and the `signoff` command. `signoff` is the
project's sign-off tool: only a final line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN`
means that everything that failed is on the list of open items, signoff/pending.

On a fresh machine, the whole macro at the typical corner (the function bench) runs with

    apt-get update && apt-get install -y make && python3 -m pip install -r requirements.txt && make typical

and the tests (the unit tests of the measurement and trim code, then `signoff run` on every configuration in
signoff/) with

    apt-get update && apt-get install -y make && python3 -m pip install -r requirements.txt && make test

One bench at one corner runs with `signoff sim signoff/bedsha.toml BENCH --corner NAME`. The leaf netlists are
written from the schematics into build/xschem/ by `make netlists`. The trim register needs Icarus Verilog, Yosys,
OpenROAD and the OpenROAD flow scripts under `FLOW_HOME`. `make logic` runs its testbenches and `make flow` its
layout, in build/.

## Testbenches

| Bench | Circuit and method | Prints |
|---|---|---|
| function | whole macro, 8-step staircase including both full-scale levels | held_error_mv |
| settle | whole macro, step to +FS from a previous level (-FS unless the parameter previous is set), final value from a hold phase stretched to 200 ns | error_mv, switch_vgs_max_v, switch_vgd_max_v |
| sfdr, sfdr_high | whole macro, 68 periods, 64 held samples read 22 ns into phi2 | sfdr_db, thd_db, sndr_db |
| loop | op-amp in the hold loop with S3 closed, CH, wire loads and the 0.5 pF load; double injection at the op-amp inputs | pm_deg, ugb_mhz, gain_db, gain_margin_db, phase_crossover_mhz, DC point and dc_cm_error_mv |
| cmloop | the same circuit, each CMFB loop broken at its pin pair | pm_first_deg, pm_second_deg |
| startup | whole macro, 1 us supply ramp with the clock buffers on it | iref_ua, ocm_error_mv |
| power | whole macro, 1 us at 20 MS/s with a full-scale sine | power_mw |
| model | block decks for the model's parameters (bedsha/model_bench.py), the model, and the sfdr deck at full and half amplitude | sndr_db, model and transistor SFDR and harmonics, the transient's floor, sfdr_error_db |
| trim | production trim procedure (bedsha/trim.py) on the whole macro with shorted inputs | offsets before and after trim at -40, 27 and 125 C, steps |
| noise | sample configuration (S1, S2, Seq closed) and hold configuration side by side, .noise integrated from fs/4096 to 100 GHz; estimates, since ngspice has no periodic noise analysis | sampled_noise_p_uv, sampled_noise_n_uv, sampled_noise_diff_uv, hold_noise_uv, total_noise_uv, rppd_noise_ratio |
| dac_steps | whole macro in the hold configuration, all 32 codes stepped by alterparam at one operating point each | dac_min_step_lsb, dac_max_step_lsb |
| vth | single devices | threshold voltages, for the design notes |
| logic | trim register in Icarus Verilog: testbench against a reference model, and a reset test (bedsha/logic.py) | failures, unknown_outputs |
| flow | trim register through the stock OpenROAD flow to detailed route, timed at the slow and fast corners (bedsha/flow.py) | setup and hold slacks, route_violations |
| settle40, sfdr40 | as settle and sfdr in the 40 MS/s mode, read 10 ns into phi2; sfdr40 also averages the supply current | error_mv; sfdr_db, thd_db, sndr_db, power_mw |
| loop40, cmloop40 | as loop and cmloop with the 0.5 pF capacitors, the mode switches closed and the bias at 1.5 times | as loop and cmloop |
| trim40 | production trim at 20 MS/s and 27 C, then the code read in the 40 MS/s mode at -40, 27 and 125 C | offset_room_40_mv, offset_cold_40_mv, offset_hot_40_mv, offset_40_mv, step_room_40_mv |

Every bench feeds the inputs and references through 100 ohm and the clocks and trim bits through kit buffers, and
loads each output with 0.5 pF of cap_cmim. Each bench prints one line that names the leaves it ran extracted and
those it ran as schematics. The measurements written in Python (bedsha/spectrum.py, held.py, loop.py,
merge_fingers.py, logic.py, flow.py) have their own unit tests in tests/.

## Documents

doc/design_review.rst holds the review of the plan and of the landed circuit, doc/design_notes.rst the failures
met while designing and the measured thresholds, doc/model.rst the behavioural model, and doc/cpu_budget.rst the
CPU budget of CI. doc/crossings.txt and doc/trim_corners.txt are the records of make crossings and make
trim-corners. doc/trimreg.rst is the reference of the trim register.
