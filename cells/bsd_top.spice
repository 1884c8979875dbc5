* bsd_top: BedsideStackDriver, the calibration logic over the analog core
* bsd_cal_x is rtl/bsd_cal.spice (d_cosim model bsd_cal_vvp, defined by the deck)
.subckt bsd_top OUT PWM CLK RST_N DONE ERR VDDH VIO VDD VSS
xcal  CLK RST_N PWM DEC T4 T3 T2 T1 T0 TH CMPCLK DONE ERR VDD VSS bsd_cal_x
xcore OUT PWM RST_N T4 T3 T2 T1 T0 TH CMPCLK DEC VDDH VIO VDD VSS bsd_core
.ends bsd_top
