.subckt opamp_core vdda vss en ib inp inn outp outn sensep sensen vcm

* enable complement
xinvn enb en vss vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1 $ minimum, drives gates only
xinvp enb en vdda vdda sg13_lv_pmos w=2e-6 l=0.13e-6 ng=1 $ minimum, drives gates only

* input stage
xswt tails enb vdda vdda sg13_lv_pmos w=104e-6 l=0.13e-6 ng=8 $ 10 uA/um, so every mirror sees the same drop
xtail cs ib tails vdda sg13_lv_pmos w=416e-6 l=1e-6 ng=208 $ 52x the ib diode, 1.04 mA, sets the input noise
xin1 d1 inp cs vdda sg13_lv_pmos w=2400e-6 l=0.4e-6 ng=240 $ weak inversion and area against thermal and flicker noise
xin2 d2 inn cs vdda sg13_lv_pmos w=2400e-6 l=0.4e-6 ng=240 $ weak inversion and area against thermal and flicker noise
xld1 d1 x vss vss sg13_lv_nmos w=55e-6 l=1e-6 ng=27 $ 13.75x the cm diode, long for low gm and noise
xld2 d2 x vss vss sg13_lv_nmos w=55e-6 l=1e-6 ng=27 $ 13.75x the cm diode, long for low gm and noise
cwd1 d1 vss 20f $ wire
cwd2 d2 vss 20f $ wire

* Bleed current into the first-stage outputs so that the drivers turn on and pull the
* outputs down even while a high input common mode holds the pair off.
xswb1 bls1 enb vdda vdda sg13_lv_pmos w=3e-6 l=0.13e-6 ng=1 $ 10 uA/um
xswb2 bls2 enb vdda vdda sg13_lv_pmos w=3e-6 l=0.13e-6 ng=1 $ 10 uA/um
xbl1 d1 ib bls1 vdda sg13_lv_pmos w=12e-6 l=1e-6 ng=6 $ 1.5x the ib diode, 30 uA
xbl2 d2 ib bls2 vdda sg13_lv_pmos w=12e-6 l=1e-6 ng=6 $ 1.5x the ib diode, 30 uA

* output stage
xswo1 srcp enb vdda vdda sg13_lv_pmos w=40e-6 l=0.13e-6 ng=4 $ 10 uA/um, so every mirror sees the same drop
xswo2 srcn enb vdda vdda sg13_lv_pmos w=40e-6 l=0.13e-6 ng=4 $ 10 uA/um, so every mirror sees the same drop
xsrc1 outp ib srcp vdda sg13_lv_pmos w=160e-6 l=1e-6 ng=80 $ 20x the ib diode, 0.4 mA
xsrc2 outn ib srcn vdda sg13_lv_pmos w=160e-6 l=1e-6 ng=80 $ 20x the ib diode, 0.4 mA
xdrv1 outp d1 vss vss sg13_lv_nmos w=41.7e-6 l=1e-6 ng=20 $ load density, 0.4 mA
xdrv2 outn d2 vss vss sg13_lv_nmos w=41.7e-6 l=1e-6 ng=20 $ load density, 0.4 mA
xrz1 d1 z1 vss rppd w=2e-6 l=4.4e-6 $ 600 ohm, zero moved into the left half plane
xrz2 d2 z2 vss rppd w=2e-6 l=4.4e-6 $ 600 ohm, zero moved into the left half plane
xcc1 z1 outp cap_cmim w=71e-6 l=71e-6 $ miller, 7.6 pF, the same gbw with twice the input gm
xcc2 z2 outn cap_cmim w=71e-6 l=71e-6 $ miller, 7.6 pF, the same gbw with twice the input gm
cwo1 outp vss 30f $ wire
cwo2 outn vss 30f $ wire

* common-mode sense
* Split tails with the degeneration resistor between sources, so that no dc drop
* eats into the tail headroom at 1.08 V.
xswc1 cmt1 enb vdda vdda sg13_lv_pmos w=2e-6 l=0.13e-6 ng=1 $ 10 uA/um
xswc2 cmt2 enb vdda vdda sg13_lv_pmos w=2e-6 l=0.13e-6 ng=1 $ 10 uA/um
xswc3 cmt3 enb vdda vdda sg13_lv_pmos w=2e-6 l=0.13e-6 ng=1 $ 10 uA/um
xswc4 cmt4 enb vdda vdda sg13_lv_pmos w=2e-6 l=0.13e-6 ng=1 $ 10 uA/um
xct1 ds1 ib cmt1 vdda sg13_lv_pmos w=8e-6 l=1e-6 ng=4 $ 1x the ib diode, 20 uA
xct2 dr1 ib cmt2 vdda sg13_lv_pmos w=8e-6 l=1e-6 ng=4 $ 1x the ib diode, 20 uA
xct3 ds2 ib cmt3 vdda sg13_lv_pmos w=8e-6 l=1e-6 ng=4 $ 1x the ib diode, 20 uA
xct4 dr2 ib cmt4 vdda sg13_lv_pmos w=8e-6 l=1e-6 ng=4 $ 1x the ib diode, 20 uA
xrd1 ds1 dr1 vss rppd w=1e-6 l=27.7e-6 $ 7.2 kohm, a third of the cm loop gain
xrd2 ds2 dr2 vss rppd w=1e-6 l=27.7e-6 $ 7.2 kohm, a third of the cm loop gain
xcs1 x sensep ds1 vdda sg13_lv_pmos w=32e-6 l=0.4e-6 ng=8 $ input pair density
xcr1 y vcm dr1 vdda sg13_lv_pmos w=32e-6 l=0.4e-6 ng=8 $ input pair density
xcs2 x sensen ds2 vdda sg13_lv_pmos w=32e-6 l=0.4e-6 ng=8 $ input pair density
xcr2 y vcm dr2 vdda sg13_lv_pmos w=32e-6 l=0.4e-6 ng=8 $ input pair density
xdx x x vss vss sg13_lv_nmos w=4e-6 l=1e-6 ng=2 $ load density, 40 uA
xdy y y vss vss sg13_lv_nmos w=4e-6 l=1e-6 ng=2 $ load density, 40 uA

* hold outputs low while disabled
xhd1 outp enb vss vss sg13_lv_nmos w=10e-6 l=0.13e-6 ng=2 $ empties the 5 pF load in a few ns
xhd2 outn enb vss vss sg13_lv_nmos w=10e-6 l=0.13e-6 ng=2 $ empties the 5 pF load in a few ns

.ends opamp_core
