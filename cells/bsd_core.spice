* bsd_core: the driver's analog blocks and their wiring, below the calibration logic
* the logic's outputs T4..T0, TH, CMPCLK and its input DEC are ports, so benches that hold the
* logic in reset can tie its reset levels instead of running it
.subckt bsd_core OUT PWM RST_N T4 T3 T2 T1 T0 TH CMPCLK DEC VDDH VIO VDD VSS
xls  PWM T4 T3 T2 T1 T0 TH NIN PIN VDD VIO VDDH VMID VCAS VSS bsd_lshift
xn   OUT NIN VIO VSS VNB bsd_nswitch
xp   OUT PIN VDDH VMID VSS bsd_pswitch
xb   VDDH VIO VSS VMID VCAS VNB VMID bsd_bias   $ VMS joined to VMID: the loop senses the rail
xd   OUT VDDH VSS RST_N SENSE REF VDD VIO bsd_duty
xc   SENSE REF CMPCLK DEC VDD VIO VSS bsd_comp
xcvio VIO VSS cap_cmim w=258u l=258u   $ 100 pF: MN1 gate charge, dip < 0.1 V an edge
* VDDH-to-VSS decoupling beside the output stack, 500 pF in four units: behind a package the
* edge currents into VSS close on chip instead of through the VSS pad
* Hazard: behind a package the chip's VSS rings against VIO at about 500 MHz (xcvio with the VIO
* and VSS bond wires); 500 pF is the knee of that peak (doc/failures.md, "Behind a package the
* chip's VIO rail rang to 4.18 V over its VSS").
xcdd1 VDDH VSS cap_cmim w=288u l=288u   $ 125 pF unit; bottom plate on VSS, MIM 15 V rated
xcdd2 VDDH VSS cap_cmim w=288u l=288u
xcdd3 VDDH VSS cap_cmim w=288u l=288u
xcdd4 VDDH VSS cap_cmim w=288u l=288u
* estimated wire loads between blocks until drawn, about 0.2 fF per um
cw_nin  NIN  VSS 30f    $ lshift to n-switch, 150 um
cw_pin  PIN  VDDH 30f   $ lshift to p-switch over the VDDH well, 150 um
cw_t4 T4 VSS 10f        $ trim bus, 50 um each
cw_t3 T3 VSS 10f
cw_t2 T2 VSS 10f
cw_t1 T1 VSS 10f
cw_t0 T0 VSS 10f
cw_th TH VSS 10f
cw_cc CMPCLK VSS 10f
cw_dec DEC VSS 10f
cw_sense SENSE VSS 20f  $ sensor to comparator, 100 um
cw_ref REF VSS 20f
cw_vmid VMID VSS 50f    $ bias rail along p-switch and latch, 250 um
cw_vnb VNB VSS 30f
cw_vcas VCAS VSS 20f
.ends bsd_core
