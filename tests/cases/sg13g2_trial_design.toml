# ------------------------------------------------------------------------------
# sg13g2_trial_design.toml : hand-written SG13G2 core for the DC check
# ------------------------------------------------------------------------------
# Not a sized design. Its sizes only keep the stack inside the gm/ID tables at
# 1.2 V. The DC solver was first held against an .op on the second kit with it,
# before the sizer wrote designs/lcosc_sg13g2.toml, and still is, on a deck of
# one finger an instance; the kit's starting point in [size.start] is drawn
# from it. Its supply and tank are the nominal 1.2 V and the reference tank.

[design]
cell    = "lcosc_core"
kit     = "sg13g2"
mode    = "upper"
origin  = "hand"
f0_ghz  = 4.0
band_ghz = [3.0, 5.0]

[bias]
iref_ua = 100.0

[cfix]
w_um = 15.0
l_um = 15.0

[devices.mn]
kind        = "nmos"
names       = ["MN1", "MN2"]
l_um        = 0.13
finger_w_um = 4.0
fingers     = 12

[devices.mp]
kind        = "pmos"
names       = ["MP1", "MP2"]
l_um        = 0.13
finger_w_um = 4.0
fingers     = 24

[devices.mt]
kind        = "nmos"
names       = ["MT"]
l_um        = 0.25
finger_w_um = 4.0
fingers     = 24

[devices.md]
kind        = "nmos"
names       = ["MD"]
l_um        = 0.25
finger_w_um = 4.0
fingers     = 2

[devices.mpass_n]
kind        = "nmos"
names       = ["MPASSN"]
l_um        = 0.13
finger_w_um = 2.0
fingers     = 1

[devices.mpass_p]
kind        = "pmos"
names       = ["MPASSP"]
l_um        = 0.13
finger_w_um = 2.0
fingers     = 1

[devices.moff]
kind        = "nmos"
names       = ["MOFF"]
l_um        = 0.13
finger_w_um = 2.0
fingers     = 1

[devices.minv_n]
kind        = "nmos"
names       = ["MINVN"]
l_um        = 0.13
finger_w_um = 2.0
fingers     = 1

[devices.minv_p]
kind        = "pmos"
names       = ["MINVP"]
l_um        = 0.13
finger_w_um = 2.0
fingers     = 1

# ------------------------------------------------------------------ inputs -----
[supply]
vdd_v = 1.2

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
