BedsideStackDriver ron_n: bsd_nswitch alone, on, 20 mA into OUT
vsi vio_s 0 {vio}
rsi vio_s VIO 0.2
csi VIO 0 100n
* VNB as bsd_bias holds it, max(VIO, VDDH/3), through its pass pair
vnb vnb_s 0 {max(vio, vddh/3)}
rnb vnb_s VNB 250                     $ pass pair, about 250 ohm
cnb VNB 0 100n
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
