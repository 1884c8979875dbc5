BedsideStackDriver stage: output stage at 10 MHz into the specification load
.param vcore={vdd}                    $ core rail unused here
* supplies through 0.2 ohm, board decoupling
vsh vddh_s 0 {vddh}
rsh vddh_s VDDH 0.2
csh VDDH 0 1u
vsi vio_s 0 {vio}
rsi vio_s VIO 0.2
csi VIO 0 100n
xbias VDDH VIO 0 VMID VCAS VNB VMID bsd_bias
xn OUT NIN VIO 0 VNB bsd_nswitch
xp OUT PIN VDDH VMID bsd_pswitch
* NIN: 0/VIO, low (n off) 5.5..55 ns of each period, 0.5 ns edges
vnin nin_s 0 PULSE({vio} 0 5n 0.5n 0.5n 49.5n 100n)
rnin nin_s NIN 100
* PIN: rides on VMID, low (p on) 8..52.5 ns of each period; 2.5 ns dead time each edge
vpin pin_s VMID PULSE({vio} 0 7.5n 0.5n 0.5n 44.5n 100n)
rpin pin_s PIN 100
* load: 100 ohm + 10 nF in series, 20 pF pin to ground
rl OUT nc 100
cl nc 0 10n
cp OUT 0 20p
.ic v(nc)={vddh/2}                    $ loaded start
.tran 0.1n 500n
.control
set num_threads=1
set filetype=binary
run
* last two of five periods
meas tran vddh_v avg v(VDDH) from=300n to=500n
meas tran out_max max v(OUT) from=300n to=500n
meas tran out_min min v(OUT) from=300n to=500n
meas tran g3_max max v(xn.g3) from=300n to=500n
meas tran g3_min min v(xn.g3) from=300n to=500n
meas tran n2_max max v(xn.n2) from=300n to=500n
meas tran n2_min min v(xn.n2) from=300n to=500n
meas tran n1_max max v(xn.n1) from=300n to=500n
meas tran g3p_max max v(xp.g3p) from=300n to=500n
meas tran g3p_min min v(xp.g3p) from=300n to=500n
meas tran p2_max max v(xp.p2) from=300n to=500n
meas tran p2_min min v(xp.p2) from=300n to=500n
meas tran p1_min min v(xp.p1) from=300n to=500n
meas tran vmid_min_v min v(VMID) from=300n to=500n
meas tran vmid_avg_v avg v(VMID) from=300n to=500n
meas tran vnb_min_v min v(VNB) from=300n to=500n
meas tran vnb_max_v max v(VNB) from=300n to=500n
let swing = (out_max - out_min)/vddh_v*100
echo "swing_pct = $&swing"
* for tools/stress.py: --period 100e-9 --t0 305e-9
listing e > devices.txt
write stress.raw all
.endc
.end
