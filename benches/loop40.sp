bedsha loop40: differential 40 MS/s hold-loop gain with the switch resistance in the loop, double injection

.param code=16
.include hold_loop40.inc
.include trim_code.inc

.control
op
let dc_out_diff_mv = 1e3 * (v(voutp) - v(voutn))
let dc_out_cm_v = (v(voutp) + v(voutn)) / 2
let dc_x_v = v(x)
let dc_gate_s3_v = v(gs3p40)
let dc_y_v = v(y)
let dc_cm_error_mv = 1e3 * abs(dc_out_cm_v - 0.6)
print dc_out_diff_mv dc_out_cm_v dc_cm_error_mv dc_x_v dc_y_v dc_gate_s3_v

alter @vinj_p[acmag] = 0.5
alter @vinj_n[acmag] = -0.5
ac dec 20 1k 10g
let tv = -(v(x) - v(y)) / (v(xi) - v(yi))
wrdata hold_tv.txt tv

alter @vinj_p[acmag] = 0
alter @vinj_n[acmag] = 0
alter @iinj_p[acmag] = 0.5
alter @iinj_n[acmag] = -0.5
ac dec 20 1k 10g
let forward = i(vinj_n) - i(vinj_p)
let ti = (1 - forward) / forward
wrdata hold_ti.txt ti
.endc
.end
