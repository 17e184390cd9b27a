vce netlist case: a top cell with two blocks, written for the tests
.include cells.spice
vcc vcc 0 3.6
xdut vcc 0 out top
.control
op
.endc
.end
