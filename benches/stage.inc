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
* run 1, idle low: NIN 0/VIO, low (n off) 5.5..55 ns of each period, 0.5 ns edges
vnin nin_s 0 PULSE({vio} 0 5n 0.5n 0.5n 49.5n 100n)
rnin nin_s NIN 100
* PIN rides on VMID, low (p on) 8..52.5 ns of each period; 2 ns dead time each edge
vpin pin_s VMID PULSE({vio} 0 7.5n 0.5n 0.5n 44.5n 100n)
rpin pin_s PIN 100
* load: 100 ohm + 10 nF in series, 20 pF pin to ground; no .ic: it starts from the idle
rl OUT nc 100
cl nc 0 10n
cp OUT 0 20p
