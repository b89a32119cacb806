* Red LED bench model
.subckt led ANODE CATHODE LIGHT

* series resistance and junction
rseries ANODE junction 3
vsense junction diode 0
dled diode CATHODE red_led
cjunction junction CATHODE 10p

* light node
* Only the junction current charges the light node, so the 10 pF of the junction delays the light as a real LED does.
glight 0 LIGHT value={i(vsense)}
rlight LIGHT 0 100
clight LIGHT 0 22.7p

* AlGaInP junction, about 1.9 V at 8 mA with the 3 ohm in series
.model red_led d (is=1.4e-18 n=2 rs=0 eg=1.9 xti=3 cjo=0 tt=0)
.ends led
