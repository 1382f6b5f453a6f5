bedsha noise: sampled noise of each side and op-amp noise at the held output, estimates from .noise

* ngspice has no periodic noise analysis, so both figures are estimates: the sample configuration and the
* hold configuration each at their own operating point, the output noise integrated from fs/4096 (the
* lowest bin of a 4096-sample record) to 100 GHz

.param code=16
.include hold_loop.inc
.include sample_phase.inc
.include trim_code.inc

* differential voltage across the hold capacitors, through noiseless controlled sources
esample_p s_held_p 0 s_lp s_x 1
esample_n s_held_n 0 s_ln s_y 1

* an rppd resistor and an ideal one of the same value, each on an ideal 1 pF
xrppd_check rppd_node 0 0 rppd w=1e-6 l=10e-6 b=0
rideal_check ideal_node 0 2.6k
crppd_check rppd_node 0 1p
cideal_check ideal_node 0 1p
* input of the noise analyses, which read output noise only
vnoise_input noise_input 0 dc 0 ac 1
rnoise_input noise_input 0 1k noisy=0

* the sample configuration needs dynamic gmin stepping, which a noise analysis' own operating point
* does with more iterations than the default
.options sparse itl1=2000 itl6=2000

.control
op
let s_x_v = v(s_x)
let s_gate_v = v(s_gs1p) - v(s_inp)
let hold_x_v = v(x)
let hold_out_diff_mv = 1e3 * (v(voutp) - v(voutn))
print s_x_v s_gate_v hold_x_v hold_out_diff_mv

noise v(s_lp, s_x) vnoise_input dec 20 4.8828k 100g
strcmp other $curplot noise2
if $other ne 0
  echo noise analysis of v(s_lp, s_x) failed
  quit 1
end
noise v(s_ln, s_y) vnoise_input dec 20 4.8828k 100g
strcmp other $curplot noise4
if $other ne 0
  echo noise analysis of v(s_ln, s_y) failed
  quit 1
end
noise v(s_held_p, s_held_n) vnoise_input dec 20 4.8828k 100g
strcmp other $curplot noise6
if $other ne 0
  echo noise analysis of v(s_held_p, s_held_n) failed
  quit 1
end
* per-device densities of the hold noise for the post, which integrates them by group; ngspice's own
* integrals of each device (the summary's) are wrong for the kit's OSDI devices
noise v(voutp, voutn) vnoise_input dec 20 4.8828k 100g 1
strcmp other $curplot noise8
if $other ne 0
  echo noise analysis of v(voutp, voutn) failed
  quit 1
end
setplot noise7
set filetype=ascii
write hold_spectrum.raw
setplot noise8
noise v(rppd_node) vnoise_input dec 20 4.8828k 100g
strcmp other $curplot noise10
if $other ne 0
  echo noise analysis of v(rppd_node) failed
  quit 1
end
noise v(ideal_node) vnoise_input dec 20 4.8828k 100g
strcmp other $curplot noise12
if $other ne 0
  echo noise analysis of v(ideal_node) failed
  quit 1
end

setplot const
let sampled_noise_p_uv = 1e6 * noise2.onoise_total
let sampled_noise_n_uv = 1e6 * noise4.onoise_total
let sampled_noise_diff_uv = 1e6 * noise6.onoise_total
let hold_noise_uv = 1e6 * noise8.onoise_total
echo hold_noise_uv > hold_total.txt
echo $&hold_noise_uv >> hold_total.txt
let total_noise_uv = sqrt(sampled_noise_diff_uv^2 + hold_noise_uv^2)
let rppd_noise_uv = 1e6 * noise10.onoise_total
let ideal_noise_uv = 1e6 * noise12.onoise_total
let rppd_noise_ratio = rppd_noise_uv / ideal_noise_uv
print sampled_noise_p_uv sampled_noise_n_uv sampled_noise_diff_uv hold_noise_uv total_noise_uv
print rppd_noise_uv ideal_noise_uv rppd_noise_ratio
.endc
.end
