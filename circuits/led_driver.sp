* Red-LED uplink driver
.subckt led_driver VDD VSS VDDH PGND OUT DP DN EN CLK SPEED FALL MAIN0 MAIN1 MAIN2 MAIN3 PE0 PE1 PE2 PE3
+ DLY0 DLY1 DLY2 FDLY0 FDLY1 FDLY2 IREF READY LIMIT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4

* bias
xbias EN irx ipg ipf iob idac iamp icmp VDD VSS bias_gen

* data path
xreceiver DP DN SPEED irx data VDD VSS rx_cml
xpulse data DLY0 DLY1 DLY2 FDLY0 FDLY1 FDLY2 SPEED FALL ipg ipf data_matched window fall_window VDD VSS pulse_gen
xpredriver data_matched window fall_window READY MAIN0 MAIN1 MAIN2 MAIN3 PE0 PE1 PE2 PE3
+ mg0 mg1 mg2 mg3 pg0 pg1 pg2 pg3 zo zd VDD VSS predriver

* output stage
xarray OUT mg0 mg1 mg2 mg3 pg0 pg1 pg2 pg3 zo zd sph nbm nbp vcas vcz zg zs VDD PGND output_array
xoutbias EN SPEED iob it zs vcas vcz nbm nbp sph VDD VDDH VSS PGND out_bias
xheadroom EN OUT vddh_ok out_ok VDD VDDH VSS headroom

* zero level and trim
xdac EN idac TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 half vt it VDD VSS PGND trim_dac
xamp EN iamp vt zs zg VDD VSS zero_amp
xcomparator EN cmp_pd icmp zs IREF cmp VDD VSS PGND comparator
xsar CLK EN vddh_ok out_ok cmp TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 half cmp_pd READY LIMIT VDD VSS trim_sar

* decoupling
* Each MIM unit is 70 um square, about 7.4 pF. Every unit has an rsil resistor in series, because the
* bond wires and an undamped decoupling capacitor ring near 1 GHz with a Q of about 30. Four units of
* 32 ohm give 8 ohm, near sqrt(L/C) of the core supply loop.
xdecouple1 VDD vdd_damp1 cap_cmim w=70u l=70u $ 7.4 pF
xdecouple2 VDD vdd_damp2 cap_cmim w=70u l=70u $ 7.4 pF
xdecouple3 VDD vdd_damp3 cap_cmim w=70u l=70u $ 7.4 pF
xdecouple4 VDD vdd_damp4 cap_cmim w=70u l=70u $ 7.4 pF
xdamp1 vdd_damp1 VSS VSS rsil w=5u l=22u b=0 $ about 32 ohm, 4.4 squares
xdamp2 vdd_damp2 VSS VSS rsil w=5u l=22u b=0 $ about 32 ohm, 4.4 squares
xdamp3 vdd_damp3 VSS VSS rsil w=5u l=22u b=0 $ about 32 ohm, 4.4 squares
xdamp4 vdd_damp4 VSS VSS rsil w=5u l=22u b=0 $ about 32 ohm, 4.4 squares

* Two units of 24 ohm give 12 ohm, near sqrt(L/C) of the cascode supply loop.
xdecouple5 VDDH vddh_damp5 cap_cmim w=70u l=70u $ 7.4 pF
xdecouple6 VDDH vddh_damp6 cap_cmim w=70u l=70u $ 7.4 pF
xdamp5 vddh_damp5 PGND PGND rsil w=5u l=16.5u b=0 $ about 24 ohm, 3.3 squares
xdamp6 vddh_damp6 PGND PGND rsil w=5u l=16.5u b=0 $ about 24 ohm, 3.3 squares
.ends led_driver
