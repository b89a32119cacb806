* Driver test fixture core

* core supply and grounds through bond wires
vvdd vdd_source 0 {vdd}
rvdd vdd_source vdd_wire 0.2
lvdd vdd_wire vdd 1n
rvss vss vss_wire 0.2
lvss vss_wire 0 1n
rpgnd pgnd pgnd_wire 0.2
lpgnd pgnd_wire 0 1n

* clock and enable
vclk clk_source 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclk clk_source clk 1k
ven en_source 0 pwl(0 0 200n 0 201n {vdd})
ren en_source en 1k

* static controls through 1 kohm
vspeed speed_source 0 {vdd * speed}
rspeed speed_source speed 1k
vfall fall_source 0 {vdd * fall}
rfall fall_source fall 1k
vmain0 main0_source 0 {vdd * (floor(main_code / 1) - 2 * floor(main_code / 2))}
vmain1 main1_source 0 {vdd * (floor(main_code / 2) - 2 * floor(main_code / 4))}
vmain2 main2_source 0 {vdd * (floor(main_code / 4) - 2 * floor(main_code / 8))}
vmain3 main3_source 0 {vdd * (floor(main_code / 8) - 2 * floor(main_code / 16))}
vpe0 pe0_source 0 {vdd * (floor(pe_code / 1) - 2 * floor(pe_code / 2))}
vpe1 pe1_source 0 {vdd * (floor(pe_code / 2) - 2 * floor(pe_code / 4))}
vpe2 pe2_source 0 {vdd * (floor(pe_code / 4) - 2 * floor(pe_code / 8))}
vpe3 pe3_source 0 {vdd * (floor(pe_code / 8) - 2 * floor(pe_code / 16))}
vdly0 dly0_source 0 {vdd * (floor(dly_code / 1) - 2 * floor(dly_code / 2))}
vdly1 dly1_source 0 {vdd * (floor(dly_code / 2) - 2 * floor(dly_code / 4))}
vdly2 dly2_source 0 {vdd * (floor(dly_code / 4) - 2 * floor(dly_code / 8))}
rmain0 main0_source main0 1k
rmain1 main1_source main1 1k
rmain2 main2_source main2 1k
rmain3 main3_source main3 1k
rpe0 pe0_source pe0 1k
rpe1 pe1_source pe1 1k
rpe2 pe2_source pe2 1k
rpe3 pe3_source pe3 1k
rdly0 dly0_source dly0 1k
rdly1 dly1_source dly1 1k
rdly2 dly2_source dly2 1k
vfdly0 fdly0_source 0 {vdd * (floor(fdly_code / 1) - 2 * floor(fdly_code / 2))}
vfdly1 fdly1_source 0 {vdd * (floor(fdly_code / 2) - 2 * floor(fdly_code / 4))}
vfdly2 fdly2_source 0 {vdd * (floor(fdly_code / 4) - 2 * floor(fdly_code / 8))}
rfdly0 fdly0_source fdly0 1k
rfdly1 fdly1_source fdly1 1k
rfdly2 fdly2_source fdly2 1k

* outputs loaded by a kit buffer each, OUT current sensed behind the pad
vout_pin out out_pin 0
xdut vdd vss vddh pgnd out_pin dp dn en clk speed fall main0 main1 main2 main3 pe0 pe1 pe2 pe3
+ dly0 dly1 dly2 fdly0 fdly1 fdly2 iref ready limit trim0 trim1 trim2 trim3 trim4 led_driver
xload_ready ready_load ready vdd vss sg13g2_buf_1
xload_limit limit_load limit vdd vss sg13g2_buf_1

* guess the nodes that float on leakage with EN low
* The hv copies' drains and the follower's shield sit between VDD and VDDH on leakage alone while
* disabled. At ss and -20 C with SPEED low the operating point failed from the default guess, so
* these guesses start it near the disabled levels. They do not hold the nodes.
.nodeset v(xdut.xoutbias.vfs)=1.8 v(xdut.xoutbias.fd)=1.5 v(xdut.xoutbias.fs1)=1.4
.nodeset v(xdut.xoutbias.gp)=1.9 v(xdut.xoutbias.kp)=1.9 v(xdut.xoutbias.zp)=1.9
