{#- =============================================================================
    aubra/templates/bench_lna.j2
    Cell, supply, bias or gain word and pads of the LNA benches
    ============================================================================= -#}
{%- macro under_test(header, netlist, cell, vdd_v, cpad_f, bias, start, word) -%}
* models and cell
.include {{ header }}
.include {{ netlist }}
{%- if cell == "lna" %}

* front end with its bias block, vss on ground
X1 rfin rfout vdd 0 pd {{ word | map(attribute=0) | join(" ") }} {{ cell }}
{%- else %}

* core, vss on ground
X1 rfin rfout vdd 0 pd {{ bias | map(attribute=0) | join(" ") }} {{ cell }}
{%- endif %}
Vdd vdd 0 dc {{ vdd_v }}
* pd low: amplifier on
Vpd pd 0 dc 0
{%- if cell == "lna" %}

* gain word, g0 the least significant bit
{%- for bit, volt in word %}
{{ "%-4s %-3s 0 dc %s" | format("V" ~ bit, bit, volt) }}
{%- endfor %}
{%- else %}

* bias inputs, each sourced from vdd into its port
* These ideal sources stand in for the bias block, for the core alone, and sit in this
* bench deck only
{%- for port, current in bias %}
{{ "%-14s %-3s %-13s dc %s" | format("I" ~ port, "vdd", port, current) }}
{%- endfor %}
{%- endif %}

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

{#- The bias reference's far side after an operating point, which the bench holds inside
    the rails: ngspice can stop on a false solution there -#}
{%- macro reference_check(cell) -%}
{%- if cell == "lna" %}
let far_v = v(x1.xbias.xreference.ptat_en)
let resistor_v = v(x1.xbias.xreference.ptat_r)
echo "far_v = $&far_v"
echo "resistor_v = $&resistor_v"
{%- endif %}
{%- endmacro %}
