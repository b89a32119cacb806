* Link through the behavioural model

* complementary data through 200 ohm
bdp dp_source 0 v={vdd} * v(dp_unit)
bdn dn_source 0 v={vdd} * v(dn_unit)
rdp dp_source dp 200
rdn dn_source dn 200

* driver and LED on its own rail
vled led_rail 0 {vddh}
ndriver dp dn out led_rail cathode light driver_model
lbond out cathode 1n
cpad out 0 1p

.model driver_model led_driver_model
+ speed={speed} window={window} fall={fall} fall_window={fall_window} i_zero={i_zero} i_main={main_code * main_unit} i_pe={pe_code * pe_unit}
+ rise_20_80={rise_20_80} fall_80_20={fall_80_20} c_out={c_out}
+ path_tau={path_tau} path_threshold={path_threshold}
+ led_is={led_is} led_n={led_n} led_eg={led_eg} led_xti={led_xti}
+ r_series={r_series} c_junction={c_junction} r_light={r_light} c_light={c_light}
