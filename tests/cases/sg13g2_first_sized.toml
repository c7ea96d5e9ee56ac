# ------------------------------------------------------------------------------
# sg13g2_first_sized.toml : the first SG13G2 design file, kept as a test input
# ------------------------------------------------------------------------------
# A copy of designs/lcosc_sg13g2.toml as `howlsize size --kit sg13g2` wrote it
# and as it stood at commit 861db15, before the calibration on the extracted
# layout re-sized the core. The netlist tests edit its MT line (L 0.18 um, 8
# fingers) and hold its Cfix (two 15 um MIMs) to a hand calculation, so they
# stay apart from later sizing runs. Its [supply] and [tank] tables, which
# that sizer did not yet write, hold the 1.2 V and the reference tank it was
# sized at.

[design]
cell     = "lcosc_core"
kit      = "sg13g2"
mode     = "upper"
origin   = "sized"
f0_ghz   = 4.422
band_ghz = [3.1, 5.4]

[bias]
iref_ua  = 111.0

# Cfix is two equal MIMs in anti-parallel, each of the size below
[cfix]
w_um = 15.0
l_um = 15.0

[devices.mp]
kind        = "pmos"
names       = ["MP1", "MP2"]
l_um        = 0.18
finger_w_um = 6.0
fingers     = 12

[devices.mn]
kind        = "nmos"
names       = ["MN1", "MN2"]
l_um        = 0.18
finger_w_um = 6.0
fingers     = 20

[devices.mt]
kind        = "nmos"
names       = ["MT"]
l_um        = 0.18
finger_w_um = 6.0
fingers     = 8

[devices.md]
kind        = "nmos"
names       = ["MD"]
l_um        = 0.18
finger_w_um = 2.0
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

# design margins: each row's limit times (min) or over (max) the factor
[margins]
start_margin     = 1.2
startup_time     = 2.0
core_current     = 1.2
tank_amplitude   = 1.15
disabled_leakage = 10.0
[margins.rules]
mode        = "upper"
f0_band_ghz = [2.5, 4.0]

# predicted per corner (x: a crossing), the least or greatest of the two sensor ends
[predicted.tt]
crossing         = false
margin           = 2.975
t90_ns           = 9.566
amplitude_v      = 0.6951
idd_ma           = 1.407
f0_ghz           = 3.938
f0_schematic_ghz = 4.412
i_tail_ma        = 1.21
vtail_v          = 0.1686
mt_region        = "triode"

[predicted.ss_hot]
crossing         = false
margin           = 2.538
t90_ns           = 11.5
amplitude_v      = 0.6971
idd_ma           = 1.405
f0_ghz           = 3.95
f0_schematic_ghz = 4.431
i_tail_ma        = 1.093
vtail_v          = 0.1408
mt_region        = "triode"

[predicted.ff_cold]
crossing         = false
margin           = 3.514
t90_ns           = 8.105
amplitude_v      = 0.6959
idd_ma           = 1.418
f0_ghz           = 3.92
f0_schematic_ghz = 4.385
i_tail_ma        = 1.307
vtail_v          = 0.1984
mt_region        = "saturation"

[predicted.sf]
crossing         = false
margin           = 3.007
t90_ns           = 9.335
amplitude_v      = 0.6945
idd_ma           = 1.406
f0_ghz           = 3.938
f0_schematic_ghz = 4.412
i_tail_ma        = 1.214
vtail_v          = 0.169
mt_region        = "triode"

[predicted.fs]
crossing         = false
margin           = 2.974
t90_ns           = 9.711
amplitude_v      = 0.6962
idd_ma           = 1.41
f0_ghz           = 3.937
f0_schematic_ghz = 4.41
i_tail_ma        = 1.209
vtail_v          = 0.1672
mt_region        = "triode"

[predicted.ss_cold]
crossing         = true
margin           = 2.714
t90_ns           = 12.37
amplitude_v      = 0.7005
idd_ma           = 1.415
f0_ghz           = 3.942
f0_schematic_ghz = 4.419
i_tail_ma        = 0.8472
vtail_v          = 0.07029
mt_region        = "triode"

[predicted.ff_hot]
crossing         = true
margin           = 2.949
t90_ns           = 8.733
amplitude_v      = 0.6932
idd_ma           = 1.5
f0_ghz           = 3.932
f0_schematic_ghz = 4.403
i_tail_ma        = 1.389
vtail_v          = 0.2955
mt_region        = "saturation"

[predicted.leakage]
tt   = 0.005602

# the extracted view's margin and amplitude with MT's fingers halved
[halved.tt]
margin      = 2.011
amplitude_v = 0.3624

[halved.ss_hot]
margin      = 1.767
amplitude_v = 0.3499

[halved.ff_cold]
margin      = 2.341
amplitude_v = 0.3764

[halved.sf]
margin      = 2.033
amplitude_v = 0.3628

[halved.fs]
margin      = 2.011
amplitude_v = 0.3624

[halved.ss_cold]
margin      = 2.071
amplitude_v = 0.3513

[halved.ff_hot]
margin      = 1.924
amplitude_v = 0.3991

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
