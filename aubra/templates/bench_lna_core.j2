{#- =============================================================================
    aubra/templates/bench_lna_core.j2
    Core, supply, bias inputs and pads of the LNA benches
    ============================================================================= -#}
{%- macro core_under_test(header, netlist, cell, vdd_v, cpad_f, bias, start) -%}
* models and cell
.include {{ header }}
.include {{ netlist }}

* core, vss on ground
X1 rfin rfout vdd 0 pd {{ bias | map(attribute=0) | join(" ") }} {{ cell }}
Vdd vdd 0 dc {{ vdd_v }}
* pd low: amplifier on
Vpd pd 0 dc 0

* bias inputs, each sourced from vdd into its port
* These ideal sources stand in for the bias block until it exists, and sit in this bench
* deck only
{%- for port, current in bias %}
{{ "%-14s %-3s %-13s dc %s" | format("I" ~ port, "vdd", port, current) }}
{%- endfor %}

* Start the operating point with each bias input at the hand model's gate voltage: from
* 0 V Newton fails, and gmin stepping can drive a res_xhigh_po body past its voltage
* coefficient's range. The nodesets only start the solution
{%- for port, volt in start %}
{{ ".nodeset v(%s)=%s" | format(port, volt) }}
{%- endfor %}

* pad model at each RF port
Cpad_in  rfin  0 {{ cpad_f }}
Cpad_out rfout 0 {{ cpad_f }}
{%- endmacro %}
