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
| bedsha_opamp | xschem/bedsha_opamp.sch | folded-cascode first stage whose folding sources are a fixed 2 um share and a CMFB1-controlled share, deep-triode CMFB and slew clamps, NMOS common-source second stage with its own CMFB, Miller capacitors; drawn as mirror halves (layout/bedsha_opamp.tcl) |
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

doc/datasheet.rst is the macro's reference manual, with every row at each corner, the noise estimates, the
model against the transistors, the drawn blocks and the main curves. The table below gives each row's worst
figure over its corners and mismatch samples, from the clean-clone CI run named in its first line. The macro's
rows run the whole circuit at transistor level with the op-amp and the trim DAC extracted from their layouts
(capacitances, each multi-finger device merged back into one, design notes "finger mismatch") and the other
leaves as schematics with the top level's estimated wire loads. The limits are the specification's, and the
project's own rows follow them. A missed row is listed with its reason in signoff/pending.

<!-- generated by doc/results_table.py from the CI run of commit 3741cec; do not edit -->

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| function_typical | at most 2 mV | 0.449 | typ_1p20V_27C | macro: op-amp and DAC extracted, other leaves schematic |
| function | at most 2 mV | 0.726 | slow_1p08V_125C, worst of 4 | macro: op-amp and DAC extracted, other leaves schematic |
| settling | at most 0.5 mV | 0.009135 | fast_1p32V_125C, worst of 4 | macro: op-amp and DAC extracted, other leaves schematic |
| sfdr | at least 60 dB | 88.49 | slow_1p08V_125C, worst of 4 | macro: op-amp and DAC extracted, other leaves schematic |
| sfdr_high_input | at least 60 dB | 86.27 | slow_1p08V_125C, worst of 4 | macro: op-amp and DAC extracted, other leaves schematic |
| phase_margin | at least 55 deg | 61.55 | fast_1p32V_125C, worst of 4 | macro: op-amp and DAC extracted, other leaves schematic |
| cmfb_first_stage_margin | at least 45 deg | 61.86 | fast_1p32V_125C, worst of 4 | macro: op-amp and DAC extracted, other leaves schematic |
| cmfb_second_stage_margin | at least 45 deg | 67.79 | fast_1p32V_125C, worst of 4 | macro: op-amp and DAC extracted, other leaves schematic |
| offset_trimmed_cold | at most 1.5 mV | 0.6101 | typ_1p20V_27C, worst of 20 | macro: op-amp and DAC extracted, other leaves schematic |
| offset_trimmed_room | at most 1.5 mV | 0.3447 | typ_1p20V_27C, worst of 20 | macro: op-amp and DAC extracted, other leaves schematic |
| offset_trimmed_hot | at most 1.5 mV | 0.6558 | typ_1p20V_27C, worst of 20 | macro: op-amp and DAC extracted, other leaves schematic |
| offset_pretrim | reported | 3.592 | typ_1p20V_27C, worst of 20 | macro: op-amp and DAC extracted, other leaves schematic |
| startup_reference | at least 5 uA | 12.48 | slow_1p08V_m40C, worst of 4 | macro: op-amp and DAC extracted, other leaves schematic |
| startup_common_mode | at most 10 mV | 3.244 | fast_1p32V_125C, worst of 4 | macro: op-amp and DAC extracted, other leaves schematic |
| power | at most 4 mW | 2.458 | typ_1p20V_27C | macro: op-amp and DAC extracted, other leaves schematic |
| sndr_model | at least 58 dB | 58.86 | fast_1p32V_125C, worst of 4 | model, parameters from the macro as above |
| model_agreement | at most 3 dB | 0.7898 | slow_1p08V_m40C, worst of 4 | model, parameters from the macro as above |
| logic_bench | at most 0 | 0 | typ_1p20V_27C | Icarus logic simulation |
| logic_reset | at most 0 | 0 | typ_1p20V_27C | Icarus logic simulation |
| flow_setup_slow | at least 0 ns | 14.61 | typ_1p20V_27C | OpenROAD flow, routed trim register |
| flow_setup_fast | at least 0 ns | 15.31 | typ_1p20V_27C | OpenROAD flow, routed trim register |
| flow_hold_slow | at least 0 ns | 0.3676 | typ_1p20V_27C | OpenROAD flow, routed trim register |
| flow_hold_fast | at least 0 ns | 0.123 | typ_1p20V_27C | OpenROAD flow, routed trim register |
| flow_routing | at most 0 | 0 | typ_1p20V_27C | OpenROAD flow, routed trim register |
| sfdr_40msps | at least 60 dB | 78.14 | slow_1p08V_m40C, worst of 4 | macro: op-amp and DAC extracted, other leaves schematic |
| power_40msps | at most 4 mW | 3.61 | typ_1p20V_27C | macro: op-amp and DAC extracted, other leaves schematic |
| power_40msps_corners | at most 4 mW | **7.037 missed** | fast_1p32V_125C, worst of 4 | macro: op-amp and DAC extracted, other leaves schematic |
| offset_trimmed_40msps | at most 1.5 mV | 0.3704 | typ_1p20V_27C | macro: op-amp and DAC extracted, other leaves schematic |
| power_every_corner | at most 4 mW | **4.864 missed** | fast_1p32V_125C, worst of 4 | macro: op-amp and DAC extracted, other leaves schematic |
| settling_40msps | at most 0.5 mV | **1.308 missed** | slow_1p08V_m40C, worst of 4 | macro: op-amp and DAC extracted, other leaves schematic |
| hold_noise | at most 245 uV | **382.9 missed** | fast_1p32V_125C, worst of 4 | macro as above, .noise estimate |
| rppd_makes_noise | at least 0.9 | 0.9996 | fast_1p32V_125C, worst of 4 | macro as above, .noise estimate |
| settling_previous_level | at most 0.5 mV | 0.01278 | fast_1p32V_125C, worst of 4 | macro: op-amp and DAC extracted, other leaves schematic |
| gain_margin | at least 10 dB | 10.05 | fast_1p32V_125C, worst of 4 | macro: op-amp and DAC extracted, other leaves schematic |
| hold_loop_crossover | at least 110 MHz | 111.5 | slow_1p08V_125C, worst of 4 | macro: op-amp and DAC extracted, other leaves schematic |
| output_common_mode_mismatch | at most 10 mV | 4.673 | typ_1p20V_27C, worst of 20 | macro: op-amp and DAC extracted, other leaves schematic |
| dac_monotonic | at least 0 LSB | 0.3825 | typ_1p20V_27C, worst of 20 | macro: op-amp and DAC extracted, other leaves schematic |
| phase_margin_40msps | at least 60 deg | 62.48 | fast_1p32V_125C, worst of 4 | macro: op-amp and DAC extracted, other leaves schematic |
| gain_margin_40msps | at least 10 dB | 11.54 | typ_1p20V_27C, worst of 4 | macro: op-amp and DAC extracted, other leaves schematic |
| cmfb_first_stage_margin_40msps | at least 45 deg | 58.83 | slow_1p08V_125C, worst of 4 | macro: op-amp and DAC extracted, other leaves schematic |
| cmfb_second_stage_margin_40msps | at least 45 deg | 61.6 | slow_1p08V_125C, worst of 4 | macro: op-amp and DAC extracted, other leaves schematic |
| phase_margin_drawn | at least 55 deg | 61.14 | fast_1p32V_125C, worst of 4 | op-amp extracted, alone |
| offset_trimmed_room_drawn | at most 1.5 mV | 0.3675 | typ_1p20V_27C, worst of 20 | trim DAC extracted, alone |
<!-- end of the generated table -->

