* bsd_cal_x: the calibration logic (rtl/bsd_cal.sv) in Icarus through d_cosim, for ngspice
* the including deck defines the model bsd_cal_vvp (build/rtl/bsd_cal.vvp, make rtl)
.subckt bsd_cal_x CLK RST_N PWM DEC T4 T3 T2 T1 T0 TH CMPCLK DONE ERR VDD VSS
* d_cosim orders the ports as the module declares them: clk rst_n pwm dec, then trim[4:0]
* (MSB first) th cmp_clk done err
abr_in [CLK RST_N PWM DEC] [dclk drst dpwm ddec] bsd_cal_in
acal [dclk drst dpwm ddec] [dt4 dt3 dt2 dt1 dt0 dth dcc ddone derr] bsd_cal_vvp
ainvt4 dt4 nt4 bsd_cal_inv   $ polarity for the one-stage buffer
ainvt3 dt3 nt3 bsd_cal_inv
ainvt2 dt2 nt2 bsd_cal_inv
ainvt1 dt1 nt1 bsd_cal_inv
ainvt0 dt0 nt0 bsd_cal_inv
ainvth dth nth bsd_cal_inv
ainvcc dcc ncc bsd_cal_inv
ainvdone ddone ndone bsd_cal_inv
ainverr derr nerr bsd_cal_inv
abr_out [nt4 nt3 nt2 nt1 nt0 nth ncc ndone nerr] [a4 a3 a2 a1 a0 ath acc adone aerr] bsd_cal_out
xb4 a4 T4 VDD VSS bsd_cal_buf
xb3 a3 T3 VDD VSS bsd_cal_buf
xb2 a2 T2 VDD VSS bsd_cal_buf
xb1 a1 T1 VDD VSS bsd_cal_buf
xb0 a0 T0 VDD VSS bsd_cal_buf
xbh ath TH VDD VSS bsd_cal_buf
xbc acc CMPCLK VDD VSS bsd_cal_buf
xbd adone DONE VDD VSS bsd_cal_buf
xbe aerr ERR VDD VSS bsd_cal_buf
* one threshold at half the nominal 1.2 V core: a band between two thresholds hands the logic an
* unknown level on every edge, and 0-x-1 is two rising edges to Verilog
.model bsd_cal_in adc_bridge in_low=0.6 in_high=0.6
.model bsd_cal_inv d_inverter rise_delay=50p fall_delay=50p
* the bridge swings the core supply with a 0.3 ns edge, like a standard cell's inner stage
.model bsd_cal_out dac_bridge out_low=0 out_high={vdd} t_rise=0.3n t_fall=0.3n
.ends bsd_cal_x

* Output stage of the logic: one core inverter, about a 2x standard-cell drive.
.subckt bsd_cal_buf A Y VDD VSS
xp Y A VDD VDD sg13_lv_pmos w=2.0u l=0.13u   ; 2x drive: a trim leg switch or a comparator clock input
xn Y A VSS VSS sg13_lv_nmos w=1.0u l=0.13u
.ends bsd_cal_buf
