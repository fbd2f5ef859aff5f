nested probe test
.include top.spice
xdut vdd out en top
.probe i(xdut.xthird,1)
.control
op
.endc
.end
