* lojit arc deck: {cell}
.lib "{models}" {section}
.include "{netlist}"

* SUPPLIES
* The body pins follow the rails, as the row's well taps tie them.
VVPWR vpwr 0 dc {vdd}
VVGND vgnd 0 dc 0

* INPUTS
{sources}

* DEVICE UNDER TEST
XDUT {port_nets} {cell}
{loads}

.option temp={temp}
.end
