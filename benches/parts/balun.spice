* ideal 1:2 impedance balun, secondary centre at ground
.subckt balun se out_p out_n
e_p sec_p 0 se 0 0.70710678
e_n sec_n 0 se 0 -0.70710678
vsense_p sec_p out_p 0
vsense_n sec_n out_n 0
f_p se 0 vsense_p 0.70710678
f_n se 0 vsense_n -0.70710678
.ends balun
