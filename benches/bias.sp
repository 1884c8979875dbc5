* bias: bsd_bias alone; levels, quiescent current, load step, VIO-absent fallbacks
* 0-20 us: VDDH and VIO up, no load: VMID, VCAS, VNB and quiescent current (15-20 us).
* 20-40 us: 0.5 mA sunk into VMID (1 us ramp): VMID shift (35-40 us average vs 15-20 us).
* 40-100 us: load off, VIO ramps to 0 V in 1 us with VDDH up: fallbacks (90-100 us).
* iq_ua: sum of the magnitudes of the mean VDDH and VIO supply currents.
* The core rail is not used by this block.
.param vcore={vdd}
vsh vddh_s 0 {vddh}
rsh vddh_s VDDH 0.2
csh VDDH 0 1u
vsi vio_s 0 PWL(0 {vio} 40u {vio} 41u 0)
rsi vio_s VIO 0.2
csi VIO 0 100n
xbias VDDH VIO 0 VMID VCAS VNB bsd_bias
* load: current into VMID, the direction of MP1's gate charge
iload 0 VMID PWL(0 0 20u 0 21u 0.5m 40u 0.5m 40.1u 0)
.tran 20n 100u
.control
set num_threads=1
run
meas tran vmid_v avg v(VMID) from=15u to=20u
meas tran vcas_v avg v(VCAS) from=15u to=20u
meas tran vnb_v avg v(VNB) from=15u to=20u
meas tran ih avg i(vsh) from=15u to=20u
meas tran ii avg i(vsi) from=15u to=20u
meas tran vmid_load avg v(VMID) from=35u to=40u
meas tran vmid_fb_v avg v(VMID) from=90u to=100u
meas tran vnb_fb_v avg v(VNB) from=90u to=100u
meas tran vcas_fb_v avg v(VCAS) from=90u to=100u
meas tran ihf avg i(vsh) from=90u to=100u
meas tran iif avg i(vsi) from=90u to=100u
let iq = (abs(ih) + abs(ii))*1e6
let shift = (vmid_load - vmid_v)*1e3
let iqf = (abs(ihf) + abs(iif))*1e6
meas tran vddh_v avg v(VDDH) from=15u to=20u
meas tran vio_v avg v(VIO) from=15u to=20u
meas tran vddh_fb avg v(VDDH) from=90u to=100u
let vmid_err = (vmid_v - (vddh_v - vio_v))*1e3
let vmid_fb_target = vddh_fb*2/3
let vnb_fb_target = vddh_fb/3
echo "vmid_v = $&vmid_v"
echo "vmid_err_mv = $&vmid_err"
echo "vcas_v = $&vcas_v"
echo "vnb_v = $&vnb_v"
echo "iq_ua = $&iq"
echo "vmid_shift_mv = $&shift"
echo "vmid_fb_v = $&vmid_fb_v"
echo "vmid_fb_target_v = $&vmid_fb_target"
echo "vnb_fb_v = $&vnb_fb_v"
echo "vnb_fb_target_v = $&vnb_fb_target"
echo "vcas_fb_v = $&vcas_fb_v"
echo "iq_fb_ua = $&iqf"
.endc
.end
