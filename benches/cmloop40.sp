bedsha cmloop40: both common-mode feedback loops of the op-amp in the 40 MS/s hold configuration, double injection

.param code=16
.include hold_loop40.inc
.include trim_code.inc

.control
op
let dc_out_cm_v = (v(voutp) + v(voutn)) / 2
let dc_x_v = v(x)
let dc_gate_s3_v = v(gs3p40)
print dc_out_cm_v dc_x_v dc_gate_s3_v

alter @vinj_1[acmag] = 1
ac dec 20 1k 10g
let tv = -v(cmfb1_out) / v(cmfb1_in)
wrdata first_tv.txt tv
alter @vinj_1[acmag] = 0
alter @iinj_1[acmag] = 1
ac dec 20 1k 10g
let forward = -i(vinj_1)
let ti = (1 - forward) / forward
wrdata first_ti.txt ti
alter @iinj_1[acmag] = 0

alter @vinj_2[acmag] = 1
ac dec 20 1k 10g
let tv = -v(cmfb2_out) / v(cmfb2_in)
wrdata second_tv.txt tv
alter @vinj_2[acmag] = 0
alter @iinj_2[acmag] = 1
ac dec 20 1k 10g
let forward = -i(vinj_2)
let ti = (1 - forward) / forward
wrdata second_ti.txt ti
.endc
.end
