* lojit pin capacitance deck: {cell} pin {pin}
.lib "{models}" {section}
.include "{netlist}"
{driver_subckt}

* SUPPLIES
* The body pins follow the rails, as the row's well taps tie them.
VVPWR vpwr 0 dc {vdd}
VVGND vgnd 0 dc 0

* SOURCE
* The kit's driver shape into the input of both drivers.
{source}

* REAL PIN
* The driver-shape stage drives the pin through its wire; the side inputs hold their state.
Xdriver_pin {driver_pin_nets} {driver}
Cwire_pin n_pin vgnd {wire_pf}p
{sides}
XDUT {port_nets} {cell}
{loads}

* LUMPED PIN
* The same stage and wire into a capacitor in place of the pin.
{lumped}

.option temp={temp}
{analysis}
.end
