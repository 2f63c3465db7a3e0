* lojit driver shape deck: {stages} x {cell}, {load_ff} fF a stage, {vdd} V, {temp} C
.lib "{models}" {section}
.include "{netlist}"

* SUPPLIES
* The body pins follow the rails, as the row's well taps tie them.
VVPWR vpwr 0 dc {vdd}
VVGND vgnd 0 dc 0

* SOURCE
* The only straight ramp in lojit. Two stages shape it before the measured input of stage 3.
VIN n0 vgnd pwl(0 0 {rise_start} 0 {rise_end} {vdd} {fall_start} {vdd} {fall_end} 0)

* CHAIN
{stages_text}

.option temp={temp}
.end
