* lojit stage deck: {title}
.lib "{models}" {section}
.include "{netlist}"
.temp {temp}
.option reltol={reltol}

* SUPPLY
* The source's swing, the driver and the cell under test share one supply.
VPWR vpwr 0 {supply}
ESWING clk_swing 0 vpwr 0 1

* SOURCE
{clock_line}

* DRIVER
{driver}

* CELL UNDER TEST
* load as the title gives it
Xdut {dut_nets} {cell}
Cload n_out 0 {load_pf}p

.end
