BedsideStackDriver bias: bsd_bias start-up, load steps and VIO-absent fallback
.param vcore={vdd}                    $ core rail unused here
* vddh: up 3-5 us after VIO; down 140-142 us, VIO absent; up first 150-152 us
vsh vddh_s 0 PWL(0 0 3u 0 5u {vddh} 140u {vddh} 142u 0 150u 0 152u {vddh})
rsh vddh_s VDDH 0.2
csh VDDH 0 1u
* vio: up 1-2 us; down 51 us, back 101 us; down 131 us, back 160 us
vsi vio_s 0 PWL(0 0 1u 0 2u {vio} 51u {vio} 51.5u 0 101u 0 101.5u {vio} 131u {vio} 131.5u 0
+ 160u 0 160.5u {vio})
rsi vio_s VIO 0.2
csi VIO 0 100n
xbias VDDH VIO 0 VMID VCAS VNB VMID bsd_bias
* load sign: positive into VMID, the direction of MP1's gate charge
iload 0 VMID PWL(0 0 20u 0 21u 0.5m 34u 0.5m 36u -0.5m 49u -0.5m 50u 0)    $ 0.5 mA sunk, then sourced
inb VNB 0 PWL(0 0 80u 0 81u 8u 100u 8u 100.1u 0)    $ n-switch self-bias, VIO absent
.tran 20n 180u
.control
set num_threads=1
run
* operating point, 15-20 us
* iq_ua: sum of the magnitudes of the mean VDDH and VIO supply currents
meas tran vmid_v avg v(VMID) from=15u to=20u
meas tran vcas_v avg v(VCAS) from=15u to=20u
meas tran vnb_v avg v(VNB) from=15u to=20u
meas tran ih avg i(vsh) from=15u to=20u
meas tran ii avg i(vsi) from=15u to=20u
meas tran vddh_v avg v(VDDH) from=15u to=20u
meas tran vio_v avg v(VIO) from=15u to=20u
* last 4 us of each load step
meas tran vmid_sink avg v(VMID) from=30u to=34u
meas tran vmid_source avg v(VMID) from=45u to=49u
* fallback, VIO absent and 8 uA out of VNB
meas tran vmid_fb_v avg v(VMID) from=90u to=100u
meas tran vnb_fb_v avg v(VNB) from=90u to=100u
meas tran vcas_fb_v avg v(VCAS) from=90u to=100u
meas tran ihf avg i(vsh) from=90u to=100u
meas tran iif avg i(vsi) from=90u to=100u
meas tran vddh_fb avg v(VDDH) from=90u to=100u
* VIO back
meas tran vmid_ret avg v(VMID) from=125u to=130u
* second start, VDDH first
meas tran vmid_up2 avg v(VMID) from=175u to=180u
let iq_ua = (abs(ih) + abs(ii))*1e6
let vmid_err_mv = (vmid_v - (vddh_v - vio_v))*1e3
let vmid_shift_sink_mv = abs(vmid_sink - vmid_v)*1e3
let vmid_shift_source_mv = abs(vmid_source - vmid_v)*1e3
let iq_fb_ua = (abs(ihf) + abs(iif))*1e6
let vmid_fb_target_v = vddh_fb*2/3
let vnb_fb_target_v = vddh_fb/3
let vmid_ret_err_mv = (vmid_ret - vmid_v)*1e3
let vmid_start2_err_mv = (vmid_up2 - vmid_v)*1e3
* p-side span VDDH - VMID against VIO while VIO returns (a step shows as a peak)
let pside = v(VDDH) - v(VMID)
meas tran pside_ret_max max pside from=100u to=130u
let pside_ret_over_vio_mv = (pside_ret_max - vio_v)*1e3
* p-side span on the VIO-first VDDH ramp, and on the VDDH-first ramp with VIO absent
meas tran pside_ramp_max_v max pside from=2u to=15u
meas tran pside_ramp2_max_v max pside from=150u to=165u
* VMID's largest share of VDDH after the VIO-first ramp (overshoot of a ramp boost)
let vmid_share = v(VMID)/(v(VDDH) + 1e-3)
meas tran vmid_share_ramp_max max vmid_share from=4u to=15u
* lowest VNB while VIO falls with VDDH up (VNB must stop at its fallback level)
meas tran vnb_vio_fall_min_v min v(VNB) from=51u to=60u
* lowest rail or loop node while VDDH falls with VIO absent (the others stay above these)
meas tran vmid_fall_min min v(VMID) from=135u to=150u
meas tran vnb_fall_min min v(VNB) from=135u to=150u
meas tran vcas_fall_min min v(VCAS) from=135u to=150u
meas tran a_fall_min min v(xbias.a) from=135u to=150u
meas tran b_fall_min min v(xbias.b) from=135u to=150u
meas tran d1_fall_min min v(xbias.d1) from=135u to=150u
let fall_min_v = vmid_fall_min
if vnb_fall_min lt fall_min_v
  let fall_min_v = vnb_fall_min
end
if vcas_fall_min lt fall_min_v
  let fall_min_v = vcas_fall_min
end
if a_fall_min lt fall_min_v
  let fall_min_v = a_fall_min
end
if b_fall_min lt fall_min_v
  let fall_min_v = b_fall_min
end
if d1_fall_min lt fall_min_v
  let fall_min_v = d1_fall_min
end
echo "vmid_v = $&vmid_v"
echo "vmid_err_mv = $&vmid_err_mv"
echo "vcas_v = $&vcas_v"
echo "vnb_v = $&vnb_v"
echo "iq_ua = $&iq_ua"
echo "vmid_shift_sink_mv = $&vmid_shift_sink_mv"
echo "vmid_shift_source_mv = $&vmid_shift_source_mv"
echo "vmid_fb_v = $&vmid_fb_v"
echo "vmid_fb_target_v = $&vmid_fb_target_v"
echo "vnb_fb_v = $&vnb_fb_v"
echo "vnb_fb_target_v = $&vnb_fb_target_v"
echo "vcas_fb_v = $&vcas_fb_v"
echo "iq_fb_ua = $&iq_fb_ua"
echo "vmid_ret_err_mv = $&vmid_ret_err_mv"
echo "pside_ret_over_vio_mv = $&pside_ret_over_vio_mv"
echo "vnb_vio_fall_min_v = $&vnb_vio_fall_min_v"
echo "fall_min_v = $&fall_min_v"
echo "vmid_start2_err_mv = $&vmid_start2_err_mv"
echo "pside_ramp_max_v = $&pside_ramp_max_v"
echo "pside_ramp2_max_v = $&pside_ramp2_max_v"
echo "vmid_share_ramp_max = $&vmid_share_ramp_max"
.endc
.end
