* {{ name }}
.subckt {{ name }} {{ ports | join(' ') }}
{% for device in devices %}
{% if device.model == "res_generic_nd" %}
X{{ device.name }} {{ device.a }} {{ device.b }} {{ device.body }} sky130_fd_pr__{{ device.model }} w={{ device.w | um }} l={{ device.l | um }}
{% else %}
X{{ device.name }} {{ device.a }} {{ device.b }} {{ device.body }} sky130_fd_pr__{{ device.model }} l={{ device.l | um }}
{% endif %}
{% endfor %}
.ends {{ name }}
