BedsideStackDriver first_edges: output stage, first edges at 10 MHz after a held idle
* the output stage, its drive and load, shared with the stage bench
.include $ROOT/benches/stage.inc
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
