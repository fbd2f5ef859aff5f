* supply feed of the macro: bond wire and package trace
.subckt supply emf pin
lfeed emf mid 1n
rfeed mid pin 0.3
.ends supply
