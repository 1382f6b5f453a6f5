bedsha dac_steps: trim DAC alone, all 32 codes at one operating point each, smallest code-to-code step

.param code=0
.include leaves.inc
.include trim_code.inc

vsup vdd 0 {vdd}

vcmi_source vcmi_ideal 0 0.8
rcmi vcmi_ideal vcmi 100
vcmo_source vcmo_ideal 0 0.6
rcmo vcmo_ideal vcmo 100

* the op-amp's bias feeds the DAC diode in the macro; here the bias leaf does
xbias vdd 0 0 iop idac bedsha_bias
rload iop 0 10k

* folding nodes held near their level in the op-amp
vfold_p fold_p 0 {vdd - 0.3}
vfold_n fold_n 0 {vdd - 0.3}

xbuf_t0 t0 t0_ideal vdd 0 sg13g2_buf_1
xbuf_t1 t1 t1_ideal vdd 0 sg13g2_buf_1
xbuf_t2 t2 t2_ideal vdd 0 sg13g2_buf_1
xbuf_t3 t3 t3_ideal vdd 0 sg13g2_buf_1
xbuf_t4 t4 t4_ideal vdd 0 sg13g2_buf_1

xdut vdd 0 fold_p fold_n vcmi vcmo idac t0 t1 t2 t3 t4 bedsha_trimdac

.control
let current = vector(32)
let k = 0
while k < 32
  alterparam code = $&k
  reset
  op
  * the sources deliver the current, so the current into fold_p is -i(vfold_p)
  let current[k] = i(vfold_n) - i(vfold_p)
  let k = k + 1
end
let lsb = (current[31] - current[0]) / 31
let steps = current[1,31] - current[0,30]
let dac_min_step_lsb = vecmin(steps) / lsb
let dac_max_step_lsb = vecmax(steps) / lsb
let dac_lsb_na = 1e9 * lsb
print dac_min_step_lsb dac_max_step_lsb dac_lsb_na
.endc
.end
