# ------------------------------------------------------------------------------
# tank_negative_element.toml : reference tank with a negative bond wire
# ------------------------------------------------------------------------------

[inductor]
ls_nh   = 3.8
rs_ohm  = 2.8
cox_pf  = 3.0
rsub_ohm = 500.0
csub_ff  = 50.0

[bondwire]
lw_nh  = 1.0
rw_ohm = -1.0

[sensor]
cs_min_pf = 5.838
cs_max_pf = 6.206
p_min_bar = 0.3
p_max_bar = 1.3

[reference]
f_ghz          = 1.67
q_inductor     = 6.1
df_dc_khz_ff   = 8.06
span_mhz       = 2.97
cfix_pf        = 5.0
