bedsha loop: differential hold-loop gain with the switch resistance in the loop, double injection

.param code=16
.include hold_loop.inc
.include trim_code.inc

.control
op
let dc_out_diff_mv = 1e3 * (v(voutp) - v(voutn))
let dc_out_cm_v = (v(voutp) + v(voutn)) / 2
let dc_x_v = v(x)
let dc_gate_s3_v = v(gs3p)
let dc_y_v = v(y)
let dc_cm_error_mv = 1e3 * abs(dc_out_cm_v - 0.6)
print dc_out_diff_mv dc_out_cm_v dc_cm_error_mv dc_x_v dc_y_v dc_gate_s3_v

* first-stage common mode against vrep, since CMFB1 sets the conductance of the sense pair (gates at o1p and
* o1n) equal to that of its replica M19, whose gate is at vrep
let first_stage_cm_residue_mv = 1e3 * ((v(xopamp.o1p) + v(xopamp.o1n)) / 2 - v(xopamp.vrep))
print first_stage_cm_residue_mv

* operating point of every kit MOS for the post, which names the op-amp's devices
set width=100000
show n : ids vds vdss gm > loop_op.txt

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
