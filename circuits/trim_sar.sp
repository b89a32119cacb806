* Trim search, co-simulated
.subckt trim_sar CLK EN VDDH_OK OUT_OK CMP T0 T1 T2 T3 T4 HALF CMP_PD READY LIMIT VDD VSS

* sample the control inputs
* One threshold and no undecided band, because a clock edge through an unknown state counts as two edges in the logic.
acontrol [CLK EN VDDH_OK OUT_OK] [dclk den dvddh dout] sar_control
.model sar_control adc_bridge in_low=0.6 in_high=0.6

* sample the comparator
* The band of 0.3 V to 0.7 V reaches the logic as unknown, so a comparator caught between levels is not read as a decision.
acompare [CMP] [dcmp] sar_compare
.model sar_compare adc_bridge in_low=0.3 in_high=0.7

* search logic
asar [dclk den dvddh dout dcmp] [dt4 dt3 dt2 dt1 dt0 dhalf dpd dready dlimit] sar_logic
.model sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_sar.vvp"]

* bridge back to the supply
adac [dt4 dt3 dt2 dt1 dt0 dhalf dpd dready dlimit] [b4 b3 b2 b1 b0 bhalf bpd bready blimit] sar_output
.model sar_output dac_bridge out_low=0 out_high=1.2 out_undef=0.6 t_rise=50p t_fall=50p input_load=1f

* kit output cells
* The bridge swings 0 to 1.2 V whatever the corner, so each output is rebuilt by a kit buffer on VDD.
xbuf4 T4 b4 VDD VSS sg13g2_buf_1
xbuf3 T3 b3 VDD VSS sg13g2_buf_1
xbuf2 T2 b2 VDD VSS sg13g2_buf_1
xbuf1 T1 b1 VDD VSS sg13g2_buf_1
xbuf0 T0 b0 VDD VSS sg13g2_buf_1
xbufhalf HALF bhalf VDD VSS sg13g2_buf_1
xbufpd CMP_PD bpd VDD VSS sg13g2_buf_1
xbufready READY bready VDD VSS sg13g2_buf_1
xbuflimit LIMIT blimit VDD VSS sg13g2_buf_1
.ends trim_sar
