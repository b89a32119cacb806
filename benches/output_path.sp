* Output path fixture

* supplies
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}

* enable, speed and trim code through 1 kohm
vhigh high 0 {vdd}
ren high en 1k
rspeed high speed 1k
rtrim1 high trim1 1k
rtrim2 high trim2 1k
rtrim3 high trim3 1k
rhalf high half 1k
rtrim0 0 trim0 1k
rtrim4 0 trim4 1k

* bias, trim current and target
xbias en irx ipg ipf iob idac iamp icmp vdd 0 bias_gen
xdac en idac trim0 trim1 trim2 trim3 trim4 half vt it vdd 0 0 trim_dac
xoutbias en speed iob it zs vcas vcz nbm nbp sph vdd vddh 0 0 out_bias

* load of the comparator's bias sink
xload_cmp icmp icmp vdd vdd sg13_lv_pmos w=18u l=1u ng=2
