* ron_p: on-resistance of bsd_pswitch, on, carrying 20 mA (VMID from bsd_bias)
* PIN held at VMID through 100 ohm; 20 mA drawn from OUT; Ron = (V(VDDH)-V(OUT))/20 mA
* after 1 us (VDDH at the block's pin, after the supply resistance).
* The core rail is not used by these blocks.
.param vcore={vdd}
vsh vddh_s 0 {vddh}
rsh vddh_s VDDH 0.2
csh VDDH 0 1u
vsi vio_s 0 {vio}
rsi vio_s VIO 0.2
csi VIO 0 100n
xbias VDDH VIO 0 VMID VCAS VNB VMID bsd_bias
vpin pin_s VMID 0
rpin pin_s PIN 100
xp OUT PIN VDDH VMID bsd_pswitch
iout OUT 0 20m
.tran 10n 1u
.control
set num_threads=1
run
let vx = v(VDDH)-v(OUT)
meas tran vdrop find vx at=1u
let ron = vdrop/0.02
echo "ron_ohm = $&ron"
.endc
.end
