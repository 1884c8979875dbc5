BedsideStackDriver stage_package: the stage bench behind a package on every pad
.param vcore={vdd}                    $ core rail unused here
.param lpad=0.5n                      $ bond wire and lead, each pad
.param cpad=1p                        $ pad, ESD and lead, each pad
* board: supplies through 0.2 ohm, board decoupling, the board's ground is node 0
vsh vddh_s 0 {vddh}
rsh vddh_s vddh_b 0.2
csh vddh_b 0 1u
vsi vio_s 0 {vio}
rsi vio_s vio_b 0.2
csi vio_b 0 100n
* package: each pad's inductance in series, its capacitance on the chip side to the chip's ground;
* the chip's ground VSS sits behind its own pad, its pad capacitance to the board's ground
lvddh vddh_b VDDH {lpad}
cpvddh VDDH VSS {cpad}
lvio vio_b VIO {lpad}
cpvio VIO VSS {cpad}
lout out_b OUT {lpad}
cpout OUT VSS {cpad}
lvss 0 VSS {lpad}
cpvss VSS 0 {cpad}
* the chip: every body tie and return on VSS
xbias VDDH VIO VSS VMID VCAS VNB VMID bsd_bias
xn OUT NIN VIO VSS VNB bsd_nswitch
xp OUT PIN VDDH VMID VSS bsd_pswitch
* bsd_core's decoupling: VIO 100 pF, VDDH 500 pF beside the stack, as there
xcvio VIO VSS cap_cmim w=258u l=258u
xcdd1 VDDH VSS cap_cmim w=288u l=288u
xcdd2 VDDH VSS cap_cmim w=288u l=288u
xcdd3 VDDH VSS cap_cmim w=288u l=288u
xcdd4 VDDH VSS cap_cmim w=288u l=288u
* run 1, idle low: NIN 0/VIO on the chip's ground, low (n off) 5.5..55 ns of each period
vnin nin_s VSS PULSE({vio} 0 5n 0.5n 0.5n 49.5n 100n)
rnin nin_s NIN 100
* PIN rides on VMID, low (p on) 8..52.5 ns of each period; 2 ns dead time each edge
vpin pin_s VMID PULSE({vio} 0 7.5n 0.5n 0.5n 44.5n 100n)
rpin pin_s PIN 100
* load on the board side: 100 ohm + 10 nF in series, 20 pF pin to ground; no .ic
rl out_b nc 100
cl nc 0 10n
cp out_b 0 20p
.control
set num_threads=1
set filetype=binary
listing e > devices.txt
* each run starts from the operating point, the output held, then switches to 6 us
* run 1: idle low (n on), first edge 5 ns
tran 0.5n 6u
write stage_package_0.raw all
let vio0 = v(vio_s)[0]
meas tran vddh0 avg v(vddh_b) from=5.8u to=6u
meas tran omax0 max v(out_b) from=5.8u to=6u
meas tran omin0 min v(out_b) from=5.8u to=6u
meas tran outpk0 max v(OUT) from=5n to=6u
meas tran vssmax0 max v(VSS) from=5n to=6u
meas tran vssmin0 min v(VSS) from=5n to=6u
let sw0 = 100 * (omax0 - omin0) / vddh0
set sw0 = "$&sw0"
set outpk0 = "$&outpk0"
set vssmax0 = "$&vssmax0"
set vssmin0 = "$&vssmin0"
* run 2: idle high (n off, p on), the same edges half a period later, first edge 52.5 ns
alter @vnin[pulse] = [ 0 $&vio0 55n 0.5n 0.5n 49.5n 100n ]
alter @vpin[pulse] = [ 0 $&vio0 52.5n 0.5n 0.5n 54.5n 100n ]
tran 0.5n 6u
write stage_package_1.raw all
meas tran vddh1 avg v(vddh_b) from=5.8u to=6u
meas tran omax1 max v(out_b) from=5.8u to=6u
meas tran omin1 min v(out_b) from=5.8u to=6u
meas tran outpk1 max v(OUT) from=5n to=6u
meas tran vssmax1 max v(VSS) from=5n to=6u
meas tran vssmin1 min v(VSS) from=5n to=6u
let sw1 = 100 * (omax1 - omin1) / vddh1
* swing at the board's pin, last 2 periods; OUT's peak on the chip and the chip ground's bounce
let swing_pct = min($sw0, sw1)
let out_peak_v = max($outpk0, outpk1)
let vss_bounce_v = max(max($vssmax0, vssmax1), -min($vssmin0, vssmin1))
print swing_pct
print out_peak_v
print vss_bounce_v
.endc
.end
