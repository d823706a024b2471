* {{ cell.name }}
.subckt {{ cell.name }} {{ cell.port_names | join(' ') }}
{% for device in cell.devices %}
{% if device.model == "res_generic_nd" %}
X{{ device.name }} {{ device.a }} {{ device.b }} {{ device.body }} sky130_fd_pr__{{ device.model }} w={{ device.w | um }} l={{ device.l | um }}
{% elif device.model.startswith("cap_") %}
X{{ device.name }} {{ device.top }} {{ device.bottom }} sky130_fd_pr__{{ device.model }} W={{ device.w | um }} L={{ device.l | um }}
{% elif device.model.startswith("res_") %}
X{{ device.name }} {{ device.a }} {{ device.b }} {{ device.body }} sky130_fd_pr__{{ device.model }} l={{ device.l | um }}
{% else %}
X{{ device.name }} {{ device.d }} {{ device.g }} {{ device.s }} {{ device.b }} sky130_fd_pr__{{ device.model }} L={{ device.l | um }} W={{ device.w | um }} nf=1
{% endif %}
{% endfor %}
{% for instance in cell.instances %}
{{ instance.name }} {% for port in instance.cell.port_names %}{{ instance.nets[port] }} {% endfor %}{{ instance.cell.name }}
{% endfor %}
.ends {{ cell.name }}
