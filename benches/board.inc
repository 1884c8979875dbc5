* Board around the driver, shared by the whole-circuit benches: each supply from its regulator
* through 0.2 ohm and a PCB trace, with 1 uF of board decoupling (10 mohm ESR) at the pins;
* the specification's load (100 ohm in series with 10 nF, 20 pF from the pin to ground).
* Supply currents are read at the regulators: i(vsup_vddh), i(vsup_vio), i(vsup_vdd).
vsup_vddh vddh_reg 0 {vddh}
rsup_vddh vddh_reg vddh 0.2
cdec_vddh vddh_esr 0 1u
resr_vddh vddh vddh_esr 10m
vsup_vio vio_reg 0 {vio}
rsup_vio vio_reg vio 0.2
cdec_vio vio_esr 0 1u
resr_vio vio vio_esr 10m
vsup_vdd vdd_reg 0 {vdd}
rsup_vdd vdd_reg vdd 0.2
cdec_vdd vdd_esr 0 1u
resr_vdd vdd vdd_esr 10m
* load
rload out lmid 100
cload lmid 0 10n
cpin out 0 20p
