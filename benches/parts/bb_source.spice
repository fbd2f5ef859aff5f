.subckt bb_source p n
* the switched rf network seen from baseband, ac coupled through cc and the lnta tank
rsw p mid 450
cac mid n 5n
.ends bb_source
