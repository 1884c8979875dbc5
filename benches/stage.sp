BedsideStackDriver stage: output stage at 10 MHz into the specification load, from an idle
* the output stage, its drive and load, shared with the first_edges bench
.include $ROOT/benches/stage.inc
.control
set num_threads=1
set filetype=binary
listing e > devices.txt
* each run starts from the operating point, the output held, then switches to 6 us
* run 1: idle low (n on), first edge 5 ns
tran 0.5n 6u
write stage_0.raw all
let vio0 = v(vio_s)[0]
meas tran vddh0 avg v(VDDH) from=5.8u to=6u
meas tran omax0 max v(OUT) from=5.8u to=6u
meas tran omin0 min v(OUT) from=5.8u to=6u
meas tran g3max0 max v(xn.g3) from=5n to=6u
meas tran n2max0 max v(xn.n2) from=5n to=6u
meas tran g3pmin0 min v(xp.g3p) from=5n to=6u
meas tran p2min0 min v(xp.p2) from=5n to=6u
let sw0 = 100 * (omax0 - omin0) / vddh0
set sw0 = "$&sw0"
set g3max0 = "$&g3max0"
set n2max0 = "$&n2max0"
set g3pmin0 = "$&g3pmin0"
set p2min0 = "$&p2min0"
* run 2: idle high (n off, p on), the same edges half a period later, first edge 52.5 ns
alter @vnin[pulse] = [ 0 $&vio0 55n 0.5n 0.5n 49.5n 100n ]
alter @vpin[pulse] = [ 0 $&vio0 52.5n 0.5n 0.5n 54.5n 100n ]
tran 0.5n 6u
write stage_1.raw all
meas tran vddh1 avg v(VDDH) from=5.8u to=6u
meas tran omax1 max v(OUT) from=5.8u to=6u
meas tran omin1 min v(OUT) from=5.8u to=6u
meas tran g3max1 max v(xn.g3) from=5n to=6u
meas tran n2max1 max v(xn.n2) from=5n to=6u
meas tran g3pmin1 min v(xp.g3p) from=5n to=6u
meas tran p2min1 min v(xp.p2) from=5n to=6u
let sw1 = 100 * (omax1 - omin1) / vddh1
* the two runs' figures: swing over the last 2 periods, node extremes over the switching
let swing_pct = min($sw0, sw1)
let g3_max_v = max($g3max0, g3max1)
let n2_max_v = max($n2max0, n2max1)
let g3p_min_v = min($g3pmin0, g3pmin1)
let p2_min_v = min($p2min0, p2min1)
print swing_pct
print g3_max_v
print n2_max_v
print g3p_min_v
print p2_min_v
.endc
.end
