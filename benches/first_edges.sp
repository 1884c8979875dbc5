BedsideStackDriver first_edges: output stage, first edges at 10 MHz after a held idle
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
xp OUT PIN VDDH VMID 0 bsd_pswitch
* drive as in the stage bench: NIN 0/VIO, PIN on VMID, 0.5 ns edges, 2 ns dead time each edge
* run 1, idle low: n off at 5 ns, p on at 7.5 ns, p off at 52.5 ns, n on at 55 ns, every 100 ns
vnin nin_s 0 PULSE({vio} 0 5n 0.5n 0.5n 49.5n 100n)
rnin nin_s NIN 100
vpin pin_s VMID PULSE({vio} 0 7.5n 0.5n 0.5n 44.5n 100n)
rpin pin_s PIN 100
* load: 100 ohm + 10 nF in series, 20 pF pin to ground; no .ic: it starts from the idle
rl OUT nc 100
cl nc 0 10n
cp OUT 0 20p
.control
set num_threads=1
set filetype=binary
listing e > devices.txt
* each run starts from the operating point with the sources held, then 5 periods
* run 1: idle low (n on), first edge 5 ns
tran 0.5n 500n
write first_edges_0.raw all
let vio0 = v(vio_s)[0]
meas tran omax0 max v(OUT) from=5n to=500n
set omax0 = "$&omax0"
* run 2: idle high (n off, p on), first edge 52.5 ns
alter @vnin[pulse] = [ 0 $&vio0 55n 0.5n 0.5n 49.5n 100n ]
alter @vpin[pulse] = [ 0 $&vio0 52.5n 0.5n 0.5n 54.5n 100n ]
tran 0.5n 500n
write first_edges_1.raw all
meas tran omin1 min v(OUT) from=5n to=500n
meas tran vddh1 avg v(VDDH) from=5n to=500n
* OUT's overshoot above VDDH and undershoot below ground over the two runs
let out_over_v = $omax0 - vddh1
let out_under_v = -omin1
print out_over_v
print out_under_v
.endc
.end
