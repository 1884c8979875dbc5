* board around the driver
vsup_vddh vddh_reg 0 {vddh}           $ regulator, current read here
rsup_vddh vddh_reg vddh 0.2           $ pcb trace
cdec_vddh vddh_esr 0 1u               $ board decoupling
resr_vddh vddh vddh_esr 10m           $ its esr
vsup_vio vio_reg 0 {vio}              $ regulator, current read here
rsup_vio vio_reg vio 0.2              $ pcb trace
cdec_vio vio_esr 0 1u                 $ board decoupling
resr_vio vio vio_esr 10m              $ its esr
vsup_vdd vdd_reg 0 {vdd}              $ regulator, current read here
rsup_vdd vdd_reg vdd 0.2              $ pcb trace
cdec_vdd vdd_esr 0 1u                 $ board decoupling
resr_vdd vdd vdd_esr 10m              $ its esr
* specification load
rload out lmid 100
cload lmid 0 10n
cpin out 0 20p                        $ pin to ground
