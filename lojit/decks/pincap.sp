* lojit pin capacitance deck: {cell} pin {pin}, {edge} input at {vdd} V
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

* CHARGE OVER THE WHOLE INPUT EDGE
.option temp={temp}
.tran {step} {stop} 0 {step}
.meas tran charge integ i(VIN_{pin}) from={start} to={end}

* The control block holds no run command, because in batch mode it would repeat the transient.
.control
set num_threads=1
.endc
.end
