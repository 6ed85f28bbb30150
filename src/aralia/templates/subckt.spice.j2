.subckt {{ name }} {{ ports | join(" ") }}
{% include "devices.spice.j2" %}
.ends {{ name }}
