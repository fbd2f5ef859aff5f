nested probe test
.include top.spice
xdut vdd out en top
.probe i(xdut.xfirst)
.control
op
.endc
.end
