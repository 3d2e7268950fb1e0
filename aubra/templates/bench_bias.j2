{#- =============================================================================
    aubra/templates/bench_bias.j2
    Core load and supply of the bias block's benches
    ============================================================================= -#}
{%- macro core_load(core_netlist, vdd_v, start, inner) -%}
* the core as the load of the bias outputs, on its own supply
.include {{ core_netlist }}
Xcore rfin rfout vdd_core 0 pd {{ start | map(attribute=0) | join(" ") }} lna_core
Vdd_core vdd_core 0 dc {{ vdd_v }}
Rport1 rfin  0 50
Rport2 rfout 0 50
* Start the core's ports and inner nets where its hand model puts them; from 0 V Newton fails
{%- for net, volt in start %}
{{ ".nodeset v(%s)=%s" | format(net, volt) }}
{%- endfor %}
{%- for net, volt in inner %}
{{ ".nodeset v(xcore.%s)=%s" | format(net, volt) }}
{%- endfor %}
{%- endmacro %}

{#- An operating point, solved again along a second and a third path while the PTAT pair's
    far side lies outside the rails: ngspice can stop on a false solution there, where the
    poly resistor's voltage coefficient opens it -#}
{%- macro solve(far, paths, low, high) -%}
op
{%- for path in paths %}
let far_v = v({{ far }}.ptat_en)
let resistor_v = v({{ far }}.ptat_r)
if (far_v < {{ low }}) | (far_v > {{ high }}) | (resistor_v < {{ low }}) | (resistor_v > {{ high }})
  option {{ path.set }}
  op
  option {{ path.reset }}
end
{%- endfor %}
let far_v = v({{ far }}.ptat_en)
let resistor_v = v({{ far }}.ptat_r)
{%- endmacro %}
