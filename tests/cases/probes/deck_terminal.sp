nested probe test
.include top.spice
xdut vdd out en top
.probe i(xdut.xfirst,3)
.control
op
.endc
.end
