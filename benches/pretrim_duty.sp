BedsideStackDriver pretrim_duty: duty error in reset, trim 0, 4 MHz, at a given duty; edge terms
.param duty=0.5
.include $ROOT/benches/board.inc
.include $ROOT/cells/bsd_core.spice
vpwm pwm_src 0 pulse(0 {vdd} 0 0.5n 0.5n {duty*250n-0.5n} 250n)    $ 4 MHz, 0.5 ns edges
rpwm pwm_src pwm 100
vrst rst_n 0 0                        $ held in reset, trim 0
xdut out pwm rst_n 0 0 0 0 0 0 0 dec vddh vio vdd 0 bsd_core
* loaded start: load capacitor at its mean for this duty, bias rails at their levels
.ic v(lmid)={duty*vddh} v(xdut.vmid)={vddh-vio} v(xdut.vcas)={vddh-vio/2} v(xdut.vnb)={max(vio,vddh/3)}
.control
save v(out) v(vddh) v(vio) v(vdd) v(pwm) v(xdut.nin) v(xdut.pin) v(xdut.xn.gn) v(xdut.xp.gp) v(lmid) v(xdut.vmid)
+ v(xdut.xls.d) v(xdut.xls.dd) v(xdut.xls.ncm) v(xdut.xls.pcm)
* largest step 0.5 ns, as the pretrim deck (doc/simulation.md)
tran 0.5n 6u
meas tran o avg v(out) from=5u to=6u
meas tran h avg v(vddh) from=5u to=6u
meas tran hv avg v(vddh) from=5.4u to=5.8u
meas tran iv avg v(vio) from=5.4u to=5.8u
meas tran cv avg v(vdd) from=5.4u to=5.8u
meas tran dy avg v(pwm) from=5u to=6u
* mean(OUT)/mean(VDDH pin) less PWM's own share, signed
let duty_err_pct = 100 * (o / h - dy / cv)
print duty_err_pct
* edges in the period from 5.5 us
let cmid = cv/2
let nmid = iv/2
let pmid = hv - iv/2
let omid = hv/2
let gpth = hv - 0.7
set cmid = "$&cmid"
set nmid = "$&nmid"
set pmid = "$&pmid"
set omid = "$&omid"
set gpth = "$&gpth"
meas tran t_pr when v(pwm)=$cmid rise=1 from=5.499u
meas tran t_pf when v(pwm)=$cmid fall=1 from=5.499u
set tpr = "$&t_pr"
set tpf = "$&t_pf"
meas tran t_nf when v(xdut.nin)=$nmid fall=1 from=$tpr
meas tran t_nr when v(xdut.nin)=$nmid rise=1 from=$tpf
meas tran t_pinf when v(xdut.pin)=$pmid fall=1 from=$tpr
meas tran t_pinr when v(xdut.pin)=$pmid rise=1 from=$tpf
meas tran t_gnoff when v(xdut.xn.gn)=0.7 fall=1 from=$tpr
meas tran t_gnon when v(xdut.xn.gn)=0.7 rise=1 from=$tpf
meas tran t_gpon when v(xdut.xp.gp)=$gpth fall=1 from=$tpr
meas tran t_gpoff when v(xdut.xp.gp)=$gpth rise=1 from=$tpf
meas tran t_dr when v(xdut.xls.d)=$cmid rise=1 from=$tpr
meas tran t_df when v(xdut.xls.d)=$cmid fall=1 from=$tpf
meas tran t_ddr when v(xdut.xls.dd)=$cmid rise=1 from=$tpr
meas tran t_ddf when v(xdut.xls.dd)=$cmid fall=1 from=$tpf
meas tran t_ncmf when v(xdut.xls.ncm)=$cmid fall=1 from=$tpr
meas tran t_ncmr when v(xdut.xls.ncm)=$cmid rise=1 from=$tpf
meas tran t_pcmf when v(xdut.xls.pcm)=$cmid fall=1 from=$tpr
meas tran t_pcmr when v(xdut.xls.pcm)=$cmid rise=1 from=$tpf
meas tran t_or when v(out)=$omid rise=1 from=$tpr
meas tran t_of when v(out)=$omid fall=1 from=$tpf
* delays from the PWM edge, ns
let nin_fall_ns = 1e9*(t_nf - t_pr)
let pin_fall_ns = 1e9*(t_pinf - t_pr)
let out_rise_ns = 1e9*(t_or - t_pr)
let pin_rise_ns = 1e9*(t_pinr - t_pf)
let nin_rise_ns = 1e9*(t_nr - t_pf)
let out_fall_ns = 1e9*(t_of - t_pf)
* dead times at the switch gates, 0.7 V from the off rail
let dead_p_ns = 1e9*(t_gpon - t_gnoff)
let dead_n_ns = 1e9*(t_gnon - t_gpoff)
* input pin to OUT, each edge
let nin_out_rise_ns = 1e9*(t_or - t_nf)
let pin_out_rise_ns = 1e9*(t_or - t_pinf)
let pin_out_fall_ns = 1e9*(t_of - t_pinr)
let nin_out_fall_ns = 1e9*(t_of - t_nr)
let gp_out_rise_ns = 1e9*(t_or - t_gpon)
let gn_out_fall_ns = 1e9*(t_of - t_gnon)
* core-level split and the paths behind it, ns
let d_rise_ns = 1e9*(t_dr - t_pr)
let d_fall_ns = 1e9*(t_df - t_pf)
let stage_c_ns = 1e9*(t_ddr - t_dr)
let stage_e_ns = 1e9*(t_ddf - t_df)
let ncm_nin_fall_ns = 1e9*(t_nf - t_ncmf)
let pcm_pin_fall_ns = 1e9*(t_pinf - t_pcmf)
let pcm_pin_rise_ns = 1e9*(t_pinr - t_pcmr)
let ncm_nin_rise_ns = 1e9*(t_nr - t_ncmr)
let nin_gn_off_ns = 1e9*(t_gnoff - t_nf)
let pin_gp_on_ns = 1e9*(t_gpon - t_pinf)
let pin_gp_off_ns = 1e9*(t_gpoff - t_pinr)
let nin_gn_on_ns = 1e9*(t_gnon - t_nr)
print d_rise_ns d_fall_ns stage_c_ns stage_e_ns
print ncm_nin_fall_ns pcm_pin_fall_ns pcm_pin_rise_ns ncm_nin_rise_ns
print nin_gn_off_ns pin_gp_on_ns pin_gp_off_ns nin_gn_on_ns
print nin_fall_ns pin_fall_ns out_rise_ns pin_rise_ns nin_rise_ns out_fall_ns
print dead_p_ns dead_n_ns
print nin_out_rise_ns pin_out_rise_ns pin_out_fall_ns nin_out_fall_ns gp_out_rise_ns gn_out_fall_ns
.endc
.end
