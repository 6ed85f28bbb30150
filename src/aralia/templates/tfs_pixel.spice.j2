.subckt {{ name }} {{ ports | join(" ") }}
X{{ diode.name }} {{ diode.anode }} {{ diode.cathode }} {{ diode.model }} area={{ diode.area | number }} perim={{ diode.perimeter | number }}
{% include "devices.spice.j2" %}
.ends {{ name }}
