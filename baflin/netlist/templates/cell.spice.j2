* {{ name }}: written by baflin.netlist.spice from design/vglna.sizing.json
.subckt {{ name }} {{ ports | join(" ") }}
{% for line in lines -%}
{{ line }}
{% endfor -%}
.ends {{ name }}
