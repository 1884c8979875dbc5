BedsideStackDriver latch: upper latch of the level shifter forced into each state, PWM held
.include $ROOT/benches/board.inc
.include $ROOT/cells/bsd_core.spice
vm_vddh vddh vddh_ip 0                $ current into the VDDH pin
* PWM held at pwm_lvl through 100 ohm; the logic in reset (trim 0)
.param ph=0 pon=0                    $ PWM high, latch in the p-on state
vpwm pwm_src 0 {ph*vdd}
rpwm pwm_src pwm 100
vrst rst_n 0 0
xdut out pwm rst_n 0 0 0 0 0 0 0 dec vddh_ip vio vdd 0 bsd_core
* the latch state at t = 0: ua low (VMID) puts PIN low, the p-switch on
* Newton's first guess for OUT: both switches on put it near VDDH/2
.nodeset v(out)={ph*vddh+(1-ph)*pon*vddh/2} v(lmid)={ph*vddh+(1-ph)*pon*vddh/2}
.ic v(xdut.xls.ua)={pon*(vddh-vio)+(1-pon)*vddh} v(xdut.xls.ub)={pon*vddh+(1-pon)*(vddh-vio)}
.control
* Four runs from the operating point with ua and ub held by .ic, released at t = 0:
* PWM low or high, with the latch in the state that PWM asks for or in the other one.
* peak_vddh_ma: largest current into the VDDH pin over the run, on-chip decoupling included;
* t_ok_ns: time until PIN is past the mid of [VMID, VDDH] on the side that PWM asks for.
set worst_ma = 0
set worst_ns = 0
set forced_all = 1
foreach ph 0 1
foreach pon 1 0
  alterparam ph=$ph
  alterparam pon=$pon
  reset
  tran 0.1n 1u
  let pmid = (v(vddh) + v(xdut.vmid)) / 2
  let pd = v(xdut.pin) - pmid
  meas tran imax max i(vm_vddh)
  meas tran pd_end find pd at=1u
  meas tran out_end find v(out) at=1u
  meas tran pd0 find pd at=0
  * PWM high asks for p on (PIN low, pd < 0); PWM low for p off (pd > 0)
  let want = 1 - 2 * $ph
  let t_ok = 0
  if want * pd0 < 0
    if want > 0
      meas tran tc when pd=0 rise=1
    else
      meas tran tc when pd=0 fall=1
    end
    let t_ok = tc
  end
  * the forced state must hold at t = 0 (a transient fallback of the operating point drops .ic)
  let forced = 2 * $pon - 1
  if forced * pd0 >= 0
    echo "PWM $ph, latch p-on $pon: the latch was not in the forced state at t = 0"
    set forced_all = 0
  end
  let ma = 1e3 * imax
  let ns = 1e9 * t_ok
  if want * pd_end <= 0
    echo "PWM $ph, latch p-on $pon: PIN ends on the wrong side"
    let ns = 1e6
  end
  echo "PWM $ph, latch p-on $pon: peak_vddh_ma $&ma t_ok_ns $&ns out_end $&out_end"
  if ma > $worst_ma
    set worst_ma = "$&ma"
  end
  if ns > $worst_ns
    set worst_ns = "$&ns"
  end
  destroy all
end
end
* no figure unless every case started in its forced state
if $forced_all = 1
  let peak_vddh_ma = $worst_ma
  let t_ok_max_ns = $worst_ns
  print peak_vddh_ma
  print t_ok_max_ns
end
.endc
.end
