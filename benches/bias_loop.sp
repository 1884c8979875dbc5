* bias_loop: loop gain of the VMID regulator of bsd_bias, broken at its sense input VMS
.param vcore={vdd}
vsh vddh_s 0 {vddh}
rsh vddh_s VDDH 0.2
csh VDDH 0 1u
vsi vio_s 0 {vio}
rsi vio_s VIO 0.2
csi VIO 0 100n
xbias VDDH VIO 0 VMID VCAS VNB VMS bsd_bias
* VMID's load: the real p-switch block held on (PIN at VMID), so the last buffer stage's
* pull-down ties MP1's gate (about 8.8 pF) to VMID and MP2's gate sits on it, the most that
* hangs on VMID between edges (held off, the margin was 3 deg higher at fs_hot)
xp OUT PIN VDDH VMID bsd_pswitch
rpin PIN VMID 1k
rload OUT lmid 100
cload lmid 0 10n
cpin OUT 0 20p
* probe: Middlebrook's double injection (1975), a series voltage vinj, then a shunt current
* iinj into VMID, one ac run each; T = (Tv*Ti - 1)/(Tv + Ti + 2), Tv = -v(VMID)/v(VMS),
* Ti = current into VMID / current into VMS. vinj holds VMS at VMID for the operating point.
vinj VMS VMID dc 0 ac 1
iinj 0 VMID dc 0 ac 0
* load: positive = current into VMID, the direction of MP1's gate charge; cases: none,
* 0.5 mA into VMID (sunk by the regulator), 0.5 mA out of VMID (sourced); pm_deg is the least
iload 0 VMID dc 0
.control
set num_threads=1

* --- no load ---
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

* --- 0.5 mA sunk (into VMID) ---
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

* --- 0.5 mA sourced (out of VMID) ---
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
