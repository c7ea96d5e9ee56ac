# ------------------------------------------------------------------------------
# hand_sized_sky130.toml : the first, hand-sized SKY130 core, kept as a test case
# ------------------------------------------------------------------------------
# Hand-sized from the calculation in the note *lcosc_core on SKY130: hand sizing
# of the first pass*, on the reference tank in its upper mode. The committed
# design is now sized by `howlsize size`; the bench tests keep this file, whose
# time step and kick they check against figures worked out in the tests.
# Its supply and tank are the nominal 1.8 V and the reference tank it was
# sized on.

[design]
cell   = "lcosc_core"
kit    = "sky130"
mode   = "upper"
origin = "hand"

# upper-mode estimate of the hand calculation, for the time step
f0_ghz = 4.15

# Band of the upper mode for the steady bench, until the tank equations give it.
# It holds the estimate with 25% to spare on each side and lies far above the
# lower mode near 0.8 GHz.
band_ghz = [3.1, 5.2]

# ------------------------------------------------------------------ bias -----
[bias]
iref_ua = 190.0

# ------------------------------------------------------------------ tank -----
# Cfix is two equal MIMs in anti-parallel, each of the size below
[cfix]
w_um = 15.6
l_um = 15.6

# --------------------------------------------------------------- devices -----
# fingers is per instance; every finger is finger_w_um wide
[devices.mn]
kind        = "nmos"
names       = ["MN1", "MN2"]
l_um        = 0.15
finger_w_um = 8.0
fingers     = 12

[devices.mp]
kind        = "pmos"
names       = ["MP1", "MP2"]
l_um        = 0.15
finger_w_um = 9.0
fingers     = 16

[devices.mt]
kind        = "nmos"
names       = ["MT"]
l_um        = 0.3
finger_w_um = 12.0
fingers     = 24

[devices.md]
kind        = "nmos"
names       = ["MD"]
l_um        = 0.3
finger_w_um = 12.0
fingers     = 2

[devices.mpass_n]
kind        = "nmos"
names       = ["MPASSN"]
l_um        = 0.15
finger_w_um = 4.0
fingers     = 1

[devices.mpass_p]
kind        = "pmos"
names       = ["MPASSP"]
l_um        = 0.15
finger_w_um = 4.0
fingers     = 1

[devices.moff]
kind        = "nmos"
names       = ["MOFF"]
l_um        = 0.15
finger_w_um = 1.0
fingers     = 1

[devices.minv_n]
kind        = "nmos"
names       = ["MINVN"]
l_um        = 0.15
finger_w_um = 1.0
fingers     = 1

[devices.minv_p]
kind        = "pmos"
names       = ["MINVP"]
l_um        = 0.15
finger_w_um = 2.0
fingers     = 1

# ------------------------------------------------------------------ inputs -----
[supply]
vdd_v = 1.8

[tank.inductor]
ls_nh     = 3.8
rs_ohm    = 2.8
cox_pf    = 3.0
rsub_ohm  = 500.0
csub_ff   = 50.0

[tank.bondwire]
lw_nh     = 1.0
rw_ohm    = 1.0

[tank.sensor]
cs_min_pf = 5.838
cs_max_pf = 6.206
p_min_bar = 0.3
p_max_bar = 1.3
