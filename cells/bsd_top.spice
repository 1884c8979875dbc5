* bsd_top: BedsideStackDriver, the whole output driver (parent of the six leaf blocks).
* Ports: OUT PWM CLK RST_N DONE ERR VDDH VIO VDD VSS
*   PWM, CLK, RST_N: core-level inputs (CLK the 4 MHz carrier clock; RST_N low = reset:
*   trim 0, comparator clock stopped, SENSE tied to REF). DONE, ERR: core-level outputs of the
*   calibration logic. OUT: the pin.
* The calibration logic is bsd_cal_x (rtl/bsd_cal.spice), which the deck includes with the
* d_cosim model bsd_cal_vvp; the leaf blocks are cells/bsd_*.spice.
* Wire loads are estimates for an unplaced block (about 0.2 fF/um of metal): they stay until
* the block is drawn and extracted.
.subckt bsd_top OUT PWM CLK RST_N DONE ERR VDDH VIO VDD VSS
xcal CLK RST_N PWM DEC T4 T3 T2 T1 T0 TH CMPCLK DONE ERR VDD VSS bsd_cal_x
xls  PWM T4 T3 T2 T1 T0 TH NIN PIN VDD VIO VDDH VMID VCAS VSS bsd_lshift
xn   OUT NIN VIO VSS VNB bsd_nswitch
xp   OUT PIN VDDH VMID bsd_pswitch
xb   VDDH VIO VSS VMID VCAS VNB bsd_bias
xd   OUT VDDH VSS RST_N SENSE REF VDD VIO bsd_duty
xc   SENSE REF CMPCLK DEC VDD VIO VSS bsd_comp
* VIO decoupling: the n-side buffer takes MN1's gate charge from VIO on each edge (~1 nC/us at
* 10 MHz); 100 pF of MIM (258 um square, 1.5 fF/um2) holds the local dip under 0.1 V per edge.
xcvio VIO VSS cap_cmim w=258u l=258u
* Estimated wire loads
cw_nin  NIN  VSS 30f   ; lshift to n-switch buffer, about 150 um
cw_pin  PIN  VDDH 30f  ; lshift to p-switch buffer, about 150 um, routed over the VDDH n-well
cw_t4 T4 VSS 10f       ; trim bus from the logic, about 50 um each
cw_t3 T3 VSS 10f
cw_t2 T2 VSS 10f
cw_t1 T1 VSS 10f
cw_t0 T0 VSS 10f
cw_th TH VSS 10f
cw_cc CMPCLK VSS 10f
cw_dec DEC VSS 10f
cw_sense SENSE VSS 20f  ; sensor to comparator, about 100 um
cw_ref REF VSS 20f
cw_vmid VMID VSS 50f    ; bias rail along the p-switch and the latch, about 250 um
cw_vnb VNB VSS 30f
cw_vcas VCAS VSS 20f
.ends bsd_top
