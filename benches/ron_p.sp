BedsideStackDriver ron_p: bsd_pswitch on-resistance at 20 mA
.param vcore={vdd}                    $ core rail unused here
vsh vddh_s 0 {vddh}
rsh vddh_s VDDH 0.2
csh VDDH 0 1u
vsi vio_s 0 {vio}
rsi vio_s VIO 0.2
csi VIO 0 100n
* VMID from bsd_bias
xbias VDDH VIO 0 VMID VCAS VNB VMID bsd_bias
vpin pin_s VMID 0                     $ PIN at VMID, p-switch on
rpin pin_s PIN 100
xp OUT PIN VDDH VMID 0 bsd_pswitch
iout OUT 0 20m                        $ 20 mA out of OUT
.tran 10n 1u
.control
set num_threads=1
run
* Ron = (V(VDDH) - V(OUT))/20 mA at 1 us, VDDH at the block's pin
let vx = v(VDDH)-v(OUT)
meas tran vdrop find vx at=1u
let ron = vdrop/0.02
echo "ron_ohm = $&ron"
.endc
.end
