BedsideStackDriver ron_n: bsd_nswitch on-resistance at 20 mA
.param vcore={vdd}                    $ core rail unused here
vsh vddh_s 0 {vddh}
rsh vddh_s VDDH 0.2
csh VDDH 0 1u
vsi vio_s 0 {vio}
rsi vio_s VIO 0.2
csi VIO 0 100n
* VNB from bsd_bias
xbias VDDH VIO 0 VMID VCAS VNB VMID bsd_bias
vnin nin_s 0 {vio}                    $ n-switch on, 100 ohm
rnin nin_s NIN 100
xn OUT NIN VIO 0 VNB bsd_nswitch
iout 0 OUT 20m                        $ 20 mA into OUT
.tran 10n 1u
.control
set num_threads=1
run
* Ron = V(OUT)/20 mA at 1 us
let vx = v(OUT)
meas tran vout find vx at=1u
let ron = vout/0.02
echo "ron_ohm = $&ron"
.endc
.end
