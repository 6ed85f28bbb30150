.subckt {{ name }}
{% for group in ports | batch(10) %}
+ {{ group | join(" ") }}
{% endfor %}
{% for p in placements %}
X{{ p.name }}{% for port in cell_ports %} {{ p.nets[port] }}{% endfor %} {{ cell }}
{% endfor %}
.ends {{ name }}
