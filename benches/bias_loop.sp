BedsideStackDriver bias_loop: VMID regulator loop gain, broken at VMS
.param vcore={vdd}
vsh vddh_s 0 {vddh}
rsh vddh_s VDDH 0.2
csh VDDH 0 1u
vsi vio_s 0 {vio}
rsi vio_s VIO 0.2
csi VIO 0 100n
xbias VDDH VIO 0 VMID VCAS VNB VMS bsd_bias
* VMID's heaviest load between edges: the p-switch held on, so the last buffer stage's
* pull-down ties MP1's gate (about 8.8 pF) to VMID and MP2's gate sits on it.
xp OUT PIN VDDH VMID 0 bsd_pswitch
rpin PIN VMID 1k                      $ p-switch held on
rload OUT lmid 100
cload lmid 0 10n
cpin OUT 0 20p
* Middlebrook double injection (1975): T = (Tv*Ti - 1)/(Tv + Ti + 2)
* Tv = -v(VMID)/v(VMS), Ti = current into VMID / current into VMS, one ac run each
vinj VMS VMID dc 0 ac 1               $ series voltage, holds VMS at VMID in the op
iinj 0 VMID dc 0 ac 0                 $ shunt current into VMID
* load sign: positive into VMID, the direction of MP1's gate charge
iload 0 VMID dc 0                     $ none, 0.5 mA sunk, 0.5 mA sourced
.control
set num_threads=1

* no load
alter @vinj[acmag] = 1
alter @iinj[acmag] = 0
ac dec 40 100 1g
let vx1 = v(VMID)
let vy1 = v(VMS)
set pv = "$curplot"
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 100 1g
let iy = -i(vinj)
let tv = -{$pv}.vx1/{$pv}.vy1
let ti = (1 - iy)/iy
let t = (tv*ti - 1)/(tv + ti + 2)
let tmag = mag(t)
let tph = 180/pi*cph(t)
meas ac ugf_noload when tmag=1 fall=1
meas ac ph_noload find tph at=ugf_noload
let pm_noload_deg = 180 + ph_noload
let ugf_noload_mhz = ugf_noload/1e6
let t0_noload_db = db(tmag[0])
set pm_noload = "$&pm_noload_deg"
set ugf_noload = "$&ugf_noload_mhz"
set t0_noload = "$&t0_noload_db"

* 0.5 mA sunk, into VMID
alter @iload[dc] = 0.5m
alter @vinj[acmag] = 1
alter @iinj[acmag] = 0
ac dec 40 100 1g
let vx1 = v(VMID)
let vy1 = v(VMS)
set pv = "$curplot"
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 100 1g
let iy = -i(vinj)
let tv = -{$pv}.vx1/{$pv}.vy1
let ti = (1 - iy)/iy
let t = (tv*ti - 1)/(tv + ti + 2)
let tmag = mag(t)
let tph = 180/pi*cph(t)
meas ac ugf_sink when tmag=1 fall=1
meas ac ph_sink find tph at=ugf_sink
let pm_sink_deg = 180 + ph_sink
let ugf_sink_mhz = ugf_sink/1e6
let t0_sink_db = db(tmag[0])
set pm_sink = "$&pm_sink_deg"
set ugf_sink = "$&ugf_sink_mhz"
set t0_sink = "$&t0_sink_db"

* 0.5 mA sourced, out of VMID
alter @iload[dc] = -0.5m
alter @vinj[acmag] = 1
alter @iinj[acmag] = 0
ac dec 40 100 1g
let vx1 = v(VMID)
let vy1 = v(VMS)
set pv = "$curplot"
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 100 1g
let iy = -i(vinj)
let tv = -{$pv}.vx1/{$pv}.vy1
let ti = (1 - iy)/iy
let t = (tv*ti - 1)/(tv + ti + 2)
let tmag = mag(t)
let tph = 180/pi*cph(t)
meas ac ugf_source when tmag=1 fall=1
meas ac ph_source find tph at=ugf_source
let pm_source_deg = 180 + ph_source
let ugf_source_mhz = ugf_source/1e6
let t0_source_db = db(tmag[0])
set pm_source = "$&pm_source_deg"
set ugf_source = "$&ugf_source_mhz"
set t0_source = "$&t0_source_db"

* figures live in each case's plot: carried here as variables
* pm_deg: the least of the three
let pm_deg = $pm_noload
if $pm_sink lt pm_deg
  let pm_deg = $pm_sink
end
if $pm_source lt pm_deg
  let pm_deg = $pm_source
end
echo "pm_deg = $&pm_deg"
echo "pm_noload_deg = $pm_noload"
echo "ugf_noload_mhz = $ugf_noload"
echo "dcgain_noload_db = $t0_noload"
echo "pm_sink_deg = $pm_sink"
echo "ugf_sink_mhz = $ugf_sink"
echo "dcgain_sink_db = $t0_sink"
echo "pm_source_deg = $pm_source"
echo "ugf_source_mhz = $ugf_source"
echo "dcgain_source_db = $t0_source"
.endc
.end
