# ------------------------------------------------------------------------------
# tank_3n0_2ohm.toml : a smaller coil than the reference tank's
# ------------------------------------------------------------------------------
# The reference tank with a 3.0 nH, 2 ohm coil. It holds no [reference] table,
# since the paper's figures are read from the reference tank alone.

[inductor]
ls_nh    = 3.0
rs_ohm   = 2.0
cox_pf   = 3.0
rsub_ohm = 500.0
csub_ff  = 50.0

[bondwire]
lw_nh  = 1.0
rw_ohm = 1.0

[sensor]
cs_min_pf = 5.838
cs_max_pf = 6.206
p_min_bar = 0.3
p_max_bar = 1.3
