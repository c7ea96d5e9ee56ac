{#- kick and transient of the steady bench, also drawn into the xschem testbench -#}
{% macro kick() -%}
dc 0 pulse(0 {{ spice(steady.kick_a) }} {{ spice(steady.kick_at_s) }} {{ spice(steady.kick_edge_s) }} {{ spice(steady.kick_edge_s) }} {{ spice(steady.kick_flat_s) }} 1)
{%- endmacro %}

{% macro analysis() -%}
.tran {{ spice(steady.max_step_s) }} {{ spice(steady.stop_s) }} 0 {{ spice(steady.max_step_s) }}

.control
set wr_singlescale
set wr_vecnames
run
wrdata steady.dat v(tankp) v(tankn) i(vsupply)

* the post script holds the frequency to the intended mode's band
echo {{ band[0] }} {{ band[1] }} > steady.band
.endc
{%- endmacro %}