The run behind the table (3,163 s of wall time) ended SIGNOFF OPEN for bedsha, with every failed row listed in
signoff/pending and the three planted faults caught, and SIGNOFF PASS for the op-amp's and the DAC's own
configurations. power_every_corner and power_40msps_corners are stretch rows, printed for information: the
re-balanced op-amp draws 4.86 mW at fast process and 125 C (20 MS/s) against 3.56 mW before. The model's figures
at each corner, the model fault's and the noise estimates by device group are in the datasheet.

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
| loop | op-amp in the hold loop with S3 closed, CH, wire loads and the 0.5 pF load; double injection at the op-amp inputs | pm_deg, ugb_mhz, gain_db, gain_margin_db, phase_crossover_mhz, DC point and dc_cm_error_mv; each op-amp device's Vds - Vdsat, sat_margin_min_mv, first_stage_cm_residue_mv, gm of M1, M5, M7 and M9 and their ratios |
| cmloop | the same circuit, each CMFB loop broken at its pin pair | pm_first_deg, pm_second_deg |
| startup | whole macro from 0 V, 1 us supply ramp with the clock buffers on it, read 2 us after the ramp ends (3 us after it starts) | iref_ua, ocm_error_mv |
| power | whole macro, 1 us at 20 MS/s with a full-scale sine | power_mw |
| model | block decks for the model's parameters (bedsha/model_bench.py), a staircase deck whose levels are also held over normal 20 MS/s holds for the static transfer, the model, and the sfdr deck at full amplitude | sndr_db, model and transistor SFDR and harmonics, the transient's floor from its non-harmonic bins, sfdr_error_db |
| trim | production trim procedure (bedsha/trim.py) on the whole macro with shorted inputs | offsets before and after trim at -40, 27 and 125 C, steps |
| noise | sample configuration (S1, S2, Seq closed) and hold configuration side by side, .noise integrated from fs/4096 to 100 GHz; estimates, since ngspice has no periodic noise analysis | sampled_noise_p_uv, sampled_noise_n_uv, sampled_noise_diff_uv, hold_noise_uv, total_noise_uv, rppd_noise_ratio; the hold noise by device group (hold_noise_GROUP_uv), integrated from the per-device densities |
| dac_steps | whole macro in the hold configuration, all 32 codes stepped by alterparam at one operating point each | dac_min_step_lsb, dac_max_step_lsb |
| vth | single devices | threshold voltages, for the design notes |
| logic | trim register in Icarus Verilog: testbench against a reference model, and a reset test (bedsha/logic.py) | failures, unknown_outputs |
| flow | trim register through the stock OpenROAD flow to detailed route, timed at the slow and fast corners (bedsha/flow.py) | setup and hold slacks, route_violations |
| settle40, sfdr40 | as settle and sfdr in the 40 MS/s mode, read 10 ns into phi2; sfdr40 also averages the supply current | error_mv; sfdr_db, thd_db, sndr_db, power_mw |
| loop40, cmloop40 | as loop and cmloop with the 0.5 pF capacitors, the mode switches closed and the bias at 1.5 times | as loop and cmloop |
| trim40 | production trim at 20 MS/s and 27 C, then the code read in the 40 MS/s mode at -40, 27 and 125 C | offset_room_40_mv, offset_cold_40_mv, offset_hot_40_mv, offset_40_mv, step_room_40_mv |

Every bench feeds the inputs and references through 100 ohm and the clocks and trim bits through kit buffers, and
loads each output with 0.5 pF of cap_cmim. Each bench prints one line that names the leaves it ran extracted and
those it ran as schematics. The measurements written in Python (bedsha/spectrum.py, held.py, loop.py, devices.py,
merge_fingers.py, logic.py, flow.py) have their own unit tests in tests/.

## Documents

doc/design_review.rst holds the review of the plan and of the landed circuit, doc/design_notes.rst the failures
met while designing and the measured thresholds, doc/model.rst the behavioural model, and doc/cpu_budget.rst the
CPU budget of CI. doc/crossings.txt and doc/trim_corners.txt are the records of make crossings and make
trim-corners. doc/trimreg.rst is the reference of the trim register.
