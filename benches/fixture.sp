* Driver test fixture
.include $ROOT/benches/fixture_core.sp

* cascode supply through its bond wire
vvddh vddh_source 0 {vddh}
rvddh vddh_source vddh_wire 0.2
lvddh vddh_wire vddh 1n

* LED on its own rail
vled led_rail 0 {vddh}
xled led_rail cathode light led
lbond out cathode 1n
cpad out 0 1p

* reference
iref 0 iref 10u
