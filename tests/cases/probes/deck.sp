nested probe test
.include top.spice
vdd vdd 0 1.2
xdut vdd out en top
.probe i(xdut.xfirst,2)
.probe i(xdut.xsecond,1)
.control
op
.endc
.end
