{% for d in devices %}
X{{ d.name }} {{ d.d }} {{ d.g }} {{ d.s }} {{ d.b }} {{ d.model }} W={{ d.w | number }} L={{ d.l | number }}
{% endfor %}
