* ron_n: on-resistance of bsd_nswitch, on, carrying 20 mA (VNB from bsd_bias)
* NIN held at VIO through 100 ohm; 20 mA forced into OUT; Ron = V(OUT)/20 mA after 1 us.
* The core rail is not used by these blocks.
.param vcore={vdd}
vsh vddh_s 0 {vddh}
rsh vddh_s VDDH 0.2
csh VDDH 0 1u
vsi vio_s 0 {vio}
rsi vio_s VIO 0.2
csi VIO 0 100n
xbias VDDH VIO 0 VMID VCAS VNB VMID bsd_bias
vnin nin_s 0 {vio}
rnin nin_s NIN 100
xn OUT NIN VIO 0 VNB bsd_nswitch
iout 0 OUT 20m
.tran 10n 1u
.control
set num_threads=1
run
let vx = v(OUT)
meas tran vout find vx at=1u
let ron = vout/0.02
echo "ron_ohm = $&ron"
.endc
.end
